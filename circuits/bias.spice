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

* power-on delay
XMP5 por pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4 uA into the timing cap
XCP por vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, about 1.6 us to the detector threshold at tt
XMD1 det por ds vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold two Vgs, so ready needs vdda above them
XMD2 ds ds vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second Vgs of the threshold
XMD4 ds ready vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, snaps ready high on a slow ramp
XMD3 det vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak load, under 1 uA
XCD det vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds det up while the supply ramps below the pfet threshold
XMI1 ready det vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 ready det vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* ena = en and ready
XMA1 enab en mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack, double width
XMA2 mid ready vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack, double width
XMA3 enab en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
XMA4 enab ready vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
XMA5 ena enab vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 pF of enables in pfd, pump and filter
XMA6 ena enab vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 2 pF of enables in pfd, pump and filter
.ends bias
