* the mirror as Magic names it, source and drain of some devices swapped, a cascode unit split in two
.subckt mirror vdda vssa iref sw cpout
X0 a_10_10# iref vssa vssa sky130_fd_pr__nfet_01v8 ad=0.59 as=0.59 pd=4.59 ps=4.59 w=2 l=4 m=3 mult=3
X1 vssa iref iref vssa sky130_fd_pr__nfet_01v8 ad=0.59 as=0.59 pd=4.59 ps=4.59 w=2 l=4 m=4 mult=4
X2 a_30_10# a_50_10# a_10_10# vssa sky130_fd_pr__nfet_01v8 ad=1.45 as=1.45 pd=10.3 ps=10.3 w=5 l=1 m=2 mult=2
X3 a_50_10# a_50_10# vssa vssa sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.42 ps=1.42 w=0.42 l=2
X4 a_30_10# sw cpout vssa sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X5 vdda a_70_10# a_30_10# vssa sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X6 a_70_10# sw vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X7 vssa sw a_70_10# vssa sky130_fd_pr__nfet_01v8 ad=0.15 as=0.15 pd=1.58 ps=1.58 w=0.5 l=0.15
X8 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=0.59 as=0 pd=4.59 ps=0 w=2 l=4 m=2 mult=2
X9 a_30_10# vssa sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a_30_10# vssa 0.5f
.ends mirror
