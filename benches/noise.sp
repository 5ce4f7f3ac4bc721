nicnotch noise estimate at LO + 1 MHz
* .noise of the 100 ohm source, gm_stage and a resistive stand-in for the in-band bandstop loop;
* switch noise and harmonic folding of the 4-path sections are not in this estimate

vvdd vdd 0 {vdd}
vin in 0 dc 0 ac 1
rsp in rfin_p 50
rsn 0 rfin_n 50
xgm rfin_p rfin_n x_p x_n vdd 0 gm_stage

* in-band load: coupling and about 270 ohm of loop per side
vcm cm 0 0.45
xcoup_p x_p l_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xcoup_n x_n l_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xload_p l_p cm 0 sky130_fd_pr__res_high_po w=1.41 l=1 m=2
xload_n l_n cm 0 sky130_fd_pr__res_high_po w=1.41 l=1 m=2

.param flo=400e6
.noise v(x_p,x_n) vin lin 1 {flo+1e6} {flo+1e6} 1

.control
run
setplot noise1
let source = sqrt(onoise_rsp^2 + onoise_rsn^2)
let nf_db = 20*log10(onoise_spectrum/source)
print nf_db
.endc
.end
