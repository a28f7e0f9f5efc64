* iroboost sense latch: LATE = (X < VRECT) just after the pump switch opens
.subckt sense_latch G SN VDDA VSS EN LATE TOGGLE

* Strobe, about 1 ns after G rises through VDDA/2. lvt throughout so that it
* works from 0.8 V at slow_cold.
XG1P GB G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG1N GB G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 5 fF: sets most of the strobe delay
XGC VSS GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG2P GD GB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG2N GD GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* CKB = NAND(GD, EN)
XG3P1 CKB GD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG3P2 CKB EN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG3N1 CKB GD G3M VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG3N2 G3M EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG4P CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XG4N CK CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* data D = NOT SN
XD0P DL SN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XD0N DL SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* LATE flip-flop, rising edge of CK
* master, open while CK is low
XL1P DL CK LM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL1N DL CKB LM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL2P LMB LM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL2N LMB LM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL3P LMF LMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL3N LMF LMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL4P LMF CKB LM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL4N LMF CK LM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* slave, open while CK is high
XL5P LMB CKB LS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL5N LMB CK LS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL6P LATE LS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL6N LATE LS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL7P LSF LATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL7N LSF LATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL8P LSF CK LS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XL8N LSF CKB LS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Toggle flip-flop. It flags each strobe to the logic, which counts a cycle
* with no strobe as invalid.
XT1P TSB CK TM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT1N TSB CKB TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT2P TMB TM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT2N TMB TM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT3P TMF TMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT3N TMF TMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT4P TMF CKB TM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT4N TMF CK TM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT5P TMB CKB TS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT5N TMB CK TS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT6P TOGGLE TS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT6N TOGGLE TS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT7P TSB TOGGLE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT7N TSB TOGGLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XT8P TSB CK TS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XT8N TSB CKB TS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends sense_latch
