* charge pump dummy-branch buffer, loop gain from the closed loop

* The buffer follows cpout with its output tied to its inverting input, and
* that wire lies inside the drawn pump, so the loop cannot be cut here. With
* unity feedback the loop gain is the buffer's gain A, and the closed loop
* gives H = A / (1 + A), so A = H / (1 - H) from the response of the dummy
* node to cpout. The pump runs as in the loop, with both currents in the
* dummy branch.
.subckt closed_fixture vdda level

* controls
ven enable 0 {vdd}
ren enable en 1k

* bias and the pump reference from the V-to-I held near lock
xbias vdda 0 en ibuf imin ena bias
vset vset 0 0.8
rset vset vctrl 10k
xvtoi vdda 0 vctrl imin iref vtoi_vbp vtoi_vbn vco_vtoi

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
vlevel level 0 dc 0.8 ac 1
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
  let follow = v(xclosed.xpump.dummy) / v(xclosed.cpout)
  let loop = follow / (1 - follow)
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
