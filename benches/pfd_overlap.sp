* PFD reset overlap and UP to DN skew with coincident ref and fb edges

* ref and fb leave identical kit buffers at the same instant, twice, and
* the second pair is measured at the pump's switch gates. The pump takes
* its reference and cascode currents through resistors from the supply.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and enable
vsupply vdda 0 {vdd}
vlogic vccd 0 {vdig}
ven en_src 0 pwl(0 0 5n 0 5.05n {vdd})
ren en_src en 1k

* coincident edges at 20 ns and 40 ns
vedge edge_src 0 pulse(0 {vdig} 20n 50p 50p 10n 20n)
rref edge_src ref_in 1k
rfb edge_src fb_in 1k
xref ref_in 0 0 vccd vccd ref sky130_fd_sc_hd__buf_2
xfb fb_in 0 0 vccd vccd fb sky130_fd_sc_hd__buf_2

xpfd vdda 0 ref fb en up upb dn dnb pfd

* the pump as load, at trim code 8 with its output held near lock
riref vdda iref 120k $ about 10 uA into the nfet reference
ribuf vdda ibuf 240k $ about 5 uA into the cascode bias diode
rt3 vdda trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout charge_pump
vhold hold 0 0.8
rhold hold cpout 1k

.options method=trap

.control
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vdda)
tran 2p 50n 0 5p
let half = v(vdda)[0] / 2

* second pair of edges
meas tran t_ref when v(ref)=$&half rise=2
meas tran t_fb when v(fb)=$&half rise=2
meas tran t_up_on when v(up)=$&half rise=1 td=35n
meas tran t_up_off when v(up)=$&half fall=1 td=35n
meas tran t_dn_on when v(dn)=$&half rise=1 td=35n
meas tran t_dn_off when v(dn)=$&half fall=1 td=35n
meas tran t_upb_on when v(upb)=$&half fall=1 td=35n
meas tran t_upb_off when v(upb)=$&half rise=1 td=35n
meas tran t_dnb_on when v(dnb)=$&half fall=1 td=35n
meas tran t_dnb_off when v(dnb)=$&half rise=1 td=35n

* both pump switches on: upb low and dn high
let start = t_upb_on
if t_dn_on gt start
  let start = t_dn_on
end
let stop = t_upb_off
if t_dn_off lt stop
  let stop = t_dn_off
end
let overlap_ns = (stop - start) * 1e9
let input_skew_ps = (t_ref - t_fb) * 1e12
let skew_ps = (t_up_on - t_dn_on) * 1e12
let skewb_ps = (t_upb_on - t_dnb_on) * 1e12
let switch_skew_ps = (t_upb_on - t_dn_on) * 1e12
let width_diff_ps = ((t_upb_off - t_upb_on) - (t_dn_off - t_dn_on)) * 1e12
print overlap_ns
print input_skew_ps
print skew_ps
print skewb_ps
print switch_skew_ps
print width_diff_ps
rusage time
.endc
.end
