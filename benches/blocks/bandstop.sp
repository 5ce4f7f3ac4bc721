bandstop core with its load, notch depth and position
.param code=16 flo=400e6 tone=2m
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}
.param tlo={1/flo}
.csparam flo={flo}
.include $ROOT/cells/gmbias.spice
.include $ROOT/cells/bpf_out.spice

xbias iref t0 t1 t2 t3 t4 pt pt0 pt1 pt2 pt3 pt4 e0 e1 e2 e3 e4 d0 d1 d2 d3 d4 vcm vsw vdd 0 gmbias
xbs xcp xcn yp yn g0 g1 g2 g3 pt pt0 pt1 pt2 pt3 pt4 e0 e1 e2 e3 e4 d0 d1 d2 d3 d4 vsw vdd 0 bandstop

* coupling, r_l, r_o, bpf_out and the lna as in the top level
xccp xcp xp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xccn xcn xn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xrlp yp vcm 0 sky130_fd_pr__res_high_po w=1.41 l=33.7
xrln yn vcm 0 sky130_fd_pr__res_high_po w=1.41 l=33.7
xrop yp op 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xrop2 yp op 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xron yn on 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xron2 yn on 0 sky130_fd_pr__res_high_po w=5.73 l=1.54
xbpo op on g0 g1 g2 g3 0 bpf_out
clp op 0 200f
cln on 0 200f

vsup vdd 0 {vdd}
iiref vdd iref 20u
riref iref 0 1meg

* code pins
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}

* lo phases through 50 ohm, 40 ps edges, lo_k high in quarter k
vlo0 s0 0 pulse(0 {vdd} {0*tlo/4} 40p 40p {tlo/4-40p} {tlo})
vlo1 s1 0 pulse(0 {vdd} {1*tlo/4} 40p 40p {tlo/4-40p} {tlo})
vlo2 s2 0 pulse(0 {vdd} {2*tlo/4} 40p 40p {tlo/4-40p} {tlo})
vlo3 s3 0 pulse(0 {vdd} {3*tlo/4} 40p 40p {tlo/4-40p} {tlo})
rlo0 s0 g0 50
rlo1 s1 g1 50
rlo2 s2 g2 50
rlo3 s3 g3 50

* gm stage stand-in: 80 ohm a side at the trip point, tones in antiphase
* offsets in MHz: 2 (reference), 20 to 60 in 4 MHz steps; even, so a 0.5 us window holds whole periods
.func tones(t) {tone*(sin(2*pi*(flo+2e6)*t) + sin(2*pi*(flo+20e6)*t) + sin(2*pi*(flo+24e6)*t)
+ + sin(2*pi*(flo+28e6)*t) + sin(2*pi*(flo+32e6)*t) + sin(2*pi*(flo+36e6)*t) + sin(2*pi*(flo+40e6)*t)
+ + sin(2*pi*(flo+44e6)*t) + sin(2*pi*(flo+48e6)*t) + sin(2*pi*(flo+52e6)*t) + sin(2*pi*(flo+56e6)*t)
+ + sin(2*pi*(flo+60e6)*t))}
bxp sxp 0 v = 0.9 + tones(time)
bxn sxn 0 v = 0.9 - tones(time)
rxp sxp xp 80
rxn sxn xn 80

* step control of the chain transients: against a 20 ps ceiling at default tolerances the notch at tt moved
* by 0.03 MHz and its depth by 0.02 dB in about a third of the time (design notes)
.options method=trap reltol=3e-3 trtol=7
.options klu

.control
set num_threads=1

save v(yp) v(yn) v(xp) v(xn) v(xbs.p0) v(vsw)
tran 20p 0.8u 0.3u 100p
linearize v(yp) v(yn) v(xp) v(xn)
let t = time
let y = v(yp) - v(yn)
let x = v(xp) - v(xn)

* bandstop response x to y at each tone, relative to lo + 2 MHz
compose offs values 2 20 24 28 32 36 40 44 48 52 56 60
let rdb = offs*0
let k = 0
while k < length(offs)
  let f = flo + offs[k]*1e6
  let yre = mean(y*cos(2*pi*f*t))
  let yim = mean(y*sin(2*pi*f*t))
  let xre = mean(x*cos(2*pi*f*t))
  let xim = mean(x*sin(2*pi*f*t))
  let rdb[k] = db(sqrt(yre^2 + yim^2)/sqrt(xre^2 + xim^2))
  let k = k + 1
end
let ref = rdb[0]
let rej = ref - rdb
print offs rej

* deepest tone and a parabola through its neighbours
let imax = 1
let k = 2
while k < 12
  if rej[k] > rej[imax]
    let imax = k
  end
  let k = k + 1
end
if imax = 1
  let imax = 2
end
if imax = 11
  let imax = 10
end
let x1 = offs[imax-1]
let x2 = offs[imax]
let x3 = offs[imax+1]
let y1 = rej[imax-1]
let y2 = rej[imax]
let y3 = rej[imax+1]
let den = (x1-x2)*(x1-x3)*(x2-x3)
let pa = (x3*(y2-y1) + x2*(y1-y3) + x1*(y3-y2))/den
let pb = (x3*x3*(y1-y2) + x2*x2*(y3-y1) + x1*x1*(y2-y3))/den
let pc = (x2*x3*(x2-x3)*y1 + x3*x1*(x3-x1)*y2 + x1*x2*(x1-x2)*y3)/den
let notch_mhz = -pb/(2*pa)
let depth_db = pc - pb*pb/(4*pa)
let loss_db = -ref
print notch_mhz depth_db loss_db

* switched-node common mode at this code and the code ends, against vsw
op
let cm_mid_mv = (v(xbs.p0) - v(vsw))*1e3
set cmmid = "$&cm_mid_mv"
alterparam code = 0
reset
op
let cm_code0_mv = (v(xbs.p0) - v(vsw))*1e3
set cm0 = "$&cm_code0_mv"
alterparam code = 31
reset
op
let cm_code31_mv = (v(xbs.p0) - v(vsw))*1e3
let node_cm_mv = abs(cm_code31_mv)
if abs($cm0) > node_cm_mv
  let node_cm_mv = abs($cm0)
end
if abs($cmmid) > node_cm_mv
  let node_cm_mv = abs($cmmid)
end
echo "cm_code0_mv = $cm0"
echo "cm_mid_mv = $cmmid"
print cm_code31_mv node_cm_mv
.endc
.end
