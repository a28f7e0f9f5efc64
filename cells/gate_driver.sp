* iroboost pump set path and gate driver
.subckt gate_driver X VRECT VDDA VSS IB EN RFX RFY GO OFF SKIP G Q

* IB termination, 1 uA a unit for the mirrors below
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Enable delay, as in the comparator. ED charges from a 1 uA mirror once EN
* is high and is cleared at once when EN falls, so the gates are taken over
* about 0.8 us after the POR releases.
XENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XEDB EDB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDD EDB EDB EDW VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Cut the reference branch once ENI is high. EDB then falls to VSS and XEDC
* holds ED at VDDA, so the delay latches and the 1 uA stops.
XEDW EDW ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDC EDS EDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XEDS ED ENB EDS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEDR ED ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* 0.8 us at 1 uA to VDDA/2: 1.6 pF
XEDCAP ED VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XEI1P EDI ED VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI1N EDI ED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ENI = NOR(EDI, ENB). EN gates ENI directly, because ED is not cleared once
* VDDA has fallen below about 0.6 V.
XEI2P1 EI2M EDI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI2P2 ENI ENB EI2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI2N1 ENI EDI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XEI2N2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XEI3P ENIB ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XEI3N ENIB ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Set branch reference. The wells sit at VRECT, not at X, because a well tied
* to X couples its whole gate capacitance from X into the bias.
XMR VB VB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCB VB VRECT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 100 kOhm: the armed trip sits near VRECT. With 150 kOhm it sat 40 mV
* below on the bench and 70 mV below in the whole IP at tt, and a slow
* approach of X that never crossed VRECT set the pump and held it backwards
* through the blanking (fixed-code core, tt, code 8).
XRS VB VBS VSS sky130_fd_pr__res_high_po w=0.35 l=87
XMRS VBS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds VBS while the input gate charges at the crossing: 45 fF against 0.8 pF
XCBS VBS VRECT sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Set branch. The input is 16 times the reference, so it carries about 20 uA
* near VRECT. The standby sink leaves the node alive between edges. The armed
* sink comes in only while armed and not skipping, and moves the trip up to
* its level near VRECT.
XMON ONO VBS X VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=2.32 ad=2.32 ps=20.6 pd=20.6
* 1.5 uA standby
XMSB ONO IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58
* 20 uA armed, switched at its source to keep ONO light
XMSA ONO IB MSA VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMSW MSA BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ONB is only read while priming, minimum size
XI1P ONB ONO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI1N ONB ONO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Ready latch. It is set while the other pump conducts (GO low) or the block
* is disabled, and cleared once this switch is on or by OFF.
* AS = NAND(GO, ENI)
XA0P1 AS GO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA0P2 AS ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA0N1 AS GO A0M VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA0N2 A0M ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* READY = NOR(Q, OFF, READYB)
XA1P1 A1M Q VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1P2 A1L OFF A1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1P3 READY READYB A1L VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA1N1 READY Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA1N2 READY READYB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA1N3 READY OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* READYB = NOR(AS, READY)
XA2P1 A2M AS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2P2 READYB READY A2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA2N1 READYB AS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA2N2 READYB READY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Arm. ARMN = NAND(READY, GO, ENI) falls as soon as the other gate has risen.
* Wide pull-downs bring its trip point down on GO's edge at 0.85 V.
XA3P1 ARMN READY VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3P2 ARMN GO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3P3 ARMN ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XA3N1 ARMN READY A3M VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XA3N2 A3M GO A3L VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XA3N3 A3L ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* BIAS = NOR(ARMN, SKIP), the armed sink's switch
XB1P1 B1M ARMN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB1P2 BIAS SKIP B1M VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB1N1 BIAS ARMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB1N2 BIAS SKIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2P BIASB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XB2N BIASB BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Prime latch. PRIMED is set once the branch reads X below its level with
* no skip and the switch off, and cleared by SKIP, by the switch's own turn-on
* or by disable. So every set follows an upward crossing, and a skip that ends
* with X already above VRECT cannot fire a set. The prime does not wait for
* the arm: after a late turn-off of the other pump X rises within about 1 ns
* of GO, before an armed branch could read it low (fixed-code core at tt).
* PEN = NOR(SKIP, Q, ENIB)
XPEP1 PE1 SKIP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPEP2 PE2 Q PE1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPEP3 PEN ENIB PE2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPEN1 PEN SKIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPEN2 PEN Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPEN3 PEN ENIB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPEIP PENB PEN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPEIN PENB PEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* PB = NOT(PRIMED OR (PEN AND ONB))
XP1P1 P1M PRIMED VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XP1P2 PB PEN P1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XP1P3 PB ONB P1M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XP1N1 PB PRIMED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XP1N2 PB PEN P1L VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1N3 P1L ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* PRIMED = NOR(PENB, PB)
XP2P1 P2M PENB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.73 ad=0.73 ps=5.58 pd=5.58
XP2P2 PRIMED PB P2M VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.73 ad=0.73 ps=5.58 pd=5.58
XP2N1 PRIMED PENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XP2N2 PRIMED PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Set and hold. NA = NOT((ONO AND PRIMED AND BIAS) OR Q) is the driver's input, so
* the set branch reaches the gate through NA and NG alone. The ONO pull-up
* is minimum to keep the branch node light; it only matters while primed.
XNAP1 NAM ONO VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
* holds NA high, and raises it on a disable; OFF has its own path below
XNAP2 NAM PRIMED VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* BIAS holds the set until the arm, since the prime no longer waits for it
XNAP4 NAM BIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNAP3 NA Q NAM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Turn-off edge straight from OFF, one device into NA. OFFB trips low on
* OFF's edge, and its rise does not matter.
XOFP OFFB OFF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XOFN OFFB OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
XNAF NA OFFB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 as=1.45 ad=0.73 ps=10.58 pd=5.3
* the turn-on edge
XNAN1 NA ONO NAL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* PRIMED and BIAS are static at the edge; 5 um keeps the stack off the set delay
XNAN2 NAL PRIMED NAB VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNAN4 NAB BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNAN3 NA Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Switch state. Q = NOR(OFF, ENIB, NA) holds NA low once set; reset wins.
XQP1 Q1M OFF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XQP2 Q2M ENIB Q1M VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XQP3 Q NA Q2M VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.37 ad=0.37 ps=3.1 pd=3.1
XQN1 Q OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XQN2 Q ENIB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQN3 Q NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Pull-down gate NG = NOT(NA). The pull-up is sized for the turn-on edge, the
* pull-down to drop XDON ahead of the main pull-up at the turn-off.
XNGP NG NA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 as=2.9 ad=1.45 ps=20.6 pd=10.3
XNGN NG NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* Main pull-up gate PG = NAND(NA, PB, ENI). It rises once primed, ahead of
* the edge, so the turn-on meets only the hold device.
XPGP1 PG NA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGP2 PG PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPGP3 PG ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGN1 PG NA PG1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.73 ad=0.73 ps=5.58 pd=5.58
XPGN2 PG1 PB PG2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.73 ad=0.73 ps=5.58 pd=5.58
XPGN3 PG2 ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.73 ad=0.73 ps=5.58 pd=5.58

