pump gate driver on the real gate load at 13.56 MHz: VDDA current, gate edges and gate charge
* Defaults for a run by hand; signoff sets the corner's own.
.param vrect=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gate_driver.sp

* One pulse a cycle, times in ns. X crosses VRECT rising at 5 ns at the
* dead-interval slope, stays 70 mV above VRECT and falls at the turn-off
* slope, so that it is above VRECT for 33.5 ns as in the whole-IP runs at tt.
* OFF ends the pulse as X falls through VRECT, and GO is low while the other
* half conducts.
.param freq=13.56meg period={1e9/freq} cycles=20 tstart=2500
.param xrise=0.3 xfall=0.01
.csparam tperiod={period*1e-9}
.csparam tstart={tstart*1e-9}
.csparam tstop={(tstart + cycles*period)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IIB 0 ib 1u
VEN en 0 PWL(0 0 20n 0 21n {vrect})
VSKIP skip 0 0
VRF rf 0 0

VX x 0 PWL(0 {vrect/2}
+ {(5 - vrect/2/xrise)*1e-9} {vrect/2}
+ {(5 + 0.07/xrise)*1e-9} {vrect + 0.07}
+ {(38.5 - 0.07/xfall)*1e-9} {vrect + 0.07}
+ {(38.5 + 0.02/xfall)*1e-9} {vrect - 0.02}
+ {(39.5 + 0.02/xfall)*1e-9} {vrect/2}
+ {period*1e-9} {vrect/2}) r=0 td={tstart*1e-9}
VGO go 0 PWL(0 {vrect} 44n {vrect} 45n 0 71n 0 72n {vrect} {period*1e-9} {vrect}) r=0 td={tstart*1e-9}

VOFF off 0 PWL(0 0 37n 0 38n {vrect} 43n {vrect} 44n 0 {period*1e-9} 0) r=0 td={tstart*1e-9}

XD x vrect vdda 0 ib en rf rf go off skip g q gate_driver

* gate load behind a current probe: pump switch, the other half's charge
* switch and the wire, the charge switch at 0.6 VRECT as in the whole-IP runs
VGATE g gl 0
VMID mid 0 {0.6*vrect}
XPUMP vrect gl x vrect sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104
XCHARGE mid gl mid mid sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416
CWIRE gl 0 50f

* Q into the turn-off block's blanking, a minimum inverter
XQLP ql q vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
XQLN ql q 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

BHALF half 0 V=V(vdda)/2

.control
set num_threads=1
save v(g) v(half) v(vdda) i(VVDDA) i(VGATE)
save @m.xd.xdon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xd.xdop.msky130_fd_pr__pfet_01v8[id] @m.xd.xdoh.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50p $&tstop 0 50p

let driver_ua = 9999
let idle_ua = 9999
let gate_rise_ns = 99
let gate_fall_ns = 99
let gate_charge_pc = 99
let gate_rise_pc = 99
let gate_fall_pc = 99
let gate_edges = 99
let gate_cap_pf = 99
let overlap_ua = 99
let overlap_peak_ma = 99

let vd = v(vdda)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let t5 = tstop - 5*tperiod
let t1 = tstop - tperiod
let t0 = tstart - 500e-9
let tq = tstart - 100e-9

* supply current over the last 5 cycles, and with the gate at rest
meas tran iload avg i(VVDDA) from=$&t5 to=$&tstop
meas tran iidle avg i(VVDDA) from=$&t0 to=$&tq
let driver_ua = -iload*1e6
let idle_ua = -iidle*1e6

* gate edges in the last 5 cycles, two a cycle when it works
let gh = v(g) gt v(half)
let n = length(gh)
let window = (time[1,n-1] gt t5)
let gate_edges = mean(abs(gh[1,n-1] - gh[0,n-2])*window)*(n - 1)/5

* Last cycle: 10 to 90% of VDDA and the charge into the load over each edge.
* The gate net's capacitance takes the charge out of the output stage, so
* that it includes the driver's own drains.
let last = mean(abs(gh[1,n-1] - gh[0,n-2])*(time[1,n-1] gt t1))*(n - 1)
if last ge 2
  meas tran tfall trig v(g) val=$&hi fall=1 td=$&t1 targ v(g) val=$&lo fall=1 td=$&t1
  meas tran tf when v(g)=v(half) fall=1 td=$&t1
  let gate_fall_ns = tfall*1e9
  let qa = tf - 3e-9
  let qb = tf + 7e-9
  meas tran qfall integ i(VGATE) from=$&qa to=$&qb
  let gate_fall_pc = -qfall*1e12
  meas tran trise trig v(g) val=$&lo rise=1 td=$&t1 targ v(g) val=$&hi rise=1 td=$&t1
  meas tran tr when v(g)=v(half) rise=1 td=$&t1
  let gate_rise_ns = trise*1e9
  let qa = tr - 3e-9
  let qb = tr + 7e-9
  meas tran qrise integ i(VGATE) from=$&qa to=$&qb
  let gate_rise_pc = qrise*1e12
  let inet = (@m.xd.xdop.msky130_fd_pr__pfet_01v8[id] + @m.xd.xdoh.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xd.xdon.msky130_fd_pr__nfet_01v8_lvt[id])
  meas tran qnet integ inet from=$&qa to=$&qb
  let gate_cap_pf = qnet*1e12/vd
end
let gate_charge_pc = max(gate_rise_pc, gate_fall_pc)

* shoot-through: the smaller of the pull-up and pull-down currents
let ipull = abs(@m.xd.xdop.msky130_fd_pr__pfet_01v8[id] + @m.xd.xdoh.msky130_fd_pr__pfet_01v8_lvt[id])
let ipush = abs(@m.xd.xdon.msky130_fd_pr__nfet_01v8_lvt[id])
let both = (ipull lt ipush)*ipull + (ipull ge ipush)*ipush
let cross = both*(time gt t5)
let overlap_peak_ma = vecmax(cross)*1e3
meas tran iover avg both from=$&t5 to=$&tstop
let overlap_ua = iover*1e6
print driver_ua idle_ua gate_edges gate_rise_ns gate_fall_ns gate_rise_pc gate_fall_pc gate_charge_pc gate_cap_pf overlap_ua overlap_peak_ma
.endc
.end
