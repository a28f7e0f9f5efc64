* iroboost late latch: LATE = (X < VRECT) about 1 ns after the pump switch opens
.subckt late_latch X VRECT G TV EN VDDA VSS LATE TOGGLE

* PMOS that sit off across VDDA between strobes are lvt at L = 1 (3 nA/um
* at fast_hot against 250 nA/um at L = 0.35), or L = 0.7 on the strobe path.

* Strobe delay
* Most of it is an RC on G itself (poly resistor, MIM capacitor), which
* moves far less with corner and supply than a chain of gates.
* 15 kOhm into 20 fF: about 0.3 ns to VDDA/2 after G
XDR G GR VSS sky130_fd_pr__res_high_po w=0.35 l=16
XDC GR VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XD1P GDB GR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.12 ad=0.12 ps=1.42 pd=1.42
XD1N GDB GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
* XD2P and XA4P take their source from G and GD, which are low whenever
* their outputs are, so that these fast devices do not leak while G is low.
XD2P GD GDB G VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.43 ad=0.43 ps=3.58 pd=3.58
XD2N GD GDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Strobe width
* GDD ends the strobe. Gates set the width, so that it follows the speed of
* the sense amplifier.
XW1P W1 GD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW1N W1 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW2P W2 W1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW2N W2 W1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW3P W3 W2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW3N W3 W2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW4P GDD W3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XW4N GDD W3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Strobe gating, CK = GD and TV and EN and not GDD
* TV may rise only just before G, so it goes straight into the NMOS stack.
* EN opens the window only before GDD rises, so a late edge on EN cannot
* strobe a second time in the same off interval.
XE1P ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XE1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ENW = NOR(ENB, GDD)
XE2P1 E2M ENB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XE2P2 ENW GDD E2M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XE2N1 ENW ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XE2N2 ENW GDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* CKB = NAND(GD, TV, ENW)
XA3P1 CKB GD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA3P2 CKB TV VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA3P3 CKB ENW VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XA3N1 CKB GD A3M VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
XA3N2 A3M TV A3L VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
XA3N3 A3L ENW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
* about 8 fF of tail and reset gates
XA4P CK CKB GD VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 as=0.72 ad=0.72 ps=5.58 pd=5.58
XA4N CK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Sense amplifier
* NMOS inputs, because X and VRECT sit at or above VDDA. OX falls first when
* X is above VRECT.
XS0 T CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pair, 4 um2 a device; 16 um2 hardly moved the offset of two samples
XS1 DX X T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XS2 DV VRECT T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* latch pairs at 1.5 um2
XS3 OX OV DX VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS4 OV OX DV VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS5 OX OV VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS6 OV OX VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* Precharge. DX and DV are reset from TCK, the slower copy of CK, so that CK
* carries two small devices only. They fight the tail, equally on both
* sides, until TCK rises: a few hundred ps at tt, but about 4 ns at 0.85 V
* and slow_cold, where this delays the decision. Reset from GD instead, DX
* and DV crept up through XS3 and XS4 for tens of ns after the strobe, about
* 0.1 uA that read as idle current.
XS7 OX CK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS8 OV CK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS9 DX TCK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS10 DV TCK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Output buffers
* Equal loads on OX and OV. A NAND latch hung on them directly loads the
* side of the last decision more, which showed as 8 to 11 mV of hysteresis.
XB1P OXB OX VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB1N OXB OX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2P OVB OV VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2N OVB OV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SR latch, LATE = NOR(OXB, LATEB), LATEB = NOR(OVB, LATE)
* 1 um PMOS: LATE settles well inside the strobe at 0.85 V
XR1P1 R1M OXB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR1P2 LATE LATEB R1M VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR1N1 LATE OXB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR1N2 LATE LATEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR2P1 R2M OVB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR2P2 LATEB LATE R2M VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR2N1 LATEB OVB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XR2N2 LATEB LATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Toggle clock, a copy of CK kept off the critical net
XC1P TCK CKB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XC1N TCK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XC2P TCKB TCK VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XC2N TCKB TCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Toggle flip-flop on the rising edge of the strobe. TOGGLE may move a few ns
* ahead of LATE at the low supply, which the logic allows for.
* master, open while the strobe is low
XT1P TSB TCK TM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT1N TSB TCKB TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT2P TMB TM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT2N TMB TM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT3P TMF TMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT3N TMF TMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT4P TMF TCKB TM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT4N TMF TCK TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* slave, open while the strobe is high
XT5P TMB TCKB TS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT5N TMB TCK TS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT6P TOGGLE TS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT6N TOGGLE TS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT7P TSB TOGGLE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT7N TSB TOGGLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT8P TSB TCK TS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT8N TSB TCKB TS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends late_latch
