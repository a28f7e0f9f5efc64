* iroboost power stage
.subckt power_stage RFP RFN VRECT VSS X1 X2 G1 G2

* clamps, deep n-well nfet, body at source
* 120 um: 30 ohm at 0.6 V of gate drive, 24 fingers of 5 um
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.0 ad=18.0 ps=156 pd=156
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.0 ad=18.0 ps=156 pd=156

* p-well to deep n-well, 30 x 20 um under each clamp
XDW1 VSS VRECT sky130_fd_pr__diode_pw2nd_05v5 area=600 perim=100
XDW2 VSS VRECT sky130_fd_pr__diode_pw2nd_05v5 area=600 perim=100

* charge pair, regular threshold so that an X overshoot never opens it
* 160 um: 100 ohm with only VRECT/2 of drive, gate share 0.35 pF
XMP1 X2 G1 RFP X2 sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 as=24.0 ad=24.0 ps=208 pd=208
XMP2 X1 G2 RFN X1 sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 as=24.0 ad=24.0 ps=208 pd=208

* pump pair, full VRECT of drive
* 120 um: 30 ohm at 1.2 V, gate share 0.25 pF
XMP3 VRECT G1 X1 VRECT sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.0 ad=18.0 ps=156 pd=156
XMP4 VRECT G2 X2 VRECT sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.0 ad=18.0 ps=156 pd=156

* flying capacitors, bottom plate on the coil terminal
* 168 x 168 um: 57 pF
XC1 X1 RFP sky130_fd_pr__cap_mim_m3_1 w=168 l=168
XC2 X2 RFN sky130_fd_pr__cap_mim_m3_1 w=168 l=168

.ends power_stage
