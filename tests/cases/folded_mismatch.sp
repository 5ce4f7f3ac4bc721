folded mismatch: m against mult on the kit's fet subcircuits
* (u) one unit alone, (a) one line m=8, (b) one line m=8 mult=8, (c) eight lines; currents a unit
* kit mismatch header as signoff writes it at tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 num_threads=1
.temp 27

vdd vdd 0 1.8
vd d 0 0.9
* gm unit input device, 0.25 V over threshold
vgp gp 0 1.1
vpu vdd spu 0
xpu d gp spu spu sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
vpa vdd spa 0
xpa d gp spa spa sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8
vpb vdd spb 0
xpb d gp spb spb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 mult=8
vpc vdd spc 0
xpc1 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc2 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc3 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc4 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc5 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc6 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc7 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpc8 d gp spc spc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5

* gm unit sink
vgn gn 0 0.8
vnu d dnu 0
xnu dnu gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
vna d dna 0
xna dna gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=8
vnb d dnb 0
xnb dnb gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=8 mult=8
vnc d dnc 0
xnc1 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc2 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc3 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc4 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc5 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc6 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc7 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1
xnc8 dnc gn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1

.control
set num_threads=1
op
let pfet_u = i(vpu)
let pfet_a = i(vpa) / 8
let pfet_b = i(vpb) / 8
let pfet_c = i(vpc) / 8
let nfet_u = i(vnu)
let nfet_a = i(vna) / 8
let nfet_b = i(vnb) / 8
let nfet_c = i(vnc) / 8
print pfet_u pfet_a pfet_b pfet_c nfet_u nfet_a nfet_b nfet_c
quit
.endc
.end
