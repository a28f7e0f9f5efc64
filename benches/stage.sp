iroboost power stage with ideal gate timing
* Defaults for a run by hand; signoff sets the corner's own.
.param vdd=1.0 rload=3k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/power_stage.sp

.param freq=13.56meg period={1/freq} cycles=100
.csparam tstop={cycles*period}
.csparam tstart={(cycles-10)*period}
* maximum time step, quartered to show that the figures have converged
.param tmax=0.2n
.csparam step_max={tmax}

* coil: L = 1 uH, Q = 20, resonant at 13.56 MHz, EMF ramped over 1 us
BEMF emf rfn V = {vdd}*min(time/1u, 1)*sin(2*pi*freq*time)
LCOIL emf coil1 1u
RCOIL coil1 coil2 4.26
CCOIL coil2 coil3 137.8p
VCOIL coil3 rfp 0
RCB1 coil1 0 1g
RCB2 coil2 0 1g

XPS rfp rfn vrect 0 x1 x2 g1 g2 power_stage
* the drawn core's wiring outside the power stage, as in the whole IP
CW_RFP rfp 0 44f
CW_RFN rfn 0 44f
CW_X1 x1 0 40f
CW_X2 x2 0 40f
CW_G1 g1 0 97f
CW_G2 g2 0 96f

VPIN vrect out 0
VLOAD out load 0
RL load 0 {rload}
CL load 0 500p

* Ideal control. A pump is armed once both gates have been off for tarm,
* and it turns on when X rises through VRECT, ton late. It turns off when X
* falls through VRECT plus voff, toff late, once the blanking after the
* turn-on has passed. Matched lines make the delays. The blanking must
* outlast toff, or the reset acts on X from before the turn-on.
* Every decision is a smooth function of its inputs (tanh over vsmooth, and
* products in place of logic), so that the switching falls between time
* points as the solver places them and not at them. With hard thresholds the
* reverse charge moved from 2.7 to 14.2% with the maximum step alone.
.param ton=0.5n toff=1n voff=0 tarm=4n tblank=1.5n vsmooth=5m
BSET1 set1 0 V = 0.5*(1 + tanh((v(x1) - v(out))/{vsmooth}))
BSET2 set2 0 V = 0.5*(1 + tanh((v(x2) - v(out))/{vsmooth}))
BRST1 rst1 0 V = 0.5*(1 + tanh((v(out) + {voff} - v(x1))/{vsmooth}))
BRST2 rst2 0 V = 0.5*(1 + tanh((v(out) + {voff} - v(x2))/{vsmooth}))
TSET1 set1 0 set1d 0 z0=50 td={ton} rel=100 abs=100
TSET2 set2 0 set2d 0 z0=50 td={ton} rel=100 abs=100
TRST1 rst1 0 rst1d 0 z0=50 td={toff} rel=100 abs=100
TRST2 rst2 0 rst2d 0 z0=50 td={toff} rel=100 abs=100
TOFF off 0 offd 0 z0=50 td={tarm} rel=100 abs=100
BQC1 q1c 0 V = v(q1)
BQC2 q2c 0 V = v(q2)
TBL1 q1c 0 q1b 0 z0=50 td={tblank} rel=100 abs=100
TBL2 q2c 0 q2b 0 z0=50 td={tblank} rel=100 abs=100
RSET1 set1d 0 50
RSET2 set2d 0 50
RRST1 rst1d 0 50
RRST2 rst2d 0 50
ROFF offd 0 50
RBL1 q1b 0 50
RBL2 q2b 0 50

* Gate hold, off by default. From thold, for hold_cycles, both switch states
* are cleared and every set is withheld, so both gates are pulled to VRECT.
* A thold inside a pump pulse forces a conducting pump off.
.param thold=1 hold_cycles=10 thold_end={thold+hold_cycles*period}
.csparam hold_start={thold}
.csparam hold_end={thold_end}
.csparam before_start={thold-10*period}
.csparam after_end={thold_end+10*period}
VHOLD hold 0 pwl(0 0 {thold} 0 {thold+0.1n} 1 {thold_end} 1 {thold_end+0.1n} 0)

