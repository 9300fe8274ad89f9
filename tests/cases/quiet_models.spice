* two FET subcircuits in the kit's form, cut down
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth}
.model nshort_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_hvt-0.0025/l+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__pfet_01v8_hvt  d g s b phvt_model l = {l} w = {w}
.model phvt_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {l}
.model rhead_model r
+ rsh = {345.8*(1+sw_mm_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.model rbody_model r
+ rsh = {sw_rs*(1+sw_mm_body*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_high_po_0p35

.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
.param  w=1 l=1
+ carea = {sw_cap_mim_ca*w*l*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(w*l*mult))}
c1 c0 c1 {carea}
.ends sky130_fd_pr__cap_mim_m3_1
