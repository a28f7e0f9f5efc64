pump comparator set at a low VDDA: X rising through VRECT with both pump gates high
* Default for a run by hand, the VDDA of the handover at slow_cold. signoff
* sets the corner's own, and --at vrect=0.85 brings this one back.
.param vrect=0.85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.sp

* X slopes in V/ns. Over its last 100 mV below VRECT X rises at 0.10 to 0.17
* V/ns at slow_cold and 0.9 V, 0.25 to 0.35 at tt and 1.0 V, 0.33 to 0.75 at
* fast_hot and 1.0 V and 1.04 to 1.07 at slow_cold and 1.0 V (last 8 cycles
* of the rectifier's signoff runs, both halves). It falls at 10 mV/ns at
* the turn-off.
.param xrise=0.8 xslow=0.16 xfall=0.01

* Four cycles of 200 ns at trim code 0, X crossing VRECT at 65 ns in each:
*   1  first set after the handover, GO high throughout
*   2  dead interval, GO low while the other half conducts and high 6 ns
*      before X crosses VRECT
*   3  as 2 at the slow_cold slope
*   4  both pumps held off for a whole cycle since this switch last turned off
* X stops 0.3 V above VRECT, the limit of the x_overshoot row.
.param tstart=2500 tcycle=200 tcross=65 tfall=120
.param c1={tstart} c2={tstart + tcycle} c3={tstart + 2*tcycle} c4={tstart + 3*tcycle}
.csparam tstart={tstart*1e-9}
.csparam tcycle={tcycle*1e-9}
.csparam tstop={(tstart + 4*tcycle)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IIB 0 ib 1u
VEN en 0 PWL(0 0 20n 0 21n {vrect})
VSKIP skip 0 0
VRF rf 0 0
VT t 0 0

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
+ {(c4 + tfall + 0.3/xfall + 1)*1e-9} {vrect/2})
VGO go 0 PWL(0 {vrect}
+ {(c2 + 10)*1e-9} {vrect} {(c2 + 11)*1e-9} 0 {(c2 + 58)*1e-9} 0 {(c2 + 59)*1e-9} {vrect}
+ {(c3 + 10)*1e-9} {vrect} {(c3 + 11)*1e-9} 0 {(c3 + 58)*1e-9} 0 {(c3 + 59)*1e-9} {vrect})

XC x vrect vdda 0 ib en rf rf go g sn t t t t skip comparator

* gate load: pump switch, the other half's charge switch and the wire
VMID mid 0 {0.6*vrect}
XPUMP vrect g x vrect sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104
XCHARGE mid g mid mid sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416
CWIRE g 0 50f
CSN sn 0 3f

BHALF half 0 V=V(vdda)/2

.control
set num_threads=1
save v(x) v(vrect) v(g) v(half)
tran 20p $&tstop 0 20p

let set_fires = 0
let first_set_delay_ns = 999
let set_delay_ns = 999
let set_delay_slow_ns = 999
let held_off_delay_ns = 999

* X crossing VRECT to G falling through VDDA/2, in each cycle
let k = 0
foreach case 1 2 3 4
  let tc = tstart + k*tcycle
  let tend = tc + tcycle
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
  let k = k + 1
end
print set_fires set_delay_ns set_delay_slow_ns first_set_delay_ns held_off_delay_ns
.endc
.end
