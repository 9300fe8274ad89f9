* charge pump dummy-branch buffer, loop gain by voltage and current injection

* One copy of the buffer with its pump and bias. The feedback wire from
* the buffer output (x) to its inverting input (y) is cut here, and two
* copies take a voltage and a current injection in the same run, so both
* sides of the cut keep their real loading.
.subckt buffer_fixture vdda level x y

* controls
ven enable 0 {vdd}
ren enable en 1k
venb enable_b 0 0
renb enable_b enb 1k

* bias and the pump reference from a vco held near lock
xbias vdda 0 en ibuf imin ena bias
vset vset 0 0.8
rset vset vctrl 10k
xvco vdda 0 vctrl imin iref vco_out vco
cvco vco_out 0 5f

* idle switches, both currents into the dummy branch
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k

* trim code 8
rt3 high trim3 1k
rt2 low trim2 1k
rt1 low trim1 1k
rt0 low trim0 1k

* pump output held through 1 kOhm
rlevel level cpout 1k

xsteer vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en enb cpout x pbias charge_pump_steer
xbuffer vdda 0 ibuf pbias cpout y x charge_pump_buffer
.ends

* the whole pump with its loop closed, for the dummy node's error
.subckt closed_fixture vdda level

* controls
ven enable 0 {vdd}
ren enable en 1k

* bias and the pump reference from a vco held near lock
xbias vdda 0 en ibuf imin ena bias
vset vset 0 0.8
rset vset vctrl 10k
xvco vdda 0 vctrl imin iref vco_out vco
cvco vco_out 0 5f

* idle switches, both currents into the dummy branch
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k

* trim code 8
rt3 high trim3 1k
rt2 low trim2 1k
rt1 low trim1 1k
rt0 low trim0 1k

* pump output held through 1 kOhm
rlevel level cpout 1k

xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout charge_pump
.ends

vsupply vdda 0 {vdd}
vlevel level 0 0.8
xvoltage vdda level xv yv buffer_fixture
vinject yv xv dc 0 ac 1
xcurrent vdda level xc yc buffer_fixture
vthrough yc xc dc 0 ac 0
iinject 0 xc dc 0 ac 1
xclosed vdda level closed_fixture

.control
set levels = ( 0.5 0.6 0.7 0.8 0.9 1.0 1.1 )
let worst_pm = 1000
let worst_ugf = 0
let worst_level = 0
let worst_error = 0
foreach level $levels
  alter vlevel dc = $level
  op
  let error_mv = 1000 * (v(xclosed.xpump.dummy) - v(level))
  if abs(error_mv) > abs(worst_error)
    let worst_error = error_mv
  end
  destroy $curplot
  ac dec 40 1k 10g
  let vx_v = v(xv)
  let ix_v = i(vinject)
  let vx_i = v(xc)

  * solve the break for the loop gain (unilateral loop)
  let vy_v = vx_v + 1
  let load_y = -ix_v / vy_v
  let ratio = vx_v / vy_v
  let source_x = vx_i * (1 - ratio)
  let gain_k = ratio + source_x * load_y
  let loop = -gain_k / (1 + source_x * load_y)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  let ugf = -1
  meas ac ugf when loop_db = 0 fall = 1
  if ugf < 0
    echo "no unity-gain crossing at level $level"
    let worst_pm = -1000
  else
    meas ac phase_at_ugf find loop_deg at = ugf
    let pm = 180 + phase_at_ugf
    let dc_gain_db = loop_db[0]
    echo "level $level V: dc gain $&dc_gain_db dB, unity gain $&ugf Hz, margin $&pm deg"
    if pm < worst_pm
      let worst_pm = pm
      let worst_ugf = ugf
      let worst_level = $level
    end
  end
  destroy $curplot
end

let phase_margin_deg = worst_pm
let unity_gain_mhz = worst_ugf / 1e6
let worst_level_v = worst_level
print phase_margin_deg
print unity_gain_mhz
print worst_level_v
let dummy_error_mv = worst_error
print dummy_error_mv
* CPU time of the analyses
rusage time
.endc
.end
