* clock buffers, an inverter chain a phase with one branch a section
*
* overlap removal by pulse narrowing on ga only: xa3 and xa4 pull ga down
* early and fast and up late, so ga is about 17 ps short of its lo phase and
* neighbouring bpf_in gates (switches at 0 V) cross below threshold. gb and gc
* cross near half swing, well below the 1.0 to 1.3 V threshold of switches at
* 0.45 V, so those branches are not narrowed and keep their duty

.subckt clkbuf_inv in out vdd vss wn=1 wp=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clkbuf_phase lo ga gb gc vdd vss

* input pair, about 15 fF on the lo pin, scaled with the ga branch
xi1 lo x1 vdd vss clkbuf_inv wn=3 wp=7.5
xi2 x1 x2 vdd vss clkbuf_inv wn=12 wp=24

* bpf_in branch, two 340 um switches, 1.7 times the stages for 200 um
xa3 x2 xa vdd vss clkbuf_inv wn=24.5 wp=78   $ weak pull-down sets the narrowing
xa4 xa ga vdd vss clkbuf_inv wn=136 wp=374   $ 48 ps fall, 61 ps rise into 1 pF

* bandstop branch, two nfet_01v8_lvt 50 um switches and the drawn core's clock line; between
* two gb phases no series path conducts, so a slow rise costs in-band gain at slow_hot and 500 MHz
xb3 x2 xb vdd vss clkbuf_inv wn=8 wp=20
xb4 xb gb vdd vss clkbuf_inv wn=48 wp=120   $ 2.5:1 for a fast rise, which turns the switches on

* bpf_out branch, two 60 um switches
xc3 x2 xc vdd vss clkbuf_inv wn=4 wp=10
xc4 xc gc vdd vss clkbuf_inv wn=16 wp=36

* wire
cw1 x1 vss 5f
cw2 x2 vss 15f
cwa ga vss 100f
cwb gb vss 80f
cwc gc vss 60f
.ends

.subckt clkbuf lo0 lo1 lo2 lo3 ga0 ga1 ga2 ga3 gb0 gb1 gb2 gb3 gc0 gc1 gc2 gc3 vdd vss
x0 lo0 ga0 gb0 gc0 vdd vss clkbuf_phase
x1 lo1 ga1 gb1 gc1 vdd vss clkbuf_phase
x2 lo2 ga2 gb2 gc2 vdd vss clkbuf_phase
x3 lo3 ga3 gb3 gc3 vdd vss clkbuf_phase
.ends
