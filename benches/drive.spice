* chain testbench: source, clocks, bias, code and load around nicnotch

.param flo=400e6 code=16 tper={1/flo} tedge=40p
.param amp1=0 f1={flo+1e6} amp2=0 f2={flo+40e6} amp3=0 f3={flo-2e6} amp4=0 f4={flo+3e6}
.param stop2=1 held=0

* available power of the 100 ohm source: a -40 dBm tone and the -3 dBm leakage
.param small={sqrt(0.2*pow(10, -4))} leak={sqrt(0.2*pow(10, -0.3))}

* windows of the chain transients: settling, read window, and a second window that much earlier
.param settle=0.4u window=0.3u earlier=0.1u
* step ceiling of the chain transients; their decks merge clock breakpoints within 10 fs (minbreak)
.param tmax=10p

* two 50 ohm generators in antiphase
vgp1 gp1 0 sin(0 {amp1} {f1})
vgp2 gp2 gp1 sin(0 {amp2} {f2})
vgp3 gp3 gp2 sin(0 {amp3} {f3})
vgp4 gp4 gp3 sin(0 {amp4} {f4})
vgp5 gp5 gp4 sin(0 {amp2} {f2} {stop2} 0 180)
rgp gp5 rfin_p 50
vgn1 gn1 0 sin(0 {amp1} {f1} 0 0 180)
vgn2 gn2 gn1 sin(0 {amp2} {f2} 0 0 180)
vgn3 gn3 gn2 sin(0 {amp3} {f3} 0 0 180)
vgn4 gn4 gn3 sin(0 {amp4} {f4} 0 0 180)
vgn5 gn5 gn4 sin(0 {amp2} {f2} {stop2} 0 0)
rgn gn5 rfin_n 50

* four 25% phases through 50 ohm; held=1 keeps phase 0 on for .op and .ac
vlo0 cs0 0 pulse({vdd*held} {vdd} {100p} {tedge} {tedge} {tper/4-tedge} {tper})
vlo1 cs1 0 pulse(0 {vdd} {100p+tper/4} {tedge} {tedge} {tper/4-tedge} {tper})
vlo2 cs2 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} {tper/4-tedge} {tper})
vlo3 cs3 0 pulse(0 {vdd} {100p+3*tper/4} {tedge} {tedge} {tper/4-tedge} {tper})
rlo0 cs0 lo0 50
rlo1 cs1 lo1 50
rlo2 cs2 lo2 50
rlo3 cs3 lo3 50

* reference current with 1 Mohm output resistance
iiref 0 iref dc 20u
riref iref 0 1meg

* trim code on static pins
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*floor(code/16)}

* lna input, ac-coupled
cloadp rfout_p 0 200f
cloadn rfout_n 0 200f

xdut rfin_p rfin_n rfout_p rfout_n lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4 iref vdd 0 nicnotch
