* tri-state phase-frequency detector

* Gates are three times minimum width, because any delay mismatch between
* the UP and DN sides shows up one for one as phase offset.
.subckt pfd_inv a y vdda vssa
XMP y a vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the nfet for equal edges
XMN y a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x minimum for matching
.ends

.subckt pfd_drive a y vdda vssa
XMP y a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives a pump switch pair and wire
XMN y a vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet
.ends

.subckt pfd_keep a y vdda vssa
XMP y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, only aligns the crossing
XMN y a vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, only aligns the crossing
.ends

.subckt pfd_slow a y vdda vssa
XMP y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L sets the reset delay with the drawn wiring
XMN y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the reset delay with the drawn wiring
.ends

.subckt pfd_nand2 a b y vdda vssa
XMPA y a vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the inverter pfet
XMPB y b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the inverter pfet
XMNA y a mid vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for the stack
XMNB mid b vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for the stack
.ends

.subckt pfd_nor2 a b y vdda vssa
XMPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x for the stack
XMPB y b mid vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x for the stack
XMNA y a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the inverter nfet
XMNB y b vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the inverter nfet
.ends

* y = not((a and b) or c)
.subckt pfd_aoi21 a b c y vdda vssa
XMPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x for the stack
XMPB mid b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x for the stack
XMPC y c mid vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x for the stack
XMNA y a nab vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for the stack
XMNB nab b vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for the stack
XMNC y c vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the inverter nfet
.ends

* Edge-set flop with D tied high. The master arms while clk is low and
* the slave sets on the rising edge. rst clears both, so an edge that
* arrives during reset is dropped as in any tri-state detector.
.subckt pfd_flop clk rst q vdda vssa
X1 clk clkb vdda vssa pfd_inv
X2 clkb master masterb vdda vssa pfd_nor2
X3 rst masterb master vdda vssa pfd_nor2
X4 clk master q qb vdda vssa pfd_aoi21
X5 rst qb q vdda vssa pfd_nor2
.ends

* Gate load only, on the complement side's first node.
.subckt pfd_load a vdda vssa
XMP vdda a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the drive pfet, slows a1 by one inverter's delay
XMN vssa a vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the drive nfet
.ends

* Complementary outputs, from inverters only. The true side has one
* inverter more than the complement side, and a1 carries a drive's gate
* load, so that both sides have the same mean delay of a rising and a
* falling edge. The UP pump takes its charge from the true side's rising
* edge to the complement side's rising edge, and the DN pump from the
* complement side's falling edge to the true side's falling edge, so only
* that mean delay sets UP against DN. The weak latch pulls both crossings
* together.
.subckt pfd_split q out outb vdda vssa
X1 q a1 vdda vssa pfd_inv
XL a1 vdda vssa pfd_load
X2 a1 a2 vdda vssa pfd_inv
X3 a2 outb vdda vssa pfd_drive
X8 q c1 vdda vssa pfd_inv
X9 c1 b1 vdda vssa pfd_inv
X4 b1 b2 vdda vssa pfd_inv
X5 b2 out vdda vssa pfd_drive
X6 a2 b2 vdda vssa pfd_keep
X7 b2 a2 vdda vssa pfd_keep
.ends

.subckt pfd vdda vssa ref fb en up upb dn dnb

* reference and feedback flops
XUP ref rst qup vdda vssa pfd_flop
XDN fb rst qdn vdda vssa pfd_flop

* reset when both are set, held while en is low
XAND qup qdn both_b vdda vssa pfd_nand2
XD1 both_b d1 vdda vssa pfd_slow
XD2 d1 d2 vdda vssa pfd_slow
XRST d2 en rst vdda vssa pfd_nand2

* outputs
XOUTU qup up upb vdda vssa pfd_split
XOUTD qdn dn dnb vdda vssa pfd_split
.ends
