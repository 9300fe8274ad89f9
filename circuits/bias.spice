* Beta-multiplier bias with start-up and power-on enable
.subckt bias vdda vssa en ibuf imin ena
* Junction areas follow a folding into F fingers of w/F (at most 5 um) with 0.29 um diffusions, inner ones
* shared and the drain inside where F is even. pd and ps are the field edge plus w, since the model takes off
* one gate edge.

* beta multiplier
XMN1 ng ng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device
XMN2 pg ng rs vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ K = 4
XRB rs vssa vssa sky130_fd_pr__res_high_po w=1.41 l=64 $ 14.9 kOhm, 5 uA
XMP1 ng pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ W/L 10 for headroom at ss_cold
XMP2 pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches XMP1

* start-up
XMS1 su vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, under 1 uA; 0.42/20 falls in a bin with negative pclm at ss
XMS2 su ng vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XMS1 once ng is up
XMS3 pg su vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the mirror on

* outputs
XMP3 ibuf pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1, 5 uA
XMP4 imin pg vdda vdda sky130_fd_pr__pfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1 uA, narrow-width effect included

* power-on timer
* The timing cap hangs from vdda, so tmr follows a ramp up and a bias copy drains it. At DC tmr has only
* that nfet to ground and sits at 0, which is the timer's expired state.
XMT0 tmr ng vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XMN1, about 1.1 uA out of the timing cap
XCP tmr vdda sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, about 1.7 us from full supply to the inverter threshold at tt
XMT1 tmrb tmr vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMT2 tmrb tmr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* supply detector
* XMDC copies half the current of the R branch into the pfet mirror, and XMDB, eight units over Rs, sinks
* what its Vgs difference allows. det rises once vdda = Vgs + 2 (R/Rs) dVgs, where the falling Vgs and
* the rising dVgs nearly cancel over temperature. Once ready, XMH shorts the top of R, which lowers the
* trip by about 40 mV. Both trips stay near 1.3 V, so above them only the ready state exists.
* A mirror ratio error moves the trip by about 0.75 V per unit, because it scales the PTAT current at
* the balance directly, so both mirrors are large devices (15 to 19 mV of trip per 1 mV of threshold).
XRH vdda rtap vssa sky130_fd_pr__res_high_po w=0.35 l=45 $ top 45 kOhm of R, sets the hysteresis
XRD rtap sa vssa sky130_fd_pr__res_high_po w=0.35 l=555 $ R = 600 kOhm in all, 1.3 uA at the trip and 2 uA at 1.8 V
XMH rtap x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm against the 45 kOhm it shorts
XMDA sa sa vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ two units of two fingers in one row, near weak inversion, 8/2 for matching
XMDC sc sa vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, half of XMDA
XMPD sc sc vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=3 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ six fingers, W/L 8 for headroom at ss_cold and 72 um2 for matching
XMPM det sc vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=3 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches XMPD
XMDB det sa sdeg vssa sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 ad=1.16 as=1.305 pd=8.58 ps=9.6525 $ eight units of two fingers in one row, ln 8 of dVgs, few units to keep det light
XRS sdeg vssa vssa sky130_fd_pr__res_high_po w=0.35 l=116 $ Rs, as wide as R so the ratio holds over corners, sets the trip near 1.3 V

* ready
* Every weak node of the detector and timer is low in the ready state. gmin stepping pulls weak nodes to
* ground, so it starts from ready and never turns the pump off and on again, which stopped the pump
* benches' DC sweeps with a detector whose outputs started from not ready.
XMX x det xm vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x down once det is above a Vgs
XMY xm tmrb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and the timer has run out
XMW x vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak load, under 1 uA
XCD x vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds x up while the supply ramps below the pfet threshold
XMI1 ready x vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 ready x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* ena = en and ready
XMA1 enab en mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack, double width
XMA2 mid ready vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack, double width
XMA3 enab en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
XMA4 enab ready vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
XMA5 ena enab vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 pF of enables in pfd, pump and filter
XMA6 ena enab vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 2 pF of enables in pfd, pump and filter
.ends bias
