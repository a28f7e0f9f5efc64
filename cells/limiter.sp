* Pulse-skip detector and shunt limiter that share one reference

.subckt limiter VRECT VSS DONE SKIP

* reference core
* weak inversion at 0.1 uA a branch, lvt so that the core runs from 1.2 V at ss 0 C
XM1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* eight times M1, about 77 mV across R1 at tt
XM2 PG NG NR VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* PMOS mirror, long for matching at 0.1 uA
XM3 PG PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4 NG PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* R1, two 375 kOhm units that match R2
XR1A NR R1 VSS sky130_fd_pr__res_high_po_0p35 l=375
XR1B R1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=375

* reference output
* two copies of M3, 0.2 uA into R2 and the PNP
XM5A REF PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM5B REF PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* R2 is nine units, 4.5 times R1. This is more PTAT than a textbook bandgap needs, because
* the weak-inversion core gives less than PTAT from ss 0 C to ff 70 C. REF is about 1.37 V.
XR2A REF R2A VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2B R2A R2B VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2C R2B R2C VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2D R2C R2D VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2E R2D R2E VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2F R2E R2F VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2G R2F R2G VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2H R2G R2H VSS sky130_fd_pr__res_high_po_0p35 l=375
XR2I R2H E VSS sky130_fd_pr__res_high_po_0p35 l=375
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W0p68L0p68
* about 0.5 pF, holds REF against kicks from the comparator gates
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* calibration reference
* Until DONE the skip level sits near 1.40 V instead of 1.67 V, because early trial
* codes open a pump with current still forward and send X into the pump's body diode,
* which at the full level puts more than 1.95 V across the idle charge switch. REF
* cannot set that level: it needs about 0.1 V of headroom and sags just where the
* level must be read. RCAL has its own 0.2 uA branch and six units of R2, about 1.16 V,
* and sags only below about 1.26 V, where the tap T1 is lower still.
XM6A RCAL PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6B RCAL PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR3A RCAL R3A VSS sky130_fd_pr__res_high_po_0p35 l=375
XR3B R3A R3B VSS sky130_fd_pr__res_high_po_0p35 l=375
XR3C R3B R3C VSS sky130_fd_pr__res_high_po_0p35 l=375
XR3D R3C R3D VSS sky130_fd_pr__res_high_po_0p35 l=375
XR3E R3D R3E VSS sky130_fd_pr__res_high_po_0p35 l=375
XR3F R3E E3 VSS sky130_fd_pr__res_high_po_0p35 l=375
XQ3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W0p68L0p68
* about 0.2 pF against the comparator's kickback
XCR3 RCAL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Reference select. PMOS passes, because both levels sit within 0.3 V of VRECT.
XDI1P DONEB DONE VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDI1N DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSEL1 RSEL DONEB REF VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSEL2 RSEL DONE RCAL VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start-up
* With the core off, REF is low and XSU holds ST high, so XSI pulls PG down. Once the core
* runs, XSK holds ST low, and XSU sees only VRECT minus REF, under 0.55 V.
* standard Vt and long, a few nA when running
XSU ST REF VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* four times the W/L of M1, 0.4 uA against the pull-up
XSK ST NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* standard Vt to keep PG free of leakage at ff 70 C
XSI PG ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* divider, 6 MOhm
* T1 is the skip tap and T2 the shunt tap, so both levels are REF over a resistor ratio
XDT VRECT T1 VSS sky130_fd_pr__res_high_po_0p35 l=991
* XDM is 45 units shorter than first drawn, about 15 mV lower on the shunt level. The shunt
* no longer lags the slow ramp, so its onset there is close to the DC one.
XDM T1 T2 VSS sky130_fd_pr__res_high_po_0p35 l=205
XDB T2 HN VSS sky130_fd_pr__res_high_po_0p35 l=4538
* hysteresis segment, shorted while SKIP is low, about 18 mV of VRECT
XDH HN VSS VSS sky130_fd_pr__res_high_po_0p35 l=266
XH HN SKIPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The divider is compensated at T1 so that the skip tap follows a pulse step at once
* instead of through a time constant of a few us. The ratio is 5 to 1, as the resistors.
XCT VRECT T1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCB T1 VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* T2 is compensated too. Hanging from T1 through 250 kOhm it lagged a fast step by about 12 ns.
* The capacitors are 5.1 to 1 against the resistors' 3.8 to 4.0, so T2 first takes 0.84 of a
* fast VRECT step instead of 0.79 to 0.80, a small lead for the shunt.
XCT2 VRECT T2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* skip comparator
* two copies of M1, 0.2 uA tail
XTS1 TS NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XTS2 TS NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 4 um2 for offset
XSA DA T1 TS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSB CO RSEL TS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1 um2, small gate load on DA and CO for speed
XLA DA DA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLB CO DA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second stage matched to the load and to half the tail, so it adds no offset
XS2P D2 CO VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS2N D2 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output buffer
XI1P SN D2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI1N SN D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* SKIPB = NAND(SN, RDY); the series NMOS pair is twice the old inverter's width, so that
* SKIPB falls about as fast as before
XI2P SKIPB SN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI2Q SKIPB RDY VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI2N SKIPB SN I2M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XI2M I2M RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26

* reference ready
* Until the core runs, REF is low and the comparator reads VRECT as over the level, so at
* ss and 0 C SKIP stayed high up to VRECT = 0.98 V and withheld every pump set after the
* handover at 0.9 V amplitude. XRU is lvt, so that RDYB is held high from the POR's release
* level at ss and 0 C, and long, because it still sees VRECT minus REF, up to 0.45 V, once
* the core runs.
XRU RDYB REF VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* the diode under XRD puts the threshold near two NMOS thresholds, so RDY waits for REF to
* come near its final 1.37 V instead of rising with it from 0.5 V
XRD RDYB REF RDS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRDD RDS RDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* RDY inverter at minimum size: it switches once, at start-up
XRIP RDY RDYB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRIN RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* drives both comparators' SKIP inputs
XI3P SKIP SKIPB VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XI3N SKIP SKIPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* shunt amplifier
* one copy of M1, 0.1 uA tail
XTH TH NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XHA F T2 TH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XHB DH REF TH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XHC DH DH VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* twice XHC, so F stays at VRECT until XHA carries twice XHB. With equal sizes F sagged by
* 80 mV at fast_hot once the boost was on, and the shunt started 40 mV early there.
XHD F DH VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* F is a current node: XFD takes what XHA pulls beyond XHD, and XP mirrors it
XFD F F VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* tail boost
* XBPA is one copy of M3, on while SKIP is high, and XBT mirrors NB 16 times, about 1.7 uA
XBS BS SKIPB VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBPA NB PG BS VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* a few nA at all times
XBPK NB PG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBN NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* No capacitor from VRECT kicks NB, although SKIP comes about 60 ns after a fast edge. A kick
* held an EMF step to 1.85 V, but it also fed the tail while VRECT rose at start-up with the
* reference still off, and the shunt then drew about 0.4 mA and held VRECT near 0.8 V.
XBT TH NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* shunt
* 19 times XFD, long against its leakage at fast_hot, where F sits a few tens of mV under VRECT
XP G F VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* takes the leakage of XP
XRG G VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
* XMD and XSH are a 1 to 200 mirror, so G is a diode node. F and G carry only a small part of
* the shunt current, so up to a few mA their poles sit near the crossover that the store sets,
* and the loop rings at tt and slow_cold.
XMD G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* standard Vt for pA of leakage, wider and shorter for the mirror ratio
XSH VRECT G VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=1 as=24.36 ad=24.36 ps=168.58 pd=168.58

.ends limiter
