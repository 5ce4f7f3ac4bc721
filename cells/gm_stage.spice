* pseudo-differential current-reuse inverters with resistive shunt feedback, one stage,
* between a shared supply resistor and a shared ground resistor
* the shared resistors carry both sides, so the differential signal sees top and bot as
* ac ground; for the common mode they degenerate both devices, which holds the common-mode
* kicks of the bpf_in switch edges down at x; the lower local supply moves the inverters
* towards moderate inversion for more gm per mA
.subckt gm_stage inp inn outp outn vdd vss
* mult beside m: each unit draws its own mismatch

* input coupling, 73 pF a side, 5.5 ohm at 400 MHz
xcin_p inp g_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 mult=40
xcin_n inn g_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 mult=40

* inverter, p side: about 18.5 dB from the pins into the bandstop; 62 fingers of 10 um,
* x on the shared inner drains
xmn_p outp g_p bot vss sky130_fd_pr__nfet_01v8_lvt w=620 l=0.18 nf=62 ad=89.9 as=93.65 pd=637.98 ps=664.56
xmp_p outp g_p top top sky130_fd_pr__pfet_01v8_lvt w=620 l=0.35 nf=62 ad=89.9 as=93.65 pd=637.98 ps=664.56

* inverter, n side
xmn_n outn g_n bot vss sky130_fd_pr__nfet_01v8_lvt w=620 l=0.18 nf=62 ad=89.9 as=93.65 pd=637.98 ps=664.56
xmp_n outn g_n top top sky130_fd_pr__pfet_01v8_lvt w=620 l=0.35 nf=62 ad=89.9 as=93.65 pd=637.98 ps=664.56

* feedback, about 1.17 kohm, raises the input resistance against the shunt of bpf_in
* at lo + 1 MHz; terminal 2 on the gate
xrf_p outp g_p vss sky130_fd_pr__res_high_po w=2.85 l=9
xrf_n outn g_n vss sky130_fd_pr__res_high_po w=2.85 l=9

* x to ground, 1 pF: the gain it makes lag offsets part of the input capacitance,
* and it filters the switch kicks; bottom plate on vss
xcx_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcx_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* shared supply resistor, about 16 ohm, top near 1.59 V at 12.6 mA
xrh vdd top vss sky130_fd_pr__res_high_po w=2.85 l=1 m=16 mult=16

* shared ground resistor, about 16 ohm, common-mode degeneration of the nfets
xrb bot vss vss sky130_fd_pr__res_high_po w=2.85 l=1 m=16 mult=16

* wire
cw_gp g_p vss 20f
cw_gn g_n vss 20f
cw_op outp vss 30f
cw_on outn vss 30f
cw_top top vss 40f
cw_bot bot vss 40f
.ends
