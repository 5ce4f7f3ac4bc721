nicnotch blocker: a passband tone without and with the leakage, at the code
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
* under mismatch the passband tone's image at lo - 1 mhz, 2 mhz off, needs the 1 us dft on the 1 mhz grid
.param length={mc_mm_switch ? 1u : window}
vvdd vdd 0 {vdd}
.param code=16 amp1={small} amp2=0
.csparam flo={flo}
.csparam small={small}
.csparam leak={leak}
.csparam code={code}
.csparam settle={settle}
.csparam length={length}
.csparam mismatch={mc_mm_switch}
.csparam earlier={earlier}

.save v(rfout_p) v(rfout_n) v(gp5) v(gn5) v(xdut.x_p) v(xdut.x_n) v(xdut.gb0) v(xdut.xc_p) v(xdut.xbs.p0) v(xdut.xbs.p2)
.tran 20p {settle+length} {settle-earlier-10n} {tmax}
.options method=trap reltol=3e-3 trtol=7 minbreak=1e-14
.options klu

.control
echo "flo $&flo" > settings.txt
echo "small $&small" >> settings.txt
echo "leak $&leak" >> settings.txt
echo "code $&code" >> settings.txt
echo "settle $&settle" >> settings.txt
echo "window $&length" >> settings.txt
echo "mismatch $&mismatch" >> settings.txt
echo "earlier $&earlier" >> settings.txt
set wr_singlescale
set wr_vecnames
option numdgt=9

* tone alone
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
wrdata blocker_off.txt vout vopen

* tone under the leakage
alterparam amp2 = $&leak
reset
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
let vx_p = v(xdut.x_p)
let vx_n = v(xdut.x_n)
let vgate = v(xdut.gb0)
let vdrain = v(xdut.xc_p)
let vsource = v(xdut.xbs.p0)
let vres = v(xdut.xbs.p0) - v(xdut.xbs.p2)
wrdata blocker_on.txt vout vopen vx_p vx_n vgate vdrain vsource vres
.endc
.end
