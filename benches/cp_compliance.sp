* charge pump output compliance, UP and DN match over 0.5 to 1.1 V

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and enable
vsupply vdda 0 {vdd}
vlogic vccd 0 {vdig}
ven enable 0 {vdd}
ren enable en 1k

* bias and the pump reference from a vco held at the locked vctrl
xbias vdda 0 en ibuf imin ena bias
vset vset 0 0.8
rset vset vctrl 10k
xvco vdda 0 vctrl imin iref vco_out vco
xclk vco_out 0 0 vccd vccd vco_clk sky130_fd_sc_hd__buf_2
xlo vco_out 0 0 vccd vccd lo sky130_fd_sc_hd__buf_2

* switch levels, both switches on to start with
vhigh high 0 {vdd}
vlow low 0 0
vup up_level 0 {vdd}
vupb upb_level 0 0
vdn dn_level 0 {vdd}
vdnb dnb_level 0 0
rup up_level up 1k
rupb upb_level upb 1k
rdn dn_level dn 1k
rdnb dnb_level dnb 1k

* trim code 8
rt3 high trim3 1k
rt2 low trim2 1k
rt1 low trim1 1k
rt0 low trim0 1k

* pump output forced through 100 Ohm; i(vout) is the pump current
vout sweep 0 0.8
rout sweep cpout 100
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 ena cpout charge_pump

.control
* keep every search vector in the const plot
let target = 255e6
let supply = 0
let half = 0
let locked = 0
let v_old = 0
let f_old = 0
let v_new = 0.85
let f_new = 0
let found = 0
let count = 0
let icp_locked = 0
op
let supply = v(vdda)
let half = v(vccd) / 2
destroy $curplot

* locked vctrl: secant search on the loaded vco
while count < 12
  if count > 1
    let slope = (f_new - f_old) / (v_new - v_old)
    let v_next = v_new + (target - f_new) / slope
    if v_next < 0.5
      let v_next = 0.5
    end
    if v_next > supply - 0.05
      let v_next = supply - 0.05
    end
    let v_old = v_new
    let f_old = f_new
    let v_new = v_next
  end
  if count = 1
    let v_old = v_new
    let f_old = f_new
    let v_new = 1.0
  end
  alter vset dc = $&v_new
  tran 5p 130n 0 20p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(vco_out) = half rise = 4
  meas tran t_last when v(vco_out) = half rise = 14
  if t_last <= t_first
    * a slow step needs a longer run for its ten periods
    destroy $curplot
    tran 5p 500n 0 20p
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(vco_out) = half rise = 4
    meas tran t_last when v(vco_out) = half rise = 14
  end
  if t_last <= t_first
    echo "vco does not oscillate at vctrl = $&v_new"
    quit 1
  end
  let f_new = 10 / (t_last - t_first)
  destroy $curplot
  echo "search $&count: vctrl $&v_new V, $&f_new Hz"
  if abs(f_new / target - 1) < 1e-3
    let found = 1
    let locked = v_new
    break
  end
  let count = count + 1
end
if found = 0
  echo "secant search did not converge"
  quit 1
end
alter vset dc = $&locked
let vctrl_locked_v = locked
let f_locked_mhz = f_new / 1e6
print vctrl_locked_v
print f_locked_mhz

* both switches on: the net current is UP minus DN
dc vout 0.5 1.1 0.01
alter vdn dc = 0
alter vdnb dc = $&supply
dc vout 0.5 1.1 0.01
alter vdn dc = $&supply
alter vdnb dc = 0
alter vup dc = 0
alter vupb dc = $&supply
dc vout 0.5 1.1 0.01
let net = dc1.i(vout)
let up_only = dc2.i(vout)
let dn_only = -dc3.i(vout)

* figures against the pump current at the locked vctrl
let points = length(net)
let lock_index = floor((locked - 0.5) / 0.01 + 0.5)
let icp_locked = (up_only[lock_index] + dn_only[lock_index]) / 2
let mismatch_change_pct = 100 * (vecmax(net) - vecmin(net)) / icp_locked
let mismatch_locked_pct = 100 * net[lock_index] / icp_locked
let icp_low_ua = 1e6 * (up_only[0] + dn_only[0]) / 2
let icp_high_ua = 1e6 * (up_only[points - 1] + dn_only[points - 1]) / 2
let icp_locked_ua = 1e6 * icp_locked
print mismatch_change_pct
print mismatch_locked_pct
print icp_low_ua
print icp_high_ua
print icp_locked_ua

* floor: UP current with the V-to-I input at 0 V
alter vset dc = 0
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&supply
alter vout dc = $&locked
op
let floor_pct = 100 * i(vout) / icp_locked

print floor_pct
* CPU time of the analyses
rusage time
.endc
.end
