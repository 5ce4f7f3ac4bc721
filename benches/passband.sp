nicnotch passband: gain, return loss and power at code 16
* the return-loss tones at lo - 2 and lo + 3 MHz ride only in the 400 MHz runs, read on the 1 MHz grid over 1 us
.param rltones={abs(flo-400e6) < 1 ? 1 : 0}
.param length={rltones ? 1u : window}
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
vvdd vdd 0 {vdd}
.param code=16 amp1={small} amp3={rltones*small} amp4={rltones*small}
.csparam flo={flo}
.csparam small={small}
.csparam leak={leak}
.csparam rltones={rltones}
.csparam settle={settle}
.csparam length={length}
.csparam earlier={earlier}

.save v(rfout_p) v(rfout_n) v(gp5) v(gn5) v(rfin_p) v(rfin_n) i(vvdd)
.tran 20p {settle+length} {settle-earlier-10n} {tmax}
.options method=trap reltol=3e-3 trtol=7 minbreak=1e-14
.options klu

.control
run
let vout = v(rfout_p) - v(rfout_n)
let vopen = v(gp5) - v(gn5)
let vpins = v(rfin_p) - v(rfin_n)
let ivdd = i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata passband.txt vout vopen vpins ivdd
echo "flo $&flo" > settings.txt
echo "small $&small" >> settings.txt
echo "leak $&leak" >> settings.txt
echo "rltones $&rltones" >> settings.txt
echo "settle $&settle" >> settings.txt
echo "window $&length" >> settings.txt
echo "earlier $&earlier" >> settings.txt
.endc
.end
