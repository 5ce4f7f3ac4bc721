nicnotch notch: a passband tone under the leakage at the code
.param code=16
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
* under mismatch the passband tone's image at lo - 1 mhz, 2 mhz off, needs the 1 us dft on the 1 mhz grid
.param length={mc_mm_switch ? 1u : window}
vvdd vdd 0 {vdd}
.param amp1={small} amp2={leak}
.csparam flo={flo}
.csparam small={small}
.csparam leak={leak}
.csparam code={code}
.csparam settle={settle}
.csparam length={length}
.csparam mismatch={mc_mm_switch}
.csparam earlier={earlier}

.save v(rfout_p) v(rfout_n) v(gp5) v(gn5) v(rfin_p) v(rfin_n) v(xdut.x_p) v(xdut.x_n) v(xdut.y_p) v(xdut.y_n)
.tran 20p {settle+length} {settle-earlier-10n} {tmax}
.options method=trap reltol=3e-3 trtol=7 minbreak=1e-14
.options klu

.control
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
let vpins = v(rfin_p) - v(rfin_n)
let vx = v(xdut.x_p) - v(xdut.x_n)
let vy = v(xdut.y_p) - v(xdut.y_n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata notch.txt vout vopen vpins vx vy
echo "flo $&flo" > settings.txt
echo "small $&small" >> settings.txt
echo "leak $&leak" >> settings.txt
echo "code $&code" >> settings.txt
echo "settle $&settle" >> settings.txt
echo "window $&length" >> settings.txt
echo "mismatch $&mismatch" >> settings.txt
echo "earlier $&earlier" >> settings.txt
.endc
.end
