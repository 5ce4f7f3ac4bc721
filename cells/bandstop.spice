* shifted series 4-path bandstop

* gm unit: source-degenerated lvt pmos pair with split tail and its own sinks
* n units in parallel; i(outp) - i(outn) = G (inp - inn)
* mult beside m: each unit draws its own mismatch
.subckt bandstop_gmunit inp inn outp outn tail sink vdd vss n=1
* 30 uA a side from the gmbias diode, about twice the unit's peak current
xtail_p sp tail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 m={n} mult={n}
xtail_n sn tail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 m={n} mult={n}
* l=0.5 for output resistance, narrow for the switched-node capacitance, body tied to source
xin_p outn inp sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={n} mult={n}
xin_n outp inn sn sn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={n} mult={n}
* degeneration sets G, tracks poly
xdeg sp sn vss sky130_fd_pr__res_high_po w=0.35 l=14.5 m={n} mult={n}
* sinks off with the group, so the node current tracks the code; 0.24 V overdrive keeps
* their drains, which load every switched node, small
xsink_p outp sink vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 m={n} mult={n}
xsink_n outn sink vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 m={n} mult={n}
.ends

* gm cell: 24 base units plus binary groups, cmfb on the sink gates
.subckt bandstop_gmcell inp inn outp outn ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss
xbase inp inn outp outn ptail cmo vdd vss bandstop_gmunit n=24
xgroup0 inp inn outp outn ptail0 sink0 vdd vss bandstop_gmunit n=1
xgroup1 inp inn outp outn ptail1 sink1 vdd vss bandstop_gmunit n=2
xgroup2 inp inn outp outn ptail2 sink2 vdd vss bandstop_gmunit n=4
xgroup3 inp inn outp outn ptail3 sink3 vdd vss bandstop_gmunit n=8
xgroup4 inp inn outp outn ptail4 sink4 vdd vss bandstop_gmunit n=16

* sink gate line of each group: cmfb output when on, vss when off
xon0 sink0 en0 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0 sink0 dis0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1 sink1 en1 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1 sink1 dis1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 sink2 en2 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2 sink2 dis2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon3 sink3 en3 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 sink3 dis3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon4 sink4 en4 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff4 sink4 dis4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cmfb: resistive sense, pmos pair, diode on the sink gates
* the diode carries two unit currents at balance whatever the code, so the common mode holds over the code
* 50k each: the sense pole with the pair's gate sits above the loop's crossing
xrcm_p outp cms vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm_n outn cms vss sky130_fd_pr__res_high_po w=0.35 l=50
* 4 unit tails, 3 % up to centre the pair where the sinks' longer drain-source voltage leaves it
xcm_tail cmt ptail vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.6 as=3.6 pd=24.8 ps=24.8 m=4 mult=4
* narrow pair: less gate on the sense node, 53 deg or more at every corner and crossing
xcm_a cma cms cmt cmt sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcm_b cmo vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* matched load on the other side, so both drains sit alike
xcm_load cma cma vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2
xcm_diode cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2

.ends

* bandstop core: switches, c_n and the four gm cells
.subckt bandstop xcp xcn yp yn g0 g1 g2 g3 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss

* switches, lvt for overdrive at slow_cold, about 20 ohm
xswp0 xcp g0 p0 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswp1 xcp g1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswp2 xcp g2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswp3 xcp g3 p3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswn0 xcn g0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswn1 xcn g1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswn2 xcn g2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xswn3 xcn g3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6

* c_n, 10 pF each: a larger c_n narrows the notch, and the switched nodes' own capacitance
* weighs less against it, which lowers the loss at lo + 1 MHz
* cap_mim_m3_2 stacked over cap_mim_m3_1, the switched node on the shielded met4 between them,
* so only y carries a bottom plate, over half the area
xcnp0a p0 yp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnp0b yp p0 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnp1a p1 yp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnp1b yp p1 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnp2a p2 yp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnp2b yp p2 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnp3a p3 yp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnp3b yp p3 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnn0a n0 yn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnn0b yn n0 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnn1a n1 yn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnn1b yn n1 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnn2a n2 yn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnn2b yn n2 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3
xcnn3a n3 yn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=3 mult=3
xcnn3b yn n3 sky130_fd_pr__cap_mim_m3_2 w=30 l=27.5 m=3 mult=3

* cross-coupled gm cells, notch above the lo
* into p0: +G/2 (p1 - p3), into p1: -G/2 (p0 - p2)
xgmp_q p1 p3 p0 p2 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss bandstop_gmcell
xgmp_i p0 p2 p3 p1 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss bandstop_gmcell
xgmn_q n1 n3 n0 n2 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss bandstop_gmcell
xgmn_i n0 n2 n3 n1 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vdd vss bandstop_gmcell

.ends
