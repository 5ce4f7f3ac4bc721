* gm bias dac and common-mode reference

* trim switch: group tail line to ptail when on, to vdd when off
.subckt gmbias_switch trim ptail line vdd vss
xinv_n trimb trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p trimb trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_n line trim ptail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_p line trimb ptail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff line trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt gmbias iref trim0 trim1 trim2 trim3 trim4 ptail ptail0 ptail1 ptail2 ptail3 ptail4 nsink vcm vdd vss

* iref mirror, 20 uA into the pmos diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmirror ptail iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 10/8.5 of the unit tail device, 17 uA a unit side
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdec_p vdd ptail sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* binary-weighted tail-gate dac
xsw0 trim0 ptail ptail0 vdd vss gmbias_switch
xsw1 trim1 ptail ptail1 vdd vss gmbias_switch
xsw2 trim2 ptail ptail2 vdd vss gmbias_switch
xsw3 trim3 ptail ptail3 vdd vss gmbias_switch
xsw4 trim4 ptail ptail4 vdd vss gmbias_switch

* replica of the tails at 1/8, sets the fixed sinks
xrep nsink ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=30
xrep0 nsink ptail0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=1
xrep1 nsink ptail1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=2
xrep2 nsink ptail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=4
xrep3 nsink ptail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=8
xrep4 nsink ptail4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.5 ad=0.31 as=0.31 pd=2.7 ps=2.7 m=16
* 7 sink units, cells mirror 30; replica reads about 1/4.7 (narrow width)
xsdiode nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7
xdec_n nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcm: supply divider, vdd/4
xdiv0 vdd div2 vss sky130_fd_pr__res_high_po w=0.35 l=19
xdiv1 div2 div1 vss sky130_fd_pr__res_high_po w=0.35 l=19
xdiv2 div1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=19
xdiv3 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xdec_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5

* wire
cw_ptail ptail vss 20f
cw_nsink nsink vss 20f
cw_vcm vcm vss 20f
.ends
