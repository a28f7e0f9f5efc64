* iroboost pump comparator with trimmed turn-off level and gate driver
.subckt comparator X VRECT VDDA VSS IB EN RFX RFY GO G SN T0 T1 T2 T3 SKIP

* Enable delay. The comparators take the gates over about 0.8 us after RSTN
* rises, while the logic still waits out its first 16 cycles. A fast ramp
* releases the POR early, near 0.85 V, and comparators taking over there
* settled into a lossy mode instead of climbing, while the start-up mode
* carries VRECT above 1 V in that time. ED charges from a 1 uA mirror once EN
* is high and is cleared at once when EN falls.
XENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 1 uA PMOS mirror of IB
XEDB EDB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDD EDB EDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDC EDS EDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDS ED ENB EDS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEDR ED ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* 0.8 us at 1 uA to VDDA/2: 1.6 pF
XEDCAP ED VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XEI1P EDI ED VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI1N EDI ED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ENI = NOR(EDI, ENB). EN gates ENI directly, because ED is not cleared
* once VDDA has fallen below about 0.6 V, and the gates then stayed with the
* drivers instead of the start-up mode after the POR fell (signoff sim
* rectifier, slow_cold, 0.9 V: VRECT held at 0.5 V).
XEI2P1 EI2M EDI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI2P2 ENI ENB EI2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI2N1 ENI EDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XEI2N2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Common-gate stage. The input wells sit at VRECT, not at X, because a well
* tied to X couples its whole gate capacitance from X into VB.

