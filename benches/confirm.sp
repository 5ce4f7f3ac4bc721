nicnotch confirm: the leakage alone at the code and its two neighbours
* only the notch tone is read, on the 40 mhz grid that it shares with the lo
* 25 ns: one period of 40 mhz, ten of a 400 mhz lo
.param cwindow=25n
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
vvdd vdd 0 {vdd}
.param code=16 amp2={leak}
.csparam flo={flo}
.csparam small={small}
.csparam leak={leak}
.csparam code={code}
.csparam settle={settle}
.csparam cwindow={cwindow}
.csparam earlier={earlier}

.save v(rfout_p) v(rfout_n) v(gp5) v(gn5)
.tran 20p {settle+cwindow} {settle-earlier-10n} {tmax}
.options method=trap reltol=3e-3 trtol=7 minbreak=1e-14
.options klu

.control
echo "flo $&flo" > settings.txt
echo "small $&small" >> settings.txt
echo "leak $&leak" >> settings.txt
echo "code $&code" >> settings.txt
echo "settle $&settle" >> settings.txt
echo "window $&cwindow" >> settings.txt
echo "earlier $&earlier" >> settings.txt
set wr_singlescale
set wr_vecnames
option numdgt=9
let centre = code
let below = code - 1
let above = code + 1

alterparam code = $&below
reset
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
wrdata confirm_below.txt vout vopen

alterparam code = $&centre
reset
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
wrdata confirm_centre.txt vout vopen

alterparam code = $&above
reset
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
wrdata confirm_above.txt vout vopen
.endc
.end
