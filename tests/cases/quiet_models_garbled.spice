* a pfet with a second live AGAUSS call, which would shift every later draw
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_mm_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ delvto = {sw_mm_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+0.01*AGAUSS(0,1.0,1)}
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8
