* bias start-up from 1 us and 100 us supply ramps
.param tramp_fast=1u tramp_slow=100u

* supplies through a small source resistance
V1 vs1 0 pwl(0 0 1u 0 {1u+tramp_fast} {vdd})
R1 vs1 vdda1 1
* The slow-ramp copy also gives the falling trip in the second transient, so that release and drop
* come from the same devices under mismatch. Its ramps reuse the breakpoints of the fast ramp.
Vshape2 shape2 0 pwl(0 0 1u 0 {1u+tramp_slow} 1)
Vshape4 shape4 0 pwl(0 0 1u 0 {1u+tramp_fast} 1 {1u+tramp_slow} 0)
Von4 on4 0 0
B2 vs2 0 v = {vdd}*(v(shape2)*(1 - v(on4)) + v(shape4)*v(on4))
R2 vs2 vdda2 1
V3 vs3 0 {vdd}
R3 vs3 vdda3 1

* fast ramp, loaded as in the loop
* Cena stands for the enables of pfd and charge_pump, an estimate.
Xb1 vdda1 0 vdda1 ibuf1 imin1 ena1 bias
Vb1 ibuf1 db1 0
Xdb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm1 imin1 dm1 0
Xdm1 dm1 dm1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1 vdda1 0 vctrl1 ena1 loop_filter
Cena1 ena1 0 1p

* slow ramp
Xb2 vdda2 0 vdda2 ibuf2 imin2 ena2 bias
Vb2 ibuf2 db2 0
Xdb2 db2 db2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm2 imin2 dm2 0
Xdm2 dm2 dm2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf2 vdda2 0 vctrl2 ena2 loop_filter
Cena2 ena2 0 1p

* steady supply, for the operating point and the enable path
Ven3 enable3 0 pwl(0 {vdd} 110u {vdd} 110.1u 0 115u 0 115.1u {vdd})
Ren3 enable3 en3 1k
Xb3 vdda3 0 en3 ibuf3 imin3 ena3 bias
Vb3 ibuf3 db3 0
Xdb3 db3 db3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm3 imin3 dm3 0
Xdm3 dm3 dm3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf3 vdda3 0 vctrl3 ena3 loop_filter
Cena3 ena3 0 1p

* Gear integration, because the trapezoidal rule rang on the 1 Ohm supply nodes and read 6% of
* the bias current as unsettled at a 10 ns largest step.
.options method=gear

.control
save v(vs3) v(en3) v(ena3) i(vb3) i(vm3) v(vdda1) v(vdda2) v(ena1) v(ena2) v(vctrl1) v(vctrl2) v(xf1.zero) v(xf2.zero) i(vb1) i(vb2) i(vm1) i(vm2)
op
let ena_op_v = v(ena3)
let ibuf_ua = i(vb3)*1e6
let imin_ua = i(vm3)*1e6
print ena_op_v ibuf_ua imin_ua

tran 5n 130u 0 20n
meas tran vfull find v(vs3) at=10u
* precharge is read as ena starts to rise, delays at its midpoint
* The last rise is taken, because the precharge pfet's gate can lift ena near 10% of vdda
* below 0.8 V of supply, before any device conducts.
let vhalf = 0.5*vfull
let vstart = 0.1*vfull
meas tran t90_fast when v(vdda1)=0.9*vfull rise=1
meas tran t90_slow when v(vdda2)=0.9*vfull rise=1
meas tran ena_fast when v(ena1)=vhalf rise=1
meas tran ena_slow when v(ena2)=vhalf rise=1
meas tran ifinal_fast avg i(vb1) from=120u to=130u
meas tran ifinal_slow avg i(vb2) from=120u to=130u
meas tran vpre_fast find v(xf1.zero) when v(ena1)=vstart rise=last
meas tran vpre_slow find v(vdda2) when v(ena2)=vstart rise=last
meas tran vzero_slow find v(xf2.zero) when v(ena2)=vstart rise=last
* supply at release on the slow ramp, where ena crosses half of it
meas tran release_v find v(vdda2) when v(ena2)=0.5*v(vdda2) rise=1 from=10u

* last time outside the 5% band, counted from the supply at 90%
let out_fast = abs(i(vb1) - ifinal_fast) gt 0.05*abs(ifinal_fast)
let out_slow = abs(i(vb2) - ifinal_slow) gt 0.05*abs(ifinal_slow)
let late_fast = vecmax(out_fast*time) - t90_fast
let late_slow = vecmax(out_slow*time) - t90_slow
* Rounded to 10 ns, below which the 20 ns largest step says nothing.
let settle_fast_us = 0.01*floor(1e8*late_fast*(late_fast gt 0) + 0.5)
let settle_slow_us = 0.01*floor(1e8*late_slow*(late_slow gt 0) + 0.5)
let settle_us = vecmax(settle_fast_us) 
if settle_slow_us > settle_fast_us
  let settle_us = settle_slow_us
end
let ena_delay_fast_us = 1e6*(ena_fast - t90_fast)
let ena_delay_slow_us = 1e6*(ena_slow - t90_slow)
meas tran en_rise when v(en3)=vhalf rise=1 from=112u
meas tran ena_rise when v(ena3)=vhalf rise=1 from=112u
let ena_follow_ns = 1e9*(ena_rise - en_rise)
let precharge_error_fast_pct = 100*(vpre_fast/(0.45*vfull) - 1)
let precharge_error_slow_pct = 100*(vzero_slow/(0.45*vpre_slow) - 1)
* from the start of each ramp, for reading only
let start_fast_us = 1e6*(vecmax(out_fast*time) - 1u)
let start_slow_us = 1e6*(vecmax(out_slow*time) - 1u)
print start_fast_us start_slow_us
print settle_fast_us settle_slow_us settle_us
print ena_delay_fast_us ena_delay_slow_us ena_follow_ns
print precharge_error_fast_pct precharge_error_slow_pct
print release_v

* supply where ena falls again, on a ramp down at the slow ramp's rate
alter von4 dc = 1
* ena falls within 40 us at every corner and crossing
tran 5n 70u 0 20n
meas tran drop_v find v(vdda2) when v(ena2)=0.5*v(vdda2) fall=1 from=5u
let hysteresis_mv = 1000*(tran1.release_v - drop_v)
print drop_v hysteresis_mv
* CPU time of the analyses
rusage time
.endc
.end
