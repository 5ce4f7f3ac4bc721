* nicnotch top level

.subckt nicnotch rfin_p rfin_n rfout_p rfout_n lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4 iref vdd vss
xclk lo0 lo1 lo2 lo3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 gc0 gc1 gc2 gc3 vdd vss clkbuf
xbpi rfin_p rfin_n ga0 ga1 ga2 ga3 vss bpf_in
xgm rfin_p rfin_n x_p x_n vdd vss gm_stage
xbs x_p x_n rfout_p rfout_n gb0 gb1 gb2 gb3 ptail ptail0 ptail1 ptail2 ptail3 ptail4 nsink vcm vdd vss bandstop
xbias iref trim0 trim1 trim2 trim3 trim4 ptail ptail0 ptail1 ptail2 ptail3 ptail4 nsink vcm vdd vss gmbias
xbpo rfout_p rfout_n gc0 gc1 gc2 gc3 vss bpf_out
.ends nicnotch
