* Power-on reset from the threshold difference of a standard and a low-Vt NMOS

.subckt por VDDA VSS RSTN

* divider, drawn as serpentines of 0.35 um high-resistance poly
* The release level is the threshold gap of the pair (about 120 mV) times the
* whole divider over the tap difference T2 - T1 (2638 over 395 um), so only the
* ratio matters. It sits at 0.80 to 0.83 V, under the 0.88 V that the start-up
* mode reaches at fast_hot and 1.0 V, where the lvt PMOS pairs stop near
* 2|Vtp|, and under the 0.97 V at slow_cold and 0.9 V.
XRA VDDA T2 VSS sky130_fd_pr__res_high_po_0p35 l=200
XRB T2 T1 VSS sky130_fd_pr__res_high_po_0p35 l=395
XRC T1 H VSS sky130_fd_pr__res_high_po_0p35 l=1693
XRH H VSS VSS sky130_fd_pr__res_high_po_0p35 l=350

* hysteresis
* Shorts XRH once RSTN is high, which takes the falling level to 0.59 to 0.67 V.
* The comparator itself trips late on a falling ramp at slow_cold (about 80 mV
* at 60 mV/us), so XRH is set by the slow_cold floor and the fast_hot gap.
XH H RSTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, equal sizes so that both run at one current density at the trip point
* W=4 L=4 where the threshold gap holds within 5 mV over the corners
XML OA T1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMS OB2 T2 TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tail of 0.8 MOhm, about 0.1 uA at the trip point
XRT TAIL VSS VSS sky130_fd_pr__res_high_po_0p35 l=800

* loads, diode plus cross-coupled at 1.2 times for a little regeneration
XP1 OA OA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP2 OB2 OB2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP3 OB2 OA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 as=0.35 ad=0.35 ps=2.98 pd=2.98
XP4 OA OB2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 as=0.35 ad=0.35 ps=2.98 pd=2.98

* single-ended output stage, copies of the load currents
XP5 N5 OA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN5 N5 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP6 O2 OB2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN6 O2 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* buffer
* 18 fF from VDDA holds OB high while every device is still below threshold
XCB VDDA OB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* weak NMOS so that OB follows VDDA at low supply
XI1P OB O2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI1N OB O2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Stages that must sit low at low supply use L=1 and the wider NMOS, because the
* minimum-length low-Vt PMOS leaks enough at ff 70 C to lift them. Stages that must sit high
* keep the short PMOS and a weak NMOS.
XI2P X OB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
XI2N X OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI3P Y X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XI3N Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 4 uA at ss 0.8 V, so 50 fF charges in about 4 ns
XI4P RSTN Y VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XI4N RSTN Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends por
