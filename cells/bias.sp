* Beta-multiplier current reference with four 1 uA PMOS outputs

.subckt bias VDDA VSS IB1 IB2 IB3 IB4

* core, 0.25 uA a branch
* weak inversion at gm/ID 25, lvt so that VGS stays near 0.48 V at ss 0 C
XM1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* eight times M1, which puts about 75 mV across the resistor
XM2 PG NG NR VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* wide for a 0.55 V VSG at ss 0 C, which leaves room for M2 and the resistor at 0.8 V
XM3 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* matched to M3
XM4 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* 335 kOhm in eight segments of 0.35 um high-resistance poly
XR1 NR R1 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=41
XR8 R7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=41

* outputs
* four times M3 for 1 uA, with L=2 to hold the output within 30% from 0.8 to 1.8 V
XO1 IB1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XO2 IB2 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XO3 IB3 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XO4 IB4 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58

* start-up
* While NG is low the weak pull-up holds ST high and XSI pulls PG down, which turns the
* PMOS mirror on. Once NG reaches its running level XSK wins and XSI is off.
* two longest devices in series, 20 nA at tt 1.2 V and 0.3 uA at ff 1.8 V once running
XSQ SP NG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSP ST NG SP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* eight times the W/L of M1, so it sinks over 2 uA against the pull-up at the running NG
XSK ST NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* small, to keep ST light; a few uA of kick is enough to start the loop
XSI PG ST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends bias
