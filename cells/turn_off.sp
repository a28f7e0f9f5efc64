* iroboost trimmed turn-off branch with its own blanking
.subckt turn_off X VRECT VDDA VSS IB Q T0 T1 T2 T3 OFF TV

* bias mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 3.2 pF: the sink switching on kicked IB by 10 mV, and the 15% more sink
* current held OFF high for 6 ns at codes within 35 mV of X
XCIB IB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Reference diode. A set bit takes its segment out, so code 0 (widest) gives
* the highest level. L = 4 keeps the mismatch down, and its area holds VB.
XMR0 VB VB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=7 l=4 as=2.03 ad=2.03 ps=14.58 pd=14.58
XMR1 VB VB RS0 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
XMR2 VB VB RS1 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 VB VB RS2 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMR4 VB VB RS3 VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMS0 RS0 T0 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1 RS1 T1 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS2 RS2 T2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS3 RS3 T3 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB VB VRECT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* cascode gate about 0.2 V under VB
XRC VB VBC VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCBC VBC VB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Reference current, 0.8 uA at code 0. A set bit adds its sink, which
* lowers the level too. The long bit sinks only set the step size.
XMI0 VBC IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=4 as=0.61 ad=0.61 ps=5.18 pd=5.18
XMI1 VBC T0 IS0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2 VBC T1 IS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI3 VBC T2 IS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI4 VBC T3 IS3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMU0 IS0 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMU1 IS1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=18 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMU2 IS2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=18 as=0.49 ad=0.49 ps=3.94 pd=3.94
XMU3 IS3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=18 as=0.97 ad=0.97 ps=7.4 pd=7.4

* Input and cascode. The cascode keeps the input drain capacitance off OFO.
XMIN XD VB X VRECT sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
XMC OFO VBC XD VRECT sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58

* 20 uA sink, on only while active
XMSW OFO ACT SK VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSK SK IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58

* OFF = NOR(OFO, ACB2), weak pull-down so that a small fall of OFO trips it.
* ACB2 also keeps a floating OFO from drawing current while inactive.
XF1P1 F1M OFO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.16 pd=3.16
XF1P2 OFP ACB2 F1M VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.16 pd=3.16
XF1N1 OFP OFO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF1N2 OFP ACB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF2P OFN OFP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XF2N OFN OFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF3P OFF OFN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XF3N OFF OFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Blanking timer. CT is held at VDDA while Q is low and falls at 1 uA once Q
* rises. Blanking ends when CT is a PMOS threshold below VDDA, which does not
* depend on VDDA.
XQBP QB Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQBN QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XTP CT Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTN CT Q TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XTS TM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 9 ns at 1 uA over about 0.4 V
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XDP DN CT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XDN DN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR DN QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Second, narrower detector, about 1.5 ns later, ends the blanking. The sink
* comes on at DN, so that OFO has settled from its step before OFF is let
* through; with both at once OFF glitched at every code within 35 mV of X.
XDP2 DN2 CT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDN2 DN2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR2 DN2 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ACT = AND(Q, DN) turns the sink on, ACB2 = NAND(Q, DN2) lets OFF through,
* BLK = AND(Q, NOT DN)
XA1P1 ACB Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1P2 ACB DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1N1 ACB Q A1M VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1N2 A1M DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2P ACT ACB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2N ACT ACB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA3P1 ACB2 Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3P2 ACB2 DN2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3N1 ACB2 Q A3M VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3N2 A3M DN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XB1P1 B1M QB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XB1P2 BLK DN B1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XB1N1 BLK QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB1N2 BLK DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* TV latch, set by OFF and cleared during the blanking. TV = NOR(BLK, TVB),
* TVB = NOR(OFF, TV); the two inputs are never high together.
XV1P1 V1M BLK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XV1P2 TV TVB V1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XV1N1 TV BLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XV1N2 TV TVB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XV2P1 V2M OFF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XV2P2 TVB TV V2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XV2N1 TVB OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XV2N2 TVB TV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends turn_off
