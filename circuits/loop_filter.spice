* Second-order loop filter with precharge
.subckt loop_filter vdda vssa vctrl en
* Junction areas follow a folding into F fingers of w/F (at most 5 um) with 0.29 um diffusions, inner ones
* shared and the drain inside where F is even. pd and ps are the field edge plus w, since the model takes off
* one gate edge.

* filter
XR1 vctrl zero vssa sky130_fd_pr__res_high_po w=1.41 l=75.2 $ 17.6 kOhm
XC1 zero vssa sky130_fd_pr__cap_mim_m3_1 w=156.3 l=156.3 $ 49 pF
XC2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7 $ 2.7 pF

* enable inverter
XMN0 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP0 enb en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* precharge divider
* The divider taps C1 directly and is switched at its ends, so both switches see the full supply on their gates and stay strong on a slow supply ramp.
* Short switches leaked 0.3 uA into C1 at ff_hot with en high, which the pump would cancel as a static phase offset, so both are long.
XMP1 dtop en vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=29 as=30.45 pd=211.6 ps=222.18 $ half-micron against leakage into C1, wide so the ratio holds when ena is released at a low supply
XRT dtop zero vssa sky130_fd_pr__res_high_po w=1.41 l=31.6 $ 7.6 kOhm
XRB zero dbot vssa sky130_fd_pr__res_high_po w=1.41 l=25.2 $ 6.2 kOhm, 0.45 of the divider with the switch drops
XMN1 dbot enb vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ long against leakage, about 300 Ohm against 6.2 kOhm
.ends loop_filter