* Arm and switch states, each set and cleared in about 0.1 ns. level() is a
* smooth logic threshold; each state also holds itself once past one half,
* because a state that stopped short of 1 left the other side's arm creeping.
.func level(v) {0.5*(1 + tanh((v - 0.5)/0.05))}
BOFF off 0 V = (1 - level(v(q1)))*(1 - level(v(q2)))
BA1 0 a1 I = 10m*((level(v(off))*level(v(offd)) + level(v(a1))*(1 - level(v(q1))))*(1 - v(a1)) - (level(v(q1)) + (1 - level(v(a1)))*(1 - level(v(off))*level(v(offd))))*v(a1))
BA2 0 a2 I = 10m*((level(v(off))*level(v(offd)) + level(v(a2))*(1 - level(v(q2))))*(1 - v(a2)) - (level(v(q2)) + (1 - level(v(a2)))*(1 - level(v(off))*level(v(offd))))*v(a2))
BS1 s1 0 V = v(set1d)*level(v(a1))*(1 - v(hold))
BS2 s2 0 V = v(set2d)*level(v(a2))*(1 - v(hold))
BR1 r1 0 V = 1 - (1 - v(rst1d)*level(v(q1b)))*(1 - v(hold))
BR2 r2 0 V = 1 - (1 - v(rst2d)*level(v(q2b)))*(1 - v(hold))
BQ1 0 q1 I = 10m*((v(s1) + level(v(q1))*(1 - v(r1)))*(1 - v(q1)) - (v(r1) + (1 - level(v(q1)))*(1 - v(s1)))*v(q1))
BQ2 0 q2 I = 10m*((v(s2) + level(v(q2))*(1 - v(r2)))*(1 - v(q2)) - (v(r2) + (1 - level(v(q2)))*(1 - v(s2)))*v(q2))
CA1 a1 0 1p
CA2 a2 0 1p
CQ1 q1 0 1p
CQ2 q2 0 1p
RA1 a1 0 1g
RA2 a2 0 1g
RQ1 q1 0 1g
RQ2 q2 0 1g
.ic v(a1)=0 v(a2)=0 v(q1)=0 v(q2)=0

* Gate drivers: 20 Ohm to VRECT and to VSS, so the gate charge is drawn from
* the output as in the IP. The pull-up conducts below q = 0.3 and the
* pull-down above 0.7, because an overlap of the two at each edge of a
* smooth state cost several hundred microwatts.
BPU1 out g1 I = v(run)*0.5*(1 + tanh((0.3 - v(q1))/0.03))*(v(out) - v(g1))/20
BPD1 g1 0 I = v(run)*0.5*(1 + tanh((v(q1) - 0.7)/0.03))*v(g1)/20
BPU2 out g2 I = v(run)*0.5*(1 + tanh((0.3 - v(q2))/0.03))*(v(out) - v(g2))/20
BPD2 g2 0 I = v(run)*0.5*(1 + tanh((v(q2) - 0.7)/0.03))*v(g2)/20

* Start-up gate mode, as in the IP: until trun each gate follows the
* opposite coil terminal, so the PMOS pairs rectify by themselves.
.param trun=3u
VRUN run 0 pwl(0 0 {trun} 0 {trun+1n} 1)
SST1 g1 rfn run 0 sw_start
SST2 g2 rfp run 0 sw_start
.model sw_start sw(vt=0.5 vh=0 ron=1e9 roff=1k)

.control
set num_threads=1
* Gear integration and a tight truncation-error factor. With the defaults and
* ngspice in the HSPICE compatibility mode that signoff sets, runs with the
* step at 0.05 ns stopped on a time step too small at the coil.
option method=gear
save v(out) v(rfp) v(rfn) v(x1) v(x2) i(vpin) i(vcoil) i(vload)
if hold_start < tstop
  save v(q1) v(q2) v(x1) v(x2) v(rfp) v(rfn) v(g1) v(g2)
end
tran 0.1n $&tstop 0 $&step_max
* Powers, the pump current split for the reverse-charge share and the device
* voltages, from saved vectors. As behavioural nodes they stopped the solver
* with the step at 0.05 ns.
let fwd = i(vpin)*(i(vpin) gt 0)
let rev = -i(vpin)*(i(vpin) lt 0)
let pin = v(rfp, rfn)*i(vcoil)
let pout = v(out)*i(vload)
* the gate drivers draw from the output between the two ammeters
let pgate = v(out)*(i(vpin) - i(vload))
let dev1 = v(x1) - v(rfn)
let dev2 = v(x2) - v(rfp)
let dev3 = v(out) - v(x1)
let dev4 = v(out) - v(x2)
let dev5 = v(rfp)
let dev6 = v(rfn)
let dev7 = v(x1) - v(out)
let dev8 = v(x2) - v(out)
let vrect = 0
let pce_pct = 0
let qrev_pct = 100
let dev_vmax = 9
let x_overshoot_v = 9
let vrf_min = -9
meas tran vr avg v(out) from=$&tstart to=$&tstop
meas tran pi avg pin from=$&tstart to=$&tstop
meas tran po avg pout from=$&tstart to=$&tstop
meas tran pg avg pgate from=$&tstart to=$&tstop
meas tran qf integ fwd from=$&tstart to=$&tstop
meas tran qr integ rev from=$&tstart to=$&tstop
let dv = 0
foreach k 1 2 3 4 5 6 7 8
  let dvk = 9
  meas tran dvk max dev$k from=$&tstart to=$&tstop
  if dvk gt dv
    let dv = dvk
  end
