* cascoded current-steering charge pump with DN trim and dummy-branch buffer

.subckt charge_pump_steer vdda vssa up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en enb cpout dummy pbias

* enable
XMOFFB ibuf enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the cascode bias and buffer off
XMOFFN iref enb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the nfet mirror gate down while off
XMOFFP pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pfet mirror gate up while off

* Both mirrors are built from identical unit devices, so that each can be
* drawn as a common-centroid array. A group of units is one instance with
* m, and mult gives its single mismatch draw the spread of the mean of m
* units, as the drawn array will have.

* nfet reference, low-voltage cascode diode
XMNREF xref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25 $ 25 units of 4% of Icp
XMNREFC iref vbn xref vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, matches the outputs

* Cascode gates come from ibuf, not from iref, because a bias taken
* from the pump's own mirrors has a stable zero-current state.
XMBUF ibuf ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for ibuf
XMPBN pbias ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the pfet diode, 1:1
XMPB pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet diode for the buffer tail and vbn
XMBNP vbn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, half the diode
XMBN vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low W/L puts vbn a Vdsat above the cascode need
* vbp tracks the UP units' Vdsat: a cascode replica at the same current
* density sits on a triode device, so the units keep about 1.5 Vdsat from
* ss_cold to ff_hot. A plain diode left them in triode at -40 C and 1.62 V.
* The drop is small enough to keep XMBPN saturated at ss with low R and C,
* where vbp is only about 0.2 V.
XMBPN vbp ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, half the diode
XMBPX xbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ W/L 0.45 against the replica's 5 sets the drop
XMBPC vbp vbp xbp vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of the UP cascode at a quarter of its current

* nfet copy into the pfet reference
XMNCPY xcopy iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25 $ 25 units, as the reference
XMNCPYC pgate vbn xcopy vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the reference cascode

* pfet reference, low-voltage cascode diode
XMPREF xpref pgate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 8 units of 12.5%, wide for a low Vdsat at ss_cold
XMPREFC pgate vbp xpref vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, as the UP cascode

* The UP switches are saturated at lock (the output sits below their
* threshold), so yup follows the switch that is on and moves by the pair's
* threshold mismatch at every steer. That charge, C(yup) times the
* mismatch, is an offset. The cascode is short and narrow to keep yup
* small, and the switch area is near the least product of C(yup) and
* threshold spread.

* UP source and steering
XMPUP xup pgate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 8 units, as the pfet reference
XMPUPC yup vbp xup vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 20 at a quarter of the drain of a 40/2
XMSUP cpout upb yup vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum L has the lowest threshold, so the least drop at 1.1 V
XMSUPD dummy up yup vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the output switch

* Gate loads, so that up, upb, dn and dnb each carry one UP and one DN
* switch gate and both splits of the pfd see the same load.
XMLUP vssa up vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a DN switch
XMLUPB vssa upb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a DN switch
XMLDN vdda dn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an UP switch
XMLDNB vdda dnb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an UP switch

* DN source, 92% plus binary trim segments
XMNDN xdn iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=23 mult=23 $ 23 units
XMNT3 xt3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ 8%, two units
XMNT2 xt2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4%, one unit
* The 2% and 1% segments are units in series. A narrower device of the
* same length loses current to the narrow-width effect, and its step
* moved from 0.8 to 1.3% over the process corners.
XMNT1A xt1 iref xt1m vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2%, two units in series
XMNT1B xt1m iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2%, two units in series
XMNT0A xt0 iref xt0m1 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1%, four units in series
XMNT0B xt0m1 iref xt0m2 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1%, four units in series
XMNT0C xt0m2 iref xt0m3 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1%, four units in series
XMNT0D xt0m3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1%, four units in series
XMST0 xdn trim0 xt0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drop negligible at 0.1 uA
XMST1 xdn trim1 xt1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drop negligible at 0.2 uA
XMST2 xdn trim2 xt2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drop negligible at 0.4 uA
XMST3 xdn trim3 xt3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop negligible at 0.8 uA

* DN cascode and steering
XMNDNC ydn vbn xdn vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the reference cascode
* At -40 C and 1.62 V the DN pair leaves triode (its gate drive above
* cpout is about one threshold), so ydn follows the gate of the switch that
* is on and moves by the pair's threshold mismatch at every steer, which the
* trim at 27 C never sees. No size or body tie keeps the pair in triode at
* cpout 0.89 V, so the pair is long: 2 um cuts the threshold spread 3.7
* times, while ydn gains only the gate's own capacitance.
XMSDN cpout dn ydn vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a small threshold spread
XMSDND dummy dnb ydn vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the output switch
.ends

.subckt charge_pump_buffer vdda vssa ibuf pbias inp inn out

* tails and second-stage load
XMTN tailn ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet pair tail, 5 uA
XMTP tailp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet pair tail, 5 uA
XMLOAD out pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second stage, 5 uA

* Input stage: an nfet pair and a pfet pair in parallel, so the input
* range covers 0.5 to 1.1 V at 1.62 V. Each pair's mirror output sits
* near its own diode voltage when the second stage is balanced.
XMN1 an inn tailn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low Vgs at the bottom of its range
XMN2 first inp tailn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as its pair
XMP3 an an vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short, keeps the nfet pair out of triode at 1.1 V
XMP4 first an vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as its mirror diode
XMP1 bp inn tailp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short and wide, Vsg 0.8 V at ss_cold
XMP2 first inp tailp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as its pair
XMN3 bp bp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the second stage
XMN4 first bp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its mirror diode

* second stage and Miller compensation
XMN5 out first vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vgs matches the pfet pair's mirror
XRZ first zero vssa sky130_fd_pr__res_high_po_0p35 l=20 $ about 2/gm of the second stage, puts the zero in the left half plane
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, unity gain near 10 MHz
XCL out vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF steadies the dummy node through switching
.ends

.subckt charge_pump vdda vssa up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout
XMENP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMENN enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XSTEER vdda vssa up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en enb cpout dummy pbias charge_pump_steer
XBUF vdda vssa ibuf pbias cpout dummy dummy charge_pump_buffer
.ends