* bias mirror, 1 uA a branch
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reference branch from VRECT
XMR VB VB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* VB held to VRECT against the input gate charge
XCB VB VRECT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 50 kOhm under the diode: VBS sits 50 mV below VB
XRS VB VBS VSS sky130_fd_pr__res_high_po w=0.35 l=54
XCBS VBS VRECT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRS VBS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Set branch. It trips 50 mV below VRECT, so that the gate is low by the
* time X reaches VRECT on a slow rise. The set also waits for the other
* switch to open (see the arm latch).
XMON ONO VBS X VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMONS ONO IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Sense branch at VRECT, so that the latch judges against the current zero
XMSN SNO VB X VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSNS SNO IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset branch behind the trim ladder
XMOF OFO VB XT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOFS OFO IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Trim ladder. Each segment drops 1 uA times its resistance, which raises the
* turn-off level above VRECT. A set bit shorts its segment, so code 0 (all
* segments in, 75 mV) is the earliest turn-off and code 15 the latest.
* 5 kOhm a step: 5 mV, about 0.5 ns at 10 mV/ns. With 4 mV steps the search
* ended at codes 0 and 2 at fast_hot and 1.1 V, still late, with 10.3% of
* reverse charge; 5 mV steps gave 6.4% (signoff sim rectifier, fast_hot).
XR0 X XL1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XR1 XL1 XL2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.9
XR2 XL2 XL3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.8
XR3 XL3 XT VSS sky130_fd_pr__res_high_po w=0.35 l=42.5
* shorting switches, a few hundred ohms against 5 kOhm
XMT0 X TB0 XL1 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT1 XL1 TB1 XL2 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT2 XL2 TB2 XL3 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT3 XL3 TB3 XT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* trim bit inverters
XMT0P TB0 T0 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMT0N TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMT1P TB1 T1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMT1N TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMT2P TB2 T2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMT2N TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMT3P TB3 T3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMT3N TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* First inverters, minimum size to keep the common-gate nodes light. lvt
* throughout the logic so that it switches at 0.8 V and slow_cold.
XI1P ONB ONO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI1N ONB ONO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI2P ON ONB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI2N ON ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI3P OFB OFO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI3N OFB OFO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI4P SNB SNO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI4N SNB SNO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI5P SN SNB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI5N SN SNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Arm latch. Armed while the other pump switch conducts (GO low) or the block
* is disabled, and cleared once this switch is on, so that X ringing about the
* set level turns the switch on once a cycle.
* AS = NAND(GO, EN)
XA0P1 AS GO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA0P2 AS ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA0N1 AS GO A0M VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA0N2 A0M ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ARM = NOR(Q, ARMB)
XA1P1 A1M Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1P2 ARM ARMB A1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1N1 ARM Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA1N2 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ARMB = NOR(AS, ARM)
XA2P1 A2M AS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2P2 ARMB ARM A2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2N1 ARMB AS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA2N2 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ARMN = NAND(ARM, GO). The set waits while the other switch conducts, so the
* two pump switches never overlap.
XA3P1 ARMN ARM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3P2 ARMN GO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3N1 ARMN ARM A3M VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3N2 A3M GO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Set S = NOR(ONB, ARMN, SKIP): X above the set level, armed, other switch
* off and VRECT below the skip level. SKIP only withholds a set and never
* cuts a pulse in progress.
XS1P1 S1M ONB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XS1P2 S2M ARMN S1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XS1P3 S SKIP S2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XS1N1 S ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS1N2 S ARMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS1N3 S SKIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Reset R = NAND(NAND(OFB, QD), NAND(SNB, QF), EN). The trimmed level acts
* after blanking. X below VRECT once the switch has been on for QF (about
* 5 ns) means the current has reversed, and turns the switch off whatever
* the code.
XR1P1 RN OFB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR1P2 RN QD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR1N1 RN OFB R1M VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR1N2 R1M QD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR3P1 RL SNB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR3P2 RL QF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR3N1 RL SNB R3M VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR3N2 R3M QF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR2P1 R RN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR2P2 R ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR2P3 R RL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XR2N1 R RN R2M VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR2N2 R2M ENI R2L VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR2N3 R2L RL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Switch state. Q = NOR(R, QB), QB = NOR(S, Q); reset wins.
XQ1P1 Q1M R VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQ1P2 Q QB Q1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQ1N1 Q R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ1N2 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ2P1 Q2M S VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQ2P2 QB Q Q2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQ2N1 QB S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ2N2 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Blanking. It starts when X first rises above VRECT with the switch on, not
* at the set, because the pump current may start well after an early set. BN
* falls through a 1 uA starved pull-down, so QD rises some 30 ns later; it
* clears at once when Q or SN falls.
XBP1 BN Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBP2 BN SN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBN1 BN Q BM1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBN3 BM1 SN BM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBN2 BM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 30 ns at 1 uA over 0.6 V: 50 fF of gate
XBC VSS BN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XQDP QD BN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQDN QD BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* QF, the switch state about 5 ns late, through a 1 uA starved pull-down
XFP FN Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XFN1 FN Q FM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XFN2 FM IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFC VSS FN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XQFP QF FN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQFN QF FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Driver. G = NOT (S OR Q) while EN, floating otherwise. S reaches the driver
* ahead of the state, so the gate falls soon after X crosses the set level.
* NA = OAI21(S, Q, EN), low to turn the switch on
XD4P1 NA ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XD4P2 D4P S VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD4P3 NA Q D4P VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD4N1 NA S D4M VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD4N2 NA Q D4M VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD4N3 D4M ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* Non-overlap. The pull-down gate NG rises only once the pull-up gate PG is
* high, and PG falls only once NG is low, so the output pair never conducts
* at once. PG = NAND3(NA, EN, NGB), NG = NOR(NA, PGB).
XD6P1 PG NA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD6P2 PG ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD6P3 PG NGB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD6N1 PG NA D6M1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD6N2 D6M1 ENI D6M2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD6N3 D6M2 NGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XD7P PGB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD7N PGB PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XD8P1 D8M NA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XD8P2 NG PGB D8M VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XD8N1 NG NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD8N2 NG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD9P NGB NG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XD9N NGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* output pair: 0.6 pF gate net in about 1 ns at 1.2 V
XDOP G PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 as=7.0 ad=7.0 ps=64 pd=64
XDON G NG VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 as=4.6 ad=4.6 ps=42 pd=42

* Start-up gate mode. While ENI is low the gate follows the opposite coil
* terminal RFX, so the PMOS pairs rectify gate cross-coupled with no bias.
* Nothing here needs VDDA, because at slow_cold VDDA stays near 0.2 V until
* the PMOS pairs rectify: the PMOS pass passes RFX's high half with its gate
* at ENI (low), and the NMOS pass pulls G down to RFX's low half with its gate
* on this side's terminal RFY, which is high then.
* 1 kOhm against the 0.6 pF gate net
XSWP G ENI RFX VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSWN G SG RFX VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* SG follows RFY while ENI is low and is held at VSS once ENI is high
XSGP SG ENI RFY VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSGN SG ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends comparator
