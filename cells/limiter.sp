* Shunt limiter that holds VRECT under 1.8 V

.subckt limiter VRECT VSS

* sense stack, about 1.2 V at 0.1 uA at ff 70 C
XD1 VRECT VRECT D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* L=4 sets the trip near 1.65 V at ff 70 C
XD2 D1 D1 S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 3.5 MOhm keeps the stack near 0.1 uA at 1.45 V
XRS S VSS VSS sky130_fd_pr__res_high_po_0p35 l=3500
* The resistor and its own capacitance put a pole near 1 MHz at S, which made the loop ring
* with a 100 pF store. This 25 fF lets S follow VRECT at high frequency instead.
XCF VRECT S sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* gain stage
* small, so that it draws under 0.1 uA at 1.45 V
XB G S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1.2 MOhm, 0.7 V of shunt drive from 0.6 uA in XB
XRG VRECT G VSS sky130_fd_pr__res_high_po_0p35 l=1200

* shunt
* standard-Vt for low leakage when off, 3 mA at 1.8 V at ff 70 C
XSH VSS G VRECT VRECT sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

.ends limiter
