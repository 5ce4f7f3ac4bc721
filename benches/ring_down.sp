nicnotch ring-down: the switched nodes after a burst at lo + 40 MHz ends
* run by the stability bench; the burst is the notch tone at -40 dBm, ended at the settling time
.include $ROOT/cells/nicnotch.spice
.include $ROOT/benches/drive.spice
vvdd vdd 0 {vdd}
.param code=16 amp2={small} stop2={settle}
.csparam flo={flo}
.csparam burst_end={stop2}

.save v(xdut.xbs.p0) v(xdut.xbs.p2)
.tran 20p {stop2+1u} {stop2-0.2u} {tmax}
.options method=trap reltol=3e-3 trtol=7 minbreak=1e-14
.options klu

.control
echo "flo $&flo" > settings.txt
echo "burst_end $&burst_end" >> settings.txt
run
let vres = v(xdut.xbs.p0) - v(xdut.xbs.p2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ring_down.txt vres
.endc
.end
