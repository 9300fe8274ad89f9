* Current-starved ring VCO with V-to-I converter and pump reference
* Junction areas follow a folding into F fingers of w/F (at most 4 um) with 0.29 um diffusions, inner ones
* shared and the drain inside where F is even. pd and ps are the field edge plus w, since the model takes off
* one gate edge.
.subckt vco vdda vssa vctrl imin iref out
xvtoi vdda vssa vctrl imin iref vbp vbn vco_vtoi
xring vdda vssa vbp vbn out vco_ring
.ends vco

* The pump benches need only iref, so the converter is a subcircuit of its own.
.subckt vco_vtoi vdda vssa vctrl imin iref vbp vbn

* imin mirrors
XMN0 imin imin vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, matches the bias output at 1 uA
XMN1 pmin imin vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of imin
XMP0 pmin pmin vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/1 keeps Vsg low at 1 uA
XMP1 iref pmin vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ iref floor, 1:1
XMP2 vlimit pmin vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the limit stack

* ceiling reference
XMC1 vlimit vlimit cmid vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two Vgs set the ceiling near 560 MHz
XMC2 cmid cmid vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two Vgs set the ceiling near 560 MHz

* V-to-I converter
XMV1 vx vctrl vsrc vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ W/L 24 centres lock between 0.65 and 1.0 V over corners
XMV2 vbp vlimit vx vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow so it limits at 2.2x the locked current
XRV vsrc vssa vssa sky130_fd_pr__res_high_po w=1.41 l=26.8 $ 6.4 kOhm, centres Kvco between ss_cold and ff_hot
XMP3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half the stage pfet, Vsg 1.15 V at ss_cold
XMP4 iref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ 9 uA of 20 uA at lock
XMP5 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 1:1 copy for the nfet bias
XMN2 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the stage nfet
.ends vco_vtoi

.subckt vco_ring vdda vssa vbp vbn out

* ring
XS1 vdda vssa vbp vbn n5 n1 vco_stage
XS2 vdda vssa vbp vbn n1 n2 vco_stage
XS3 vdda vssa vbp vbn n2 n3 vco_stage
XS4 vdda vssa vbp vbn n3 n4 vco_stage
XS5 vdda vssa vbp vbn n4 n5 vco_stage
C1 n1 vssa 10f $ estimate, ring wire
C2 n2 vssa 10f $ estimate, ring wire
C3 n3 vssa 10f $ estimate, ring wire
C4 n4 vssa 10f $ estimate, ring wire
C5 n5 vssa 10f $ estimate, ring wire

* squaring buffer
XMB1 b1 n5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the ring
XMB2 b1 n5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
XMB3 b2 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of 2
XMB4 b2 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 2
XMB5 out b2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two buf_2 inputs
XMB6 out b2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two buf_2 inputs
.ends vco_ring

.subckt vco_stage vdda vssa vbp vbn in out
XMP1 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2x XMP3 of vco_vtoi
XMP2 out in sp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for the weak pfet
XMN2 out in sn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ minimum-length switch
XMN1 sn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.435 as=0.58 pd=3.87 ps=5.16 $ 2x XMN2 of vco_vtoi; three 1 um fingers, the last drain shared with XMN2
.ends vco_stage
