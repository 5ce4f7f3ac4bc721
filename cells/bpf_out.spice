* shunt 4-path bandpass at the output pins, 0.45 V common mode from r_l
.subckt bpf_out p n g0 g1 g2 g3 vss

* switches, 70 um for 17 ohm at 0.45 V; wider ones add channel charge and
* junction capacitance at the lna pins, recharged every quarter period
xs0p p g0 b0 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs0n n g0 b2 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs1p p g1 b1 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs1n n g1 b3 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs2p p g2 b2 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs2n n g2 b0 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs3p p g3 b3 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58
xs3n n g3 b1 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58

* C3, 50 pF across each pair: with r_o the section rejects about 12 dB at
* lo + 40 MHz while the notch leaves its source impedance high there; half of
* the units each way round so that both nodes carry the same bottom plate
xc02 b0 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
xc20 b2 b0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
xc13 b1 b3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
xc31 b3 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14

* mim bottom plate, about 1 %
cbp0 b0 vss 260f
cbp1 b1 vss 260f
cbp2 b2 vss 260f
cbp3 b3 vss 260f

* wire
cw0 b0 vss 20f
cw1 b1 vss 20f
cw2 b2 vss 20f
cw3 b3 vss 20f
cwp p vss 30f
cwn n vss 30f
.ends
