* charge pump alone, UP and DN match over 0.5 to 1.1 V with both switches on

* supplies and enable
vsupply vdda 0 {vdd}
ven en_level 0 {vdd}
ren en_level en 1k

* Reference and cascode bias come from the supply through resistors, about
* 10 uA and 5 uA at tt, so that the pump sees a real source as from the vco
* and the bias.
riref vdda iref 120k
ribuf vdda ibuf 240k

* switch levels, both switches on to start with
vup up_level 0 {vdd}
vupb upb_level 0 0
vdn dn_level 0 {vdd}
vdnb dnb_level 0 0
rup up_level up 1k
rupb upb_level upb 1k
rdn dn_level dn 1k
rdnb dnb_level dnb 1k

* trim code 8
rt3 vdda trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* pump output forced through 100 Ohm; i(vout) is the pump current
vout sweep 0 0.8
rout sweep cpout 100
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout charge_pump

.control
let supply = 0
op
let supply = v(vdda)
destroy $curplot

* both on, then DN alone, then UP alone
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

* figures against the pump current at 0.8 V
let points = length(net)
let middle = 30
let icp = (up_only[middle] + dn_only[middle]) / 2
let match_change_pct = 100 * (vecmax(net) - vecmin(net)) / icp
let mismatch_pct = 100 * net[middle] / icp
let icp_ua = 1e6 * icp
let dummy_offset_mv = 1000 * (dc1.v(xpump.dummy)[middle] - dc1.v(cpout)[middle])
let icp_low_ua = 1e6 * (up_only[0] + dn_only[0]) / 2
let icp_high_ua = 1e6 * (up_only[points - 1] + dn_only[points - 1]) / 2
print match_change_pct
print mismatch_pct
print icp_ua
print icp_low_ua
print icp_high_ua
print dummy_offset_mv
rusage time
.endc
.end
