* shunt 4-path bandpass at the input pins
.subckt bpf_in p n g0 g1 g2 g3 vss

* switches, 200 um for 3.8 ohm against the 25 ohm of source and gm stage
* in parallel; wider switches add drain capacitance at p and n, which is
* recharged every quarter period and costs more in-band loss than it gains
xs0p p g0 b0 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs0n n g0 b2 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs1p p g1 b1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs1n n g1 b3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs2p p g2 b2 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs2n n g2 b0 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs3p p g3 b3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xs3n n g3 b1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58

* C1, 203 pF across each pair for an 8 MHz baseband pole; half of the units
* each way round so that both nodes carry the same bottom plate
xc02 b0 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xc20 b2 b0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xc13 b1 b3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xc31 b3 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

* mim bottom plate, about 1 %
cbp0 b0 vss 1p
cbp1 b1 vss 1p
cbp2 b2 vss 1p
cbp3 b3 vss 1p

* wire
cw0 b0 vss 20f
cw1 b1 vss 20f
cw2 b2 vss 20f
cw3 b3 vss 20f
cwp p vss 40f
cwn n vss 40f
.ends
