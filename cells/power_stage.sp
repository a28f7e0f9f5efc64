* iroboost power stage
.subckt power_stage RFP RFN VRECT VSS X1 X2 G1 G2

* clamps, deep n-well nfet, body at source
* 560 um: only about VRECT/2 of drive at slow_cold, and the coil drives their gates, not G1 or G2
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 as=84.0 ad=84.0 ps=728 pd=728
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 as=84.0 ad=84.0 ps=728 pd=728

* The clamps' deep n-well sits at VRECT. Its junctions to the p-well and the
* substrate add well under 1 pF to VRECT against the load's 500 pF, and no
* extraction reports them, so they are not drawn as devices here.

* charge pair, regular threshold so that an X overshoot never opens it
* 320 um: 72.1% on the stage reference at slow_cold against 74.5% at 480 um
* (signoff runs), for 6.5 uA less gate drive at tt (fixed-code core runs)
XMP1 X2 G1 RFP X2 sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416
XMP2 X1 G2 RFN X1 sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416

* pump pair, full VRECT of drive
* 80 um: 51 ohm at tt, gate share 0.08 pF. Wider pumps gained nothing in the stage bench.
XMP3 VRECT G1 X1 VRECT sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104
XMP4 VRECT G2 X2 VRECT sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104

* flying capacitors, bottom plate on the coil terminal
* 168 x 168 um: 57 pF. Smaller costs efficiency at tt, larger gains little.
XC1 X1 RFP sky130_fd_pr__cap_mim_m3_1 w=168 l=168
XC2 X2 RFN sky130_fd_pr__cap_mim_m3_1 w=168 l=168

.ends power_stage
