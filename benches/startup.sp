nicnotch startup: self-biased nodes after a 1 us supply ramp, against the chain started from its operating point
* first from the operating point at full supply, then from 0 V with the ramp; clocks and iref present throughout
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
.param flo=250e6 code=16 ramp=1u vstart={vdd}
vvdd vdd 0 pwl(0 {vstart} {ramp} {vdd})
.csparam flo={flo}
.csparam ramp={ramp}

.save v(xdut.vcm) v(xdut.ptail) v(xdut.x_p) v(xdut.x_n) v(xdut.xbs.p0) v(xdut.xbs.n0) v(xdut.xc_p) v(rfout_p)
* a 200 ps ceiling with reltol 1e-2 reads the period averages as 50 ps at 3e-3 does, in half the time
.options method=trap reltol=1e-2 trtol=20
.options klu

.control
echo "flo $&flo" > settings.txt
echo "ramp $&ramp" >> settings.txt
set wr_singlescale
set wr_vecnames
option numdgt=9

* from the operating point
tran 200p 1u 0 200p
let vcm = v(xdut.vcm)
let ptail = v(xdut.ptail)
let x_p = v(xdut.x_p)
let x_n = v(xdut.x_n)
let xbs_p0 = v(xdut.xbs.p0)
let xbs_n0 = v(xdut.xbs.n0)
let xc_p = v(xdut.xc_p)
let rfout_p = v(rfout_p)
wrdata startup_op.txt vcm ptail x_p x_n xbs_p0 xbs_n0 xc_p rfout_p

* from 0 V: the ramp and 8.05 us after it
alterparam vstart = 0
reset
tran 200p 9.05u 0 200p
let vcm = v(xdut.vcm)
let ptail = v(xdut.ptail)
let x_p = v(xdut.x_p)
let x_n = v(xdut.x_n)
let xbs_p0 = v(xdut.xbs.p0)
let xbs_n0 = v(xdut.xbs.n0)
let xc_p = v(xdut.xc_p)
let rfout_p = v(rfout_p)
wrdata startup.txt vcm ptail x_p x_n xbs_p0 xbs_n0 xc_p rfout_p
.endc
.end
