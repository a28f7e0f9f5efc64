pump gate driver turn-on: X rising through VRECT after the other pump opens, with skip, late and held-off cases
* Default for a run by hand, the VDDA of the handover at slow_cold. signoff
* sets the corner's own, and --at vrect=0.85 brings this one back.
.param vrect=0.85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gate_driver.sp

* X slopes in V/ns. Over its last 100 mV below VRECT X rises at 0.10 to 0.17
* V/ns at slow_cold and 0.9 V, 0.25 to 0.35 at tt and 1.0 V, 0.33 to 0.75 at
* fast_hot and 1.0 V and 1.04 to 1.07 at slow_cold and 1.0 V (last 8 cycles
* of the rectifier's signoff runs, both halves). It falls at 10 mV/ns at
* the turn-off. We take 0.3 V/ns as the typical rise, 0.16 V/ns as the
* slow_cold one and 0.8 V/ns as the fast one.
.param xrise=0.3 xslow=0.16 xfast=0.8 xfall=0.01

* Seven cycles of 200 ns, X crossing VRECT at 65 ns in each:
*   1  first set after the handover, GO high throughout
*   2  dead interval, GO low while the other half conducts and high 6 ns
*      before X crosses VRECT
*   3  as 2 at the slow_cold slope
*   4  both pumps held off for a whole cycle since this switch last turned off
*   5  as 2 with SKIP high from 20 ns to 75 ns, falling with X above VRECT
*   6  as 2 with GO through VDDA/2 only 2 ns before X crosses VRECT
*   7  as 2 at the fast slope
* OFF ends each pulse at 100 ns. X stops 0.3 V above VRECT, the limit of the
* x_overshoot row.
.param tstart=2500 tcycle=200 tcross=65 toff=100 tfall=120
.param c1={tstart} c2={tstart + tcycle} c3={tstart + 2*tcycle}
.param c4={tstart + 3*tcycle} c5={tstart + 4*tcycle} c6={tstart + 5*tcycle}
.param c7={tstart + 6*tcycle}
.csparam tstart={tstart*1e-9}
.csparam tcycle={tcycle*1e-9}
.csparam toff={toff*1e-9}
.csparam tstop={(tstart + 7*tcycle)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IIB 0 ib 1u
VEN en 0 PWL(0 0 20n 0 21n {vrect})
VRF rf 0 0

VX x 0 PWL(0 {vrect/2}
+ {(c1 + tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(c1 + tcross + 0.3/xrise)*1e-9} {vrect + 0.3}
+ {(c1 + tfall)*1e-9} {vrect + 0.3}
+ {(c1 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c1 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c2 + tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(c2 + tcross + 0.3/xrise)*1e-9} {vrect + 0.3}
+ {(c2 + tfall)*1e-9} {vrect + 0.3}
+ {(c2 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c2 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c3 + tcross - vrect/2/xslow)*1e-9} {vrect/2}
+ {(c3 + tcross + 0.3/xslow)*1e-9} {vrect + 0.3}
+ {(c3 + tfall)*1e-9} {vrect + 0.3}
+ {(c3 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c3 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c4 + tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(c4 + tcross + 0.3/xrise)*1e-9} {vrect + 0.3}
+ {(c4 + tfall)*1e-9} {vrect + 0.3}
+ {(c4 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c4 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c5 + tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(c5 + tcross + 0.3/xrise)*1e-9} {vrect + 0.3}
+ {(c5 + tfall)*1e-9} {vrect + 0.3}
+ {(c5 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c5 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c6 + tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(c6 + tcross + 0.3/xrise)*1e-9} {vrect + 0.3}
+ {(c6 + tfall)*1e-9} {vrect + 0.3}
+ {(c6 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c6 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2}
+ {(c7 + tcross - vrect/2/xfast)*1e-9} {vrect/2}
+ {(c7 + tcross + 0.3/xfast)*1e-9} {vrect + 0.3}
+ {(c7 + tfall)*1e-9} {vrect + 0.3}
+ {(c7 + tfall + 0.3/xfall)*1e-9} {vrect - 0.1}
+ {(c7 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2})
VGO go 0 PWL(0 {vrect}
+ {(c2 + 10)*1e-9} {vrect} {(c2 + 11)*1e-9} 0 {(c2 + 58)*1e-9} 0 {(c2 + 59)*1e-9} {vrect}
+ {(c3 + 10)*1e-9} {vrect} {(c3 + 11)*1e-9} 0 {(c3 + 58)*1e-9} 0 {(c3 + 59)*1e-9} {vrect}
+ {(c5 + 10)*1e-9} {vrect} {(c5 + 11)*1e-9} 0 {(c5 + 58)*1e-9} 0 {(c5 + 59)*1e-9} {vrect}
+ {(c6 + 10)*1e-9} {vrect} {(c6 + 11)*1e-9} 0 {(c6 + 62.5)*1e-9} 0 {(c6 + 63.5)*1e-9} {vrect}
+ {(c7 + 10)*1e-9} {vrect} {(c7 + 11)*1e-9} 0 {(c7 + 58)*1e-9} 0 {(c7 + 59)*1e-9} {vrect})
VSKIP skip 0 PWL(0 0
+ {(c5 + 20)*1e-9} 0 {(c5 + 21)*1e-9} {vrect} {(c5 + 74)*1e-9} {vrect} {(c5 + 75)*1e-9} 0)
VOFF off 0 PWL(0 0
+ {(c1 + toff)*1e-9} 0 {(c1 + toff + 1)*1e-9} {vrect} {(c1 + toff + 6)*1e-9} {vrect} {(c1 + toff + 7)*1e-9} 0
+ {(c2 + toff)*1e-9} 0 {(c2 + toff + 1)*1e-9} {vrect} {(c2 + toff + 6)*1e-9} {vrect} {(c2 + toff + 7)*1e-9} 0
+ {(c3 + toff)*1e-9} 0 {(c3 + toff + 1)*1e-9} {vrect} {(c3 + toff + 6)*1e-9} {vrect} {(c3 + toff + 7)*1e-9} 0
+ {(c4 + toff)*1e-9} 0 {(c4 + toff + 1)*1e-9} {vrect} {(c4 + toff + 6)*1e-9} {vrect} {(c4 + toff + 7)*1e-9} 0
+ {(c5 + toff)*1e-9} 0 {(c5 + toff + 1)*1e-9} {vrect} {(c5 + toff + 6)*1e-9} {vrect} {(c5 + toff + 7)*1e-9} 0
+ {(c6 + toff)*1e-9} 0 {(c6 + toff + 1)*1e-9} {vrect} {(c6 + toff + 6)*1e-9} {vrect} {(c6 + toff + 7)*1e-9} 0
+ {(c7 + toff)*1e-9} 0 {(c7 + toff + 1)*1e-9} {vrect} {(c7 + toff + 6)*1e-9} {vrect} {(c7 + toff + 7)*1e-9} 0)

XD x vrect vdda 0 ib en rf rf go off skip g q gate_driver

* gate load: pump switch, the other half's charge switch and the wire
VMID mid 0 {0.6*vrect}
XPUMP vrect g x vrect sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104
XCHARGE mid g mid mid sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416
CWIRE g 0 50f

* Q into the turn-off block's blanking, a minimum inverter
XQLP ql q vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQLN ql q 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

BHALF half 0 V=V(vdda)/2

.control
set num_threads=1
save v(x) v(vrect) v(g) v(half) v(off) v(go) v(q)
tran 20p $&tstop 0 20p

let set_fires = 0
let skip_set_fires = 1
let first_set_delay_ns = 999
let set_delay_ns = 999
let set_delay_slow_ns = 999
let held_off_delay_ns = 999
let set_delay_late_ns = 999
let set_delay_fast_ns = 999
let off_delay_ns = 999

* X crossing VRECT to G falling through VDDA/2, in each cycle
let k = 0
foreach case 1 2 3 4 5 6 7
  let tc = tstart + k*tcycle
  let tend = tc + toff
  let delay = 999
  let fell = vecmax((v(g) lt v(half))*(time gt tc)*(time lt tend))
  if fell gt 0
    meas tran txr when v(x)=v(vrect) rise=1 td=$&tc
    meas tran tset when v(g)=v(half) fall=1 td=$&tc
    let delay = (tset - txr)*1e9
  end
  if k eq 0
    let first_set_delay_ns = delay
  end
  if k eq 1
    let set_delay_ns = delay
    let set_fires = fell
  end
  if k eq 2
    let set_delay_slow_ns = delay
  end
  if k eq 3
    let held_off_delay_ns = delay
  end
  if k eq 4
    let skip_set_fires = fell
  end
  if k eq 5
    let set_delay_late_ns = delay
  end
  if k eq 6
    let set_delay_fast_ns = delay
  end
  let k = k + 1
end

* OFF rising through VDDA/2 to G rising through VDDA/2, second cycle
let tc = tstart + tcycle + toff - 1e-9
if set_fires gt 0
  meas tran toffr when v(off)=v(half) rise=1 td=$&tc
  meas tran tgr when v(g)=v(half) rise=1 td=$&tc
  let off_delay_ns = (tgr - toffr)*1e9
end
print set_fires set_delay_ns set_delay_slow_ns first_set_delay_ns held_off_delay_ns skip_set_fires set_delay_late_ns set_delay_fast_ns off_delay_ns
.endc
.end