end
meas tran ov1 max dev7 from=$&tstart to=$&tstop
meas tran ov2 max dev8 from=$&tstart to=$&tstop
let ov = max(ov1, ov2)
meas tran rm1 min v(rfp) from=$&tstart to=$&tstop
meas tran rm2 min v(rfn) from=$&tstart to=$&tstop
let rm = min(rm1, rm2)
let vrect = vr
let pce_pct = 100*po/pi
let qrev_pct = 100*qr/qf
let dev_vmax = dv
let x_overshoot_v = ov
let vrf_min = rm
let pin_uw = pi*1e6
let gate_uw = pg*1e6
print vrect pce_pct qrev_pct dev_vmax x_overshoot_v vrf_min pin_uw gate_uw

* Hold run: the state just before the hold, then sets and device voltages
* over the 10 cycles before the hold, the hold and the 10 cycles after it
if hold_start < tstop
  let vrect_hold = 0
  let fwd_hold_ma = -9
  let q1_hold = -9
  let q2_hold = -9
  let probe = hold_start - 1e-9
  meas tran vh find v(out) at=$&probe
  meas tran fh find fwd at=$&probe
  meas tran qh1 find v(q1) at=$&probe
  meas tran qh2 find v(q2) at=$&probe
  let vrect_hold = vh
  let fwd_hold_ma = fh*1e3
  let q1_hold = qh1
  let q2_hold = qh2
  print vrect_hold fwd_hold_ma q1_hold q2_hold

  * sets as rising crossings of q through 0.5
  let points = length(time)
  let on1 = v(q1) gt 0.5
  let on2 = v(q2) gt 0.5
  let rise1 = (on1[1,points-1] - on1[0,points-2]) gt 0
  let rise2 = (on2[1,points-1] - on2[0,points-2]) gt 0
  let rise_time = time[1,points-1]

  * power-device voltages, both ways across each channel
  let d_x1_rfn = v(x1) - v(rfn)
  let d_rfn_x1 = v(rfn) - v(x1)
  let d_x2_rfp = v(x2) - v(rfp)
  let d_rfp_x2 = v(rfp) - v(x2)
  let d_out_x1 = v(out) - v(x1)
  let d_x1_out = v(x1) - v(out)
  let d_out_x2 = v(out) - v(x2)
  let d_x2_out = v(x2) - v(out)
  let d_rfp = v(rfp)
  let d_rfn = v(rfn)
  let d_rfp_neg = -v(rfp)
  let d_rfn_neg = -v(rfn)
  let d_rfp_rfn = abs(v(rfp) - v(rfn))
  let d_g1_out = abs(v(g1) - v(out))
  let d_g1_x1 = abs(v(g1) - v(x1))
  let d_g1_x2 = abs(v(g1) - v(x2))
  let d_g1_rfp = abs(v(g1) - v(rfp))
  let d_g2_out = abs(v(g2) - v(out))
  let d_g2_x2 = abs(v(g2) - v(x2))
  let d_g2_x1 = abs(v(g2) - v(x1))
  let d_g2_rfn = abs(v(g2) - v(rfn))
  let d_x1_rfp = abs(v(x1) - v(rfp))
  let d_x2_rfn = abs(v(x2) - v(rfn))
  let d_out = v(out)

  let end_before = hold_start
  let end_hold = hold_end
  let end_after = after_end
  let to = before_start
  foreach window before hold after
    let from = to
    let to = end_{$window}
    let sets1_{$window} = -1
    let sets2_{$window} = -1
    let inside = (rise_time gt from) and (rise_time le to)
    let sets1_{$window} = mean(rise1 and inside)*length(inside)
    let sets2_{$window} = mean(rise2 and inside)*length(inside)
    print sets1_{$window} sets2_{$window}
    let peak_{$window} = 9
    let worst = 0
    foreach pair x1_rfn rfn_x1 x2_rfp rfp_x2 out_x1 x1_out out_x2 x2_out rfp rfn rfp_neg rfn_neg rfp_rfn g1_out g1_x1 g1_x2 g1_rfp g2_out g2_x2 g2_x1 g2_rfn x1_rfp x2_rfn out
      let {$window}_$pair = 9
      meas tran {$window}_$pair max d_$pair from=$&from to=$&to
      let peak = {$window}_$pair
      if peak > worst
        let worst = peak
      end
    end
    let peak_{$window} = worst
    print peak_{$window}
  end
end
.endc
.end
