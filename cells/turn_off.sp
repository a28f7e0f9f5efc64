* iroboost trimmed turn-off branch with its own blanking
.subckt turn_off X VRECT VDDA VSS IB Q T0 T1 T2 T3 OFF TV

* bias mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 3.2 pF: the sink switching on kicked IB by 10 mV, and the 15% more sink
* current held OFF high for 6 ns at codes within 35 mV of X
XCIB IB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Reference diode. A set bit takes its segment out, so code 0 (widest) gives
* the highest level. L = 4 keeps the mismatch down, and its area holds VB.
* The 56 um at code 0, with the reference current below, puts code 0 at
* 62 to 73 mV and code 15 at -14 to -21 mV (comparator bench at the three
* corners). The MSB segment and its sink sit below binary, because the step
* from code 7 to 8 was twice the average at fast_hot.
XMR0 VB VB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=34 l=4 as=9.86 ad=9.86 ps=68.58 pd=68.58
XMR1 VB VB RS0 VRECT sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 as=0.46 ad=0.46 ps=3.78 pd=3.78
XMR2 VB VB RS1 VRECT sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 as=0.93 ad=0.93 ps=6.98 pd=6.98
XMR3 VB VB RS2 VRECT sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 as=1.86 ad=1.86 ps=13.38 pd=13.38
XMR4 VB VB RS3 VRECT sky130_fd_pr__pfet_01v8_lvt w=11.2 l=4 as=3.25 ad=3.25 ps=23.18 pd=23.18
XMS0 RS0 T0 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1 RS1 T1 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS2 RS2 T2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS3 RS3 T3 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1.6 pF. X rising 0.45 V at each Q rise kicks VB through the gate of the
* 90 um input by about 6 mV, which then decays over some 90 ns. More C here
* would leave VB unsettled after a code change within one cycle.
XCB VB VRECT sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* cascode gate about 0.2 V under VB
XRC VB VBC VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCBC VBC VB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Reference current, 0.45 uA at code 0. A set bit adds its sink, which
* lowers the level too. The long bit sinks only set the step size.
XMI0 VBC IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 as=0.35 ad=0.35 ps=3.28 pd=3.28
XMI1 VBC T0 IS0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2 VBC T1 IS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI3 VBC T2 IS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI4 VBC T3 IS3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMU0 IS0 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMU1 IS1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=18 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMU2 IS2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=18 as=0.49 ad=0.49 ps=3.94 pd=3.94
XMU3 IS3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=18 as=0.9 ad=0.9 ps=6.78 pd=6.78

* Input and cascode. The cascode keeps the input drain capacitance off OFO.
* W = 90 puts the input near weak inversion at 20 uA (gm/I about 14 per volt
* against 11 at 20/0.5). L stays at 0.5 because the lvt threshold drops by
* 130 mV from 0.5 to 0.35, which the L = 4 reference would not track.
XMIN XD VB X VRECT sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 as=26.1 ad=26.1 ps=180.58 pd=180.58
XMC OFO VBC XD VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* 1.5 uA standby sink, on whenever Q is high, so that OFO is already on the
* right side when the 20 uA sink comes in at the end of the blanking
XMSQ OFO Q SQ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSB SQ IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58

* 20 uA sink, on only after the blanking. During the blanking its current is
* steered to VDDA, so that SK is not at ground when ACT rises. Dumping OFO
* into an empty SK pulled it to 0.2 V and fired OFF 12 mV above the level.
XMSW OFO ACT SK VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMSD VDDA BLK SK VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* 24/0.5 against the 2/2 diode gives 20 uA; 30 uA cost 9 uA more of the
* 60 uA VDDA budget for 0.12 ns less lag at tt (turn_off bench)
XMSK SK IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58

* OFO clamp and first stage. The diode takes the input current above the
* sink, so OFO swings only over an NMOS Vgs. XF1N, twice the diode, pulls OFP
* low while that excess is above half the pull-up current, about 3 uA,
* which moves the level by only a few mV. A ratioed inverter on a free OFO
* tripped at 0.34 V at slow_cold, after 0.6 V of swing.
XCL OFO OFO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF1N OFP OFO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* Pull-up of 6 uA from a PMOS mirror, so that the trip current, and with it
* the level, does not follow VDDA. Its diode runs only while Q is high.
XPD VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPG VP Q PM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPN PM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XF1S F1M ACB2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 as=0.73 ad=0.73 ps=5.62 pd=5.62
XF1P OFP VP F1M VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 as=0.73 ad=0.73 ps=5.62 pd=5.62
XF1R OFP ACB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF2P OFN OFP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XF2N OFN OFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XF3P OFF OFN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XF3N OFF OFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Blanking timer. CT is held at VDDA while Q is low and falls at 1 uA once Q
* rises. Blanking ends when CT is a PMOS threshold below VDDA, which does not
* depend on VDDA.
XQBP QB Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQBN QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XTP CT Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTN CT Q TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XTS TM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* about 7 ns at tt, most of CT being the gate of XDP
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
XDP DN CT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XDN DN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR DN QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Second, narrower detector, about 1.5 ns later, ends the blanking. The 20 uA
* sink comes on at DN, so that OFO has settled from its step before OFF is
* let through.
XDP2 DN2 CT VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDN2 DN2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR2 DN2 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ACT = AND(Q, DN) turns the 20 uA sink on, ACB2 = NAND(Q, DN2) lets OFF through,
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
