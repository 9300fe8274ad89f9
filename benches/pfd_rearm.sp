* PFD re-arm on word 13 to 0: two ref edges one count apart, UP on the second

* The logic runs through d_cosim and its output stage (the kit's clock gate
* and the divider's last flop) as transistors, from benches/logic.spice. Word
* 13 is loaded in frame 0 and word 0 in frame 1, so ref rises at count 63 of
* frame 1 (clk320 edge 127) and at count 0 of frame 2 (edge 128), 3.125 ns
* apart. fb rises with the first of them, as in lock, so the PFD must reset
* and re-arm before the second. Frames 1 and 2 are simulated whole, and the
* ref edges in them are counted. Without the word 0 load two edges still come,
* 200 ns apart, and UP still follows the second, so their spacing is printed
* and judged as well.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/logic.spice

* supplies
vsupply vdda 0 {vdd}
vlogic vccd 0 {vdig}
ven enable 0 {vdd}
ren enable en 1k

* bias and the pump reference from the V-to-I held near the locked vctrl,
* without its ring, since the divider is held and fb comes from a source
xbias vdda 0 en ibuf imin ena bias
vset vset 0 0.8
rset vset vctrl 10k $ source impedance of a control node
xvtoi vdda 0 vctrl imin iref vtoi_vbp vtoi_vbn vco_vtoi
vvco_clk vco_clk 0 0 $ divider clock held low

* clk320: first rising edge (edge 1, count 1) at 20 ns, edge k at 20 + 3.125 (k - 1) ns
vclk clk_src 0 pulse(0 {vdig} 20n 50p 50p 1.5125n 3.125n)
rclk clk_src clk320 50 $ output resistance of a clock driver

* rst_n is low at the operating point, which holds the divider's last flop
* reset, and rises briefly so that Icarus sees a falling edge (see logic.spice)
vrst rst_src 0 pwl(0 0 0.3n 0 0.35n {vdig} 0.5n {vdig} 0.55n 0 5n 0 5.05n {vdig})
rrst rst_src rst_n 1k

* divider held, so fb comes from the source below
vlen logic_en 0 0

* word 13 (001101) strobed at counts 6 to 11 of frame 0 (36 to 52 ns), word 0
* at counts 17 to 23 of frame 1 (272 to 290 ns); the bits change at count 10 of frame 1
vword3 word3_src 0 pwl(0 {vdig} 250n {vdig} 250.05n 0)
vword2 word2_src 0 pwl(0 {vdig} 250n {vdig} 250.05n 0)
vword0 word0_src 0 pwl(0 {vdig} 250n {vdig} 250.05n 0)
rword3 word3_src word3 1k
rword2 word2_src word2 1k
rword0 word0_src word0 1k
vword5 word5 0 0
vword4 word4 0 0
vword1 word1 0 0
vload load_src 0 pwl(0 0 36n 0 36.05n {vdig} 52n {vdig} 52.05n 0 272n 0 272.05n {vdig} 290n {vdig} 290.05n 0)
rload load_src load 1k

xlogic vccd 0 clk320 rst_n logic_en load word5 word4 word3 word2 word1 word0 vco_clk ref fb_logic logic

* fb: one real edge through a kit buffer, leaving its source with the
* clk320 edge of the first ref edge (413.75 ns), so it meets that edge
* within the buffers' delays
vfb fb_src 0 pwl(0 0 413.75n 0 413.8n {vdig})
rfb fb_src fb_in 1k
xfb fb_in 0 0 vccd vccd fb sky130_fd_sc_hd__buf_2

* PFD held reset at the operating point, where its flops are latches, and
* enabled well before the first edge
vpfd_en pfd_en_src 0 pwl(0 0 10n 0 10.05n {vdd})
rpfd_en pfd_en_src pfd_en 1k
xpfd vdda 0 ref fb pfd_en up upb dn dnb pfd

* pump at trim code 8, output held near the locked vctrl
rt3 vdda trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 ena cpout charge_pump
vhold hold 0 0.8
rhold hold cpout 1k $ 10 uA of pump current moves cpout by 10 mV only

.options method=trap klu

* The power-on detector's output starts high as after a power-up, so the
* operating point never has to pick a side of its hysteresis.
.ic v(xbias.ready)={vdd}
.control
save v(ref) v(up) v(dn) v(vccd)
tran 10p 616n 0 50p
let half = v(vccd)[0] / 2
* rising ref edges in frames 1 and 2 (clk320 edges 64 to 191, with half a
* count either side), from the samples above half the supply
let high = v(ref) gt half
let points = length(high)
let rises = (high[1, points - 1] - high[0, points - 2]) gt 0.5
let inside = (time[1, points - 1] gt 215.3e-9) * (time[1, points - 1] lt 615.3e-9)
let pfd_rearm_edges = floor(mean(rises * inside) * (points - 1) + 0.5)
print pfd_rearm_edges
* the two edges, UP after each, and the end of the reset that fb starts
meas tran t_ref1 when v(ref)=$&half rise=1 td=215.3n
meas tran t_ref2 when v(ref)=$&half rise=2 td=215.3n
meas tran t_fb when v(dn)=$&half rise=1 td=215.3n
meas tran t_up1 when v(up)=$&half rise=1 td=$&t_ref1
meas tran t_up2 when v(up)=$&half rise=1 td=$&t_ref2
meas tran t_upfall when v(up)=$&half fall=1 td=$&t_ref1
meas tran t_dnfall when v(dn)=$&half fall=1 td=$&t_ref1
let ref_spacing_ns = (t_ref2 - t_ref1) * 1e9
let dn_after_ref_ns = (t_fb - t_ref1) * 1e9
let pfd_first_delay_ns = (t_up1 - t_ref1) * 1e9
let pfd_reset_end_ns = (t_upfall - t_ref1) * 1e9
if t_dnfall gt t_upfall
  let pfd_reset_end_ns = (t_dnfall - t_ref1) * 1e9
end
let pfd_rearm_delay_ns = (t_up2 - t_ref2) * 1e9
print ref_spacing_ns
print dn_after_ref_ns
print pfd_first_delay_ns
print pfd_reset_end_ns
print pfd_rearm_delay_ns
* CPU time of the analyses
rusage time
.endc
.end
