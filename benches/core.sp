iroboost core: comparator 1 turning its pump off through the trimmed level
* Defaults for a run by hand; signoff sets the corner's own.
.param vrect=1.2 code=8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/power_stage.sp
.include ../cells/comparator.sp
.include ../cells/core.sp

* The comparators take over about 0.8 us after EN, and the first cycle starts
* at 1.6 us. Each 400 ns cycle first sets and clears pump 2, which arms
* comparator 1, and then drives X1 up through VRECT at 0.3 V/ns, holds it
* 100 mV above (over every code's level) for 60 ns of blanking and lets it
* fall through VRECT. The first cycle falls at 1 mV/ns, which gives the
* static turn-off level, the second at 10 mV/ns, the slope near the current
* zero at tt. Both coil terminals sit at VSS, so the clamps stay off.
.param t0=1600 cycle=400 up=150 fall=212
.csparam t0={t0*1e-9}
.csparam cycle={cycle*1e-9}
.csparam tstop={(t0 + 2*cycle)*1e-9}
.csparam gmid={vrect/2}
.csparam tfast={(t0 + cycle + fall)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IB1 vdda ib1 1u
IB2 vdda ib2 1u
VRFP rfp 0 0
VRFN rfn 0 0
VSKIP skip 0 0
VEN ens 0 PWL(0 0 10n {vrect})
REN ens en 1k

* code bits at VDDA through 1 kOhm
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
VT0 t0s 0 {vrect*bit0}
VT1 t1s 0 {vrect*bit1}
VT2 t2s 0 {vrect*bit2}
VT3 t3s 0 {vrect*bit3}
RT10 t0s t10 1k
RT11 t1s t11 1k
RT12 t2s t12 1k
RT13 t3s t13 1k
RT20 t0s t20 1k
RT21 t1s t21 1k
RT22 t2s t22 1k
RT23 t3s t23 1k

* X2: up at 10 ns, held, down at 10 mV/ns from 80 ns, back low at 98 ns
.param lo={vrect - 0.6} hi={vrect + 0.1}
VX2 x2s 0 PWL(0 {lo} 10n {lo} 12n {hi} 80n {hi} 96n {vrect - 0.06} 98n {lo} {cycle*1e-9} {lo})
+ r=0 td={t0*1e-9}
* X1: up at 150 ns, held, down at the cycle's slope from 212 ns
VX1 x1s 0 PWL(0 {lo} {up*1e-9} {lo} {(up + 2)*1e-9} {hi} {fall*1e-9} {hi}
+ {(fall + 160)*1e-9} {vrect - 0.06} {(fall + 162)*1e-9} {lo}
+ {cycle*1e-9} {lo} {(cycle + up)*1e-9} {lo} {(cycle + up + 2)*1e-9} {hi}
+ {(cycle + fall)*1e-9} {hi} {(cycle + fall + 16)*1e-9} {vrect - 0.06}
+ {(cycle + fall + 18)*1e-9} {lo}) td={t0*1e-9}
* 1 Ohm: the pump current flows while the switch conducts
RX1 x1s x1 1
RX2 x2s x2 1

XCORE rfp rfn vrect vdda 0 ib1 ib2 en x1 x2 g1 g2 sn1 sn2
+ t10 t11 t12 t13 t20 t21 t22 t23 skip core

* the sense latches' input gates on SN1 and SN2
XSLP1 snb1 sn1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSLN1 snb1 sn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSLP2 snb2 sn2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSLN2 snb2 sn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

BOVER over 0 V = v(x1) - v(vrect)

.control
set num_threads=1
tran 0.05n $&tstop
let off_level_mv = 999
let off_level_fast_mv = 999
let off_lag_ns = 99
let set_delay_ns = 99
* static level: X1 minus VRECT as G1 rises on the slow fall
meas tran tg1 when v(g1)=$&gmid rise=1 from=$&t0
meas tran lslow find v(over) at=tg1
* the fast fall, a cycle later: X1 through the static level into G1 rising
meas tran tl when v(over)=$&lslow fall=1 from=$&tfast
meas tran tg2 when v(g1)=$&gmid rise=1 from=$&tfast
meas tran lfast find v(over) at=tg2
* set: X1 through VRECT on its rise into G1 falling, second cycle
meas tran tx when v(over)=0 rise=2 from=$&t0
meas tran tgs when v(g1)=$&gmid fall=2 from=$&t0
let off_level_mv = 1000*lslow
let off_level_fast_mv = 1000*lfast
let off_lag_ns = 1e9*(tg2 - tl)
let set_delay_ns = 1e9*(tgs - tx)
print off_level_mv off_level_fast_mv off_lag_ns set_delay_ns
.endc
.end
