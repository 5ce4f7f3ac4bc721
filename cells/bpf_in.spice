* shunt 4-path bandpass at the input pins
.subckt bpf_in p n g0 g1 g2 g3 vss

* switches, 340 um for 2.2 ohm, which sets the rejection floor at lo + 40 MHz;
* 34 fingers of 10 um with p and n on the shared inner drains, since the line
* capacitance is recharged every quarter period and costs in-band loss
xs0p p g0 b0 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs0n n g0 b2 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs1p p g1 b1 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs1n n g1 b3 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs2p p g2 b2 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs2n n g2 b0 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs3p p g3 b3 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xs3n n g3 b1 vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44

* C1, 407 pF across each pair for 15 dB at lo + 40 MHz at fast_hot;
* cap_mim_m3_2 stacked over cap_mim_m3_1, met3 and met5 on one node and met4
* on the other; half of the stacks each way round so that both nodes carry
* the same bottom plate
xc02a b2 b0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 mult=56
xc02b b0 b2 sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=56 mult=56
xc20a b0 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 mult=56
xc20b b2 b0 sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=56 mult=56
xc13a b3 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 mult=56
xc13b b1 b3 sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=56 mult=56
xc31a b1 b3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 mult=56
xc31b b3 b1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=56 mult=56

* mim bottom plate, met3 of 56 stacks a node
cbp0 b0 vss 1p
cbp1 b1 vss 1p
cbp2 b2 vss 1p
cbp3 b3 vss 1p

* wire
cw0 b0 vss 20f
cw1 b1 vss 20f
cw2 b2 vss 20f
cw3 b3 vss 20f
cwp p vss 70f
cwn n vss 70f
.ends