* Hold pull-up gate HG = NAND(NA, ENI), which follows NA like NG. The hold
* device alone keeps G high while primed, against the other half's charge
* switch pulling G down as its X falls (a weak keeper there let G1 sag by
* 0.5 V in the whole IP).
XHGP1 HG NA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XHGP2 HG ENI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
* 2 um so that HG falls with PG at the turn-off
XHGN1 HG NA HG1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XHGN2 HG1 ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Output stage. 0.4 pF of power gates and wire: the pull-down takes G to
* VDDA/2 in about 0.15 ns at 1.2 V, the pull-ups together bring it back in
* about 0.3 ns. The hold device is lvt because regular pull-ups alone left G
* at 0.45 V 10 ns after OFF at slow_cold and 0.85 V. The main one stays
* regular, whose gate costs less than half the charge of an lvt one.
XDON G NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 as=4.35 ad=3.48 ps=31.2 pd=24.6
XDOP G PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 as=4.35 ad=3.48 ps=31.2 pd=24.6
* 160 uA of coupling at 1 V/ns through 160 fF for under 0.1 V of sag
XDOH G HG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=1.74 ad=1.16 ps=12.6 pd=8.6

* Start-up gate mode, as in the comparator. While ENI is low the gate follows
* the opposite coil terminal RFX, and nothing here needs VDDA.
* 1 kOhm against the 0.6 pF gate net
* two fingers each, to halve their drains on G
XSWP G ENI RFX VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=2.32 ad=1.16 ps=16.58 pd=8.29
XSWN G SG RFX VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=16.58 pd=8.29
* SG follows RFY while ENI is low and is held at VSS once ENI is high
XSGP SG ENI RFY VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSGN SG ENI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends gate_driver
