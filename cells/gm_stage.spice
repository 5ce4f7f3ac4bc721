* pseudo-differential current-reuse inverters with resistive shunt feedback, one stage,
* on a shared supply resistor
* the supply resistor carries both sides, so the differential signal sees it as ac ground;
* it only lowers the inverters' own supply, which moves them towards moderate inversion
* for more gm per mA
.subckt gm_stage inp inn outp outn vdd vss

* input coupling, 36 pF a side, 11 ohm at 400 MHz
xcin_p inp g_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xcin_n inn g_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20

* inverter, p side: about 85 mS for the match with 480 ohm feedback
xmn_p outp g_p vss vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.18 ad=104.4 as=104.4 pd=720.58 ps=720.58
xmp_p outp g_p top top sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 ad=104.4 as=104.4 pd=720.58 ps=720.58

* inverter, n side
xmn_n outn g_n vss vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.18 ad=104.4 as=104.4 pd=720.58 ps=720.58
xmp_n outn g_n top top sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 ad=104.4 as=104.4 pd=720.58 ps=720.58

* feedback, about 600 ohm for gain and match against the switched load, terminal 2 on the gate
xrf_p outp g_p vss sky130_fd_pr__res_high_po w=2.85 l=4
xrf_n outn g_n vss sky130_fd_pr__res_high_po w=2.85 l=4

* shared supply resistor, about 43 ohm, top near 1.41 V at 9 mA
xrh vdd top vss sky130_fd_pr__res_high_po w=2.85 l=1 m=6

* wire
cw_gp g_p vss 20f
cw_gn g_n vss 20f
cw_op outp vss 30f
cw_on outn vss 30f
cw_top top vss 40f
.ends
