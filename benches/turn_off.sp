turn-off branch: trim levels, turn-off timing and blanking at all 16 codes
* Defaults for a run by hand; signoff sets the corner's own.
.param vrect=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/turn_off.sp

* One cycle a code, times in ns from the cycle start. Q rises at tqr and X
* goes from 0.4 V below VRECT to 50 mV above it within the blanking. From
* tramp X falls at xfall (V/ns) through VRECT to xstop, then at once to 0.4 V
* below. Pass 1 is the 10 mV/ns ramp, pass 2 the 1 mV/ns ramp down to 100 mV
* below VRECT for the static levels, pass 3 three short cycles with X held
* above every level while Q is high, a third of the cycle active, for the
* supply current.
.param tcycle=300 tqr=20 tqf=103 tramp=40 xfall=0.01 xstop=-0.4
.param tstart=100
.csparam tstart={tstart*1e-9}
.csparam tcycle={tcycle*1e-9}
.csparam tqr={tqr*1e-9}
.csparam tramp={tramp*1e-9}
.csparam xfall={xfall*1e9}
.csparam tstop={(tstart + 16*tcycle)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IIB 0 ib 1u

VQ q 0 PWL(0 0 {tqr*1e-9} 0 {(tqr + 1)*1e-9} {vrect} {tqf*1e-9} {vrect}
+ {(tqf + 1)*1e-9} 0 {tcycle*1e-9} 0) r=0 td={tstart*1e-9}
VX x 0 PWL(0 {vrect - 0.4} {(tqr + 2)*1e-9} {vrect - 0.4}
+ {(tqr + 3)*1e-9} {vrect + 0.05} {tramp*1e-9} {vrect + 0.05}
+ {(tramp + (0.05 - xstop)/xfall)*1e-9} {vrect + xstop}
+ {(tramp + (0.05 - xstop)/xfall + 1)*1e-9} {vrect - 0.4}
+ {tcycle*1e-9} {vrect - 0.4}) r=0 td={tstart*1e-9}

* Codes count up one a cycle. The bits change 5 ns after Q falls, so that VB
* has most of a cycle to settle on the new code.
.param tcode={tqf + 6 - tcycle}
VT0 t0 0 PULSE(0 {vrect} {(tstart + tcycle + tcode)*1e-9} 1n 1n {(tcycle - 1)*1e-9} {2*tcycle*1e-9})
VT1 t1 0 PULSE(0 {vrect} {(tstart + 2*tcycle + tcode)*1e-9} 1n 1n {(2*tcycle - 1)*1e-9} {4*tcycle*1e-9})
VT2 t2 0 PULSE(0 {vrect} {(tstart + 4*tcycle + tcode)*1e-9} 1n 1n {(4*tcycle - 1)*1e-9} {8*tcycle*1e-9})
VT3 t3 0 PULSE(0 {vrect} {(tstart + 8*tcycle + tcode)*1e-9} 1n 1n {(8*tcycle - 1)*1e-9} {16*tcycle*1e-9})

XOFF x vrect vdda 0 ib q t0 t1 t2 t3 off tv turn_off

* loads: the driver's reset gate on OFF, the sense latch on TV
XLP offb off vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.49 ad=0.49 ps=3.94 pd=3.94
XLN offb off 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
CTV tv 0 3f

BHALF half 0 V=V(vdda)/2

.control
set num_threads=1
save v(x) v(vrect) v(q) v(off) v(tv) v(half) v(xoff.acb2) i(vvdda) i(vvrect) i(vx)

let level = vector(16)*0 + 999
let offns = vector(16)*0 + 999
let lag_ns = 999
let step_ns = 999
let early_ns = -999
let early_ramp_ns = -999
let ramp_codes = 0
let late_ns = -999
let blank_ns = 999
let tv_ok = 0
let iq_ua = 999
let idle_ua = 999

foreach pass 2 1 3
  if $pass eq 1
    alterparam xfall = 0.01
    alterparam xstop = -0.4
    alterparam tqf = 103
    reset
  end
  if $pass eq 2
    alterparam xfall = 0.001
    alterparam xstop = -0.1
    alterparam tqf = 195
    reset
  end
  if $pass eq 3
    alterparam tcycle = 75
    alterparam tqr = 5
    alterparam tqf = 30
    alterparam tramp = 31
    alterparam xfall = 0.1
    reset
  end
  if $pass eq 3
    let tend = tstart + 3*tcycle
    tran 50p $&tend 0 50p
  else
    tran 50p $&tstop 0 50p
  end

  let vr = v(vrect)[0]
  let tvgood = 1
  let k = 0
  while k lt 16
    let t0 = tstart + k*tcycle
    let tq = t0 + tqr
    let tcross = t0 + tramp + 0.05/xfall
    let tend = t0 + tcycle
    let fired = vecmax((v(off) gt v(half))*(time gt t0)*(time lt tend))
    if $pass eq 3
      break
    end
    if fired gt 0
      meas tran toff when v(off)=v(half) rise=1 td=$&t0
      if $pass eq 2
        meas tran xoff find v(x) at=$&toff
        let level[k] = (xoff - vr)*1e3
      else
        let offns[k] = (toff - tcross)*1e9
        * TV low shortly after Q rises, high at the end of the cycle, and
        * rising only after OFF
        let tlate = tend - 2e-9
        let tblank = tq + 4e-9
        meas tran tvb find v(tv) at=$&tblank
        meas tran tve find v(tv) at=$&tlate
        meas tran ttv when v(tv)=v(half) rise=1 td=$&t0
        if tvb gt vr/2
          let tvgood = 0
        end
        if tve lt vr/2
          let tvgood = 0
        end
        if ttv lt toff
          let tvgood = 0
        end
      end
    else
      let tvgood = 0
    end
    if k eq 0
      if $pass eq 1
        meas tran tqh when v(q)=v(half) rise=1 td=$&t0
        meas tran tact when v(xoff.acb2)=v(half) fall=1 td=$&t0
        let blank_ns = (tact - tqh)*1e9
      end
    end
    let k = k + 1
  end

  * Codes whose level is above the plateau fire as the blanking ends, which
  * is a legitimate early turn-off. Lag and step are taken only over the codes
  * that trip on the ramp, and early_ramp_ns is the first of those.
  if $pass eq 1
    let tv_ok = tvgood
    let onramp = (offns gt -0.05/xfall*1e9)*(offns lt 900)
    let haslevel = (level gt -200)
    let lags = (offns + level/(xfall*1e-6))*onramp*haslevel - 999*(1 - onramp*haslevel)
    let lag_ns = vecmax(lags)
    let steps = abs(offns[1,15] - offns[0,14])*onramp[1,15]*onramp[0,14]
    let step_ns = vecmax(steps)
    let ramp_codes = mean(onramp)*16
    * 0.5 ns stands for the driver. The turn_on bench reads 0.23 to 1.57 ns
    * from OFF to the gate over the corners, and the comparator bench's
    * off_span rows count the real driver.
    let early_ns = -offns[0] - 0.5
    let late_ns = offns[15] + 0.5
    let k = 15
    while k ge 0
      if onramp[k] gt 0
        let early_ramp_ns = -offns[k] - 0.5
      end
      let k = k - 1
    end
  end
  if $pass eq 3
    let tb = tstart + 2*tcycle
    let te = tstart + 3*tcycle
    let isupply = i(vvdda) + i(vvrect) + i(vx)
    meas tran iavg avg isupply from=$&tb to=$&te
    let iq_ua = -iavg*1e6
    let ti = tstart - 2e-9
    meas tran iidle avg isupply from=50e-9 to=$&ti
    let idle_ua = -iidle*1e6
  end
end

let k = 0
while k lt 16
  let lk = level[k]
  let ok = offns[k]
  echo "level_mv_c$&k = $&lk"
  echo "off_ns_c$&k = $&ok"
  let k = k + 1
end
echo "lag_ns = $&lag_ns"
echo "step_ns = $&step_ns"
echo "early_ns = $&early_ns"
echo "early_ramp_ns = $&early_ramp_ns"
echo "ramp_codes = $&ramp_codes"
echo "late_ns = $&late_ns"
echo "blank_ns = $&blank_ns"
echo "tv_ok = $&tv_ok"
echo "iq_ua = $&iq_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
