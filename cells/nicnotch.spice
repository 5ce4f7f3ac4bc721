* nicnotch top level

.subckt nicnotch rfin_p rfin_n rfout_p rfout_n lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4 iref vdd vss
xclk lo0 lo1 lo2 lo3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 gc0 gc1 gc2 gc3 vdd vss clkbuf
xbpi rfin_p rfin_n ga0 ga1 ga2 ga3 vss bpf_in
xgm rfin_p rfin_n x_p x_n vdd vss gm_stage
xbs xc_p xc_n y_p y_n gb0 gb1 gb2 gb3 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vsw vdd vss bandstop
xbias iref trim0 trim1 trim2 trim3 trim4 ptail ptail0 ptail1 ptail2 ptail3 ptail4 en0 en1 en2 en3 en4 dis0 dis1 dis2 dis3 dis4 vcm vsw vdd vss gmbias
xbpo rfout_p rfout_n gc0 gc1 gc2 gc3 vss bpf_out

* coupling, 14.5 pF a side, bottom plate on x
xcc_p xc_p x_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 mult=8
xcc_n xc_n x_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 mult=8

* r_l, 8 kohm: a high load keeps the divider at y near unity
xrl_p y_p vcm vss sky130_fd_pr__res_high_po w=1.41 l=33.7
xrl_n y_n vcm vss sky130_fd_pr__res_high_po w=1.41 l=33.7

* r_o, 80 ohm, two strips of 160 ohm: raises the source impedance of bpf_out at
* lo + 40 MHz; each 10 ohm less gains about 0.1 dB at lo + 1 MHz and costs 0.3 dB
* of rejection
xro_p y_p rfout_p vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xro_p2 y_p rfout_p vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xro_n y_n rfout_n vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xro_n2 y_n rfout_n vss sky130_fd_pr__res_high_po w=5.73 l=1.54

* wire
cw_xc_p xc_p vss 10f
cw_xc_n xc_n vss 10f
cw_y_p y_p vss 10f
cw_y_n y_n vss 10f
.ends nicnotch
