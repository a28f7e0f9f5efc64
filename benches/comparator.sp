pump comparator turn-off on a ramped X at trim codes 0, 8 and 15, with the real gate load
* Defaults for a run by hand; signoff sets the corner's own.
.param vrect=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gate_driver.sp
.include ../cells/turn_off.sp
.include ../cells/pump_comparator.sp

* X slopes in V/ns, read off the last 8 cycles of the rectifier's signoff
* runs, both halves. At the turn-off X minus VRECT falls at 9.4 to 11.0 mV/ns
* over the last 2 ns before the zero at tt and 1.0 V (codes 0 and 0), with
* medians of 14 to 18 mV/ns at fast_hot and 37 to 44 mV/ns at slow_cold and
* 0.9 V. Over its last 100 mV below VRECT X rises at 0.25 to 0.35 V/ns at tt.
.param xfall=0.01 xrise=0.3

* One cycle a code, times in ns. GO is low while the other pump conducts and
* rises 9 ns before X crosses VRECT. X is held 250 mV above VRECT until well
* after the blanking, so that the trimmed level alone ends the pulse. The
* ramp goes on to 0.4 V below VRECT, because the trip comes up to 9 ns late
* at slow_cold and 40 mV/ns.
.param tstart=2500 tcross=65 tfall=150 tcycle={tfall + 0.65/xfall + 40}
.csparam tstart={tstart*1e-9}
.csparam xfall_mv_ns={xfall*1e3}
.csparam tcycle={tcycle*1e-9}
.csparam tstop={(tstart + 3*tcycle)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}
IIBON 0 ibon 1u
IIBOFF 0 iboff 1u
VEN en 0 PWL(0 0 20n 0 21n {vrect})
VSKIP skip 0 0
VRF rf 0 0

VX x 0 PWL(0 {vrect/2}
+ {(tcross - vrect/2/xrise)*1e-9} {vrect/2}
+ {(tcross + 0.25/xrise)*1e-9} {vrect + 0.25}
+ {tfall*1e-9} {vrect + 0.25}
+ {(tfall + 0.65/xfall)*1e-9} {vrect - 0.4}
+ {(tfall + 0.65/xfall + 1)*1e-9} {vrect/2}
+ {tcycle*1e-9} {vrect/2}) r=0 td={tstart*1e-9}
VGO go 0 PWL(0 {vrect} 10n {vrect} 11n 0 55n 0 56n {vrect} {tcycle*1e-9} {vrect}) r=0 td={tstart*1e-9}

* codes 0, 8 and 15 in turn, changed while the gate is high
.param tcode8={(tstart + tcycle + 1)*1e-9} tcode15={(tstart + 2*tcycle + 1)*1e-9}
VT0 t0 0 PWL(0 0 {tcode15} 0 {tcode15 + 1n} {vrect})
VT1 t1 0 PWL(0 0 {tcode15} 0 {tcode15 + 1n} {vrect})
VT2 t2 0 PWL(0 0 {tcode15} 0 {tcode15 + 1n} {vrect})
VT3 t3 0 PWL(0 0 {tcode8} 0 {tcode8 + 1n} {vrect})

XC x vrect vdda 0 ibon iboff en rf rf go g tv t0 t1 t2 t3 skip pump_comparator

* gate load: pump switch, the other half's charge switch and the wire
* The charge switch sees X of the other half and its coil terminal, both
* near 0.6 VRECT at this turn-off in the whole-IP runs.
VMID mid 0 {0.6*vrect}
XPUMP vrect g x vrect sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=12.0 ad=12.0 ps=104 pd=104
XCHARGE mid g mid mid sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 as=48.0 ad=48.0 ps=416 pd=416
CWIRE g 0 50f
* late latch input
CTV tv 0 3f

BHALF half 0 V=V(vdda)/2

.control
set num_threads=1
save v(x) v(vrect) v(g) v(half)
set edges_worst = 2
set lag_worst = 0

* Pass 1 at the whole-IP slope, pass 2 at 1 mV/ns for the static levels
foreach pass 1 2
  if $pass eq 2
    alterparam xfall = 0.001
    reset
  end
  tran 50p $&tstop 0 50p
  if $pass eq 1
    let slope_fast = $&xfall_mv_ns
  end

  let vr = v(vrect)[0]
  let gh = v(g) gt v(half)
  let n = length(gh)
  let before = gh[0,n-2]
  let after = gh[1,n-1]
  let later = time[1,n-1]

  let k = 0
  foreach code 0 8 15
    let tc = tstart + k*tcycle
    let tmid = tc + 100e-9
    let tend = tc + tcycle

    let off_delay_ns = 999
    let set_delay_ns = 999
    let level_mv = 999
    let lag_ns = 999
    let edges = 99

    * gate crossings of VDDA/2 in this cycle, exactly two when it works
    let window = (later gt tc)*(later le tend)
    let edges = mean(abs(after - before)*window)*(n - 1)
    let worst = $edges_worst
    if abs(edges - 2) gt abs(worst - 2)
      set edges_worst = $&edges
    end

    meas tran txr when v(x)=v(vrect) rise=1 td=$&tc
    meas tran txf when v(x)=v(vrect) fall=1 td=$&tmid
    let fell = vecmax((v(g) lt v(half))*(time gt tc)*(time lt tmid))
    let rose = vecmax((v(g) gt v(half))*(time gt tmid)*(time lt tend))
    if fell gt 0
      meas tran tset when v(g)=v(half) fall=1 td=$&tc
      let set_delay_ns = (tset - txr)*1e9
    end
    if rose gt 0
      meas tran toff when v(g)=v(half) rise=1 td=$&tmid
      meas tran xoff find v(x) at=$&toff
      let off_delay_ns = (toff - txf)*1e9
      let level_mv = (xoff - vr)*1e3
    end

    * The lag is the fast ramp's turn-off less the time that X takes from VRECT
    * down to the level at which the slow ramp turns the switch off.
    if $pass eq 1
      let off_fast_c$code = off_delay_ns
      echo "off_delay_ns_c$code = $&off_delay_ns"
      if $code eq 0
        echo "set_delay_ns = $&set_delay_ns"
      end
    else
      let lag_ns = 999
      if level_mv lt 999
        let lag_ns = tran1.off_fast_c$code + level_mv/tran1.slope_fast
      end
      echo "level_mv_c$code = $&level_mv"
      echo "lag_ns_c$code = $&lag_ns"
      let worst_lag = $lag_worst
      if lag_ns gt worst_lag
        set lag_worst = $&lag_ns
      end
    end
    let k = k + 1
  end
end
echo "gate_edges = $edges_worst"
echo "lag_ns = $lag_worst"
.endc
.end
