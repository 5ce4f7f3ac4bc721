* gm bias dac and common-mode reference

* trim switch: group tail line to ptail when on, to vdd when off; sink enables for the gm cells
.subckt gmbias_switch trim ptail line en dis vdd vss
xinv_n dis trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p dis trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n en dis vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p en dis vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_n line en ptail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_p line dis ptail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff line en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt gmbias iref trim0 trim1 trim2 trim3 trim4 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vsw vdd vss
* mult beside m: each unit draws its own mismatch

* iref mirror, 20 uA into the pmos diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmirror ptail iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 2/3 of a unit tail device, 30 uA a unit side
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdec_p vdd ptail sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* binary-weighted tail-gate dac
xsw0 trim0 ptail ptail0 en0 dis0 vdd vss gmbias_switch
xsw1 trim1 ptail ptail1 en1 dis1 vdd vss gmbias_switch
xsw2 trim2 ptail ptail2 en2 dis2 vdd vss gmbias_switch
xsw3 trim3 ptail ptail3 en3 dis3 vdd vss gmbias_switch
xsw4 trim4 ptail ptail4 en4 dis4 vdd vss gmbias_switch

* vsw, 0.3 vdd, for the switched nodes, whose higher level keeps the gm units' sinks saturated at the
* blocker's trough; its own chain, so that y's current through r_l never moves the cmfb reference
xdiv0 vdd div1 vss sky130_fd_pr__res_high_po w=0.35 l=133
xdiv1 div1 vsw vss sky130_fd_pr__res_high_po w=0.35 l=133
xdiv2 vsw vsw_tap vss sky130_fd_pr__res_high_po w=0.35 l=19
xdiv3 vsw_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=95
* vcm, vdd/4, for y and the output: the same chain ten times, about 6 kohm, so that y and vcm settle
* through r_l and c_n in well under a microsecond
xdivm0 vdd divm1 vss sky130_fd_pr__res_high_po w=0.35 l=133 m=10 mult=10
xdivm1 divm1 vcm_tap vss sky130_fd_pr__res_high_po w=0.35 l=133 m=10 mult=10
xdivm2 vcm_tap vcm vss sky130_fd_pr__res_high_po w=0.35 l=19 m=10 mult=10
xdivm3 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=95 m=10 mult=10
xdec_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mult=5
xdec_vsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* wire
cw_ptail ptail vss 20f
cw_vcm vcm vss 20f
cw_vsw vsw vss 20f
.ends
