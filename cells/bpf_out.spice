* shunt 4-path bandpass at the output pins, 0.45 V common mode from the
* bandstop load
.subckt bpf_out p n g0 g1 g2 g3 vss

* switches, 60 um for 19 ohm at 0.45 V against the bandstop's 1.5 kohm; the
* channel charge of a wider switch adds to the lna capacitance recharged
* every quarter period
xs0p p g0 b0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs0n n g0 b2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1p p g1 b1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1n n g1 b3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs2p p g2 b2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs2n n g2 b0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs3p p g3 b3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs3n n g3 b1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* C3, 22 pF across each pair against the 1.5 kohm source; half of the units
* each way round so that both nodes carry the same bottom plate
xc02 b0 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xc20 b2 b0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xc13 b1 b3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xc31 b3 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* mim bottom plate, about 1 %
cbp0 b0 vss 110f
cbp1 b1 vss 110f
cbp2 b2 vss 110f
cbp3 b3 vss 110f

* wire
cw0 b0 vss 20f
cw1 b1 vss 20f
cw2 b2 vss 20f
cw3 b3 vss 20f
cwp p vss 30f
cwn n vss 30f
.ends
