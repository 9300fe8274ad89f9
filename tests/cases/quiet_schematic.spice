* mirror with a cascode and a steered output, in two levels
.subckt mirror_core vdda vssa iref out
XMREF iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 $ reference
XMOUT xout iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 m=3 mult=3 $ output units
XMCAS out vbn xout vssa sky130_fd_pr__nfet_01v8 w=10 l=1
XMBIAS vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends

.subckt mirror vdda vssa iref sw cpout
XCORE vdda vssa iref ydn mirror_core
XMSW cpout sw ydn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMSWD vdda swb ydn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMINV swb sw vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMINVN swb sw vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
