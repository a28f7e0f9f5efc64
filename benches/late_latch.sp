late latch decisions, strobe delay, kickback into X, idle current and offset
* Defaults for a run by hand; signoff sets the corner's own.
.param vrect=1.2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/late_latch.sp

* Each run is two off intervals. The first strobes X at VRECT + dpre to put
* LATE in the state opposite to the one expected, the second is the case
* under test. Times in ns: G rises through VDDA/2 at t1 and t2.
* X reads VRECT + d when G crosses VDDA/2 in the second interval and moves
* at slope (V/ns) from 0.3 ns before that.
.param d=0.3 slope=0 dpre=-0.3 tv2=1 en2=1 enlate=0
.param t1=8 t2=60 tstep=22
.csparam tstop={(t2 + 54)*1e-9}

VVRECT vrect 0 {vrect}
VVDDA vdda 0 {vrect}

* G from a driver-like source into the 0.6 pF gate load, 1.2 ns ramps
VGS gs 0 PWL(0 0 {(t1 - 0.6)*1e-9} 0 {(t1 + 0.6)*1e-9} {vrect}
+ {(t1 + 11.4)*1e-9} {vrect} {(t1 + 12.6)*1e-9} 0
+ {(t2 - 0.6)*1e-9} 0 {(t2 + 0.6)*1e-9} {vrect}
+ {(t2 + 49.4)*1e-9} {vrect} {(t2 + 50.6)*1e-9} 0)
RG gs g 100
CG g 0 0.6p

* TV rises 0.5 ns ahead of G and falls with it
VTV tv 0 PWL(0 0 {(t1 - 1)*1e-9} 0 {(t1 - 0.9)*1e-9} {vrect}
+ {(t1 + 12)*1e-9} {vrect} {(t1 + 12.1)*1e-9} 0
+ {(t2 - 1)*1e-9} 0 {(t2 - 0.9)*1e-9} {tv2*vrect}
+ {(t2 + 50)*1e-9} {tv2*vrect} {(t2 + 50.1)*1e-9} 0)

* EN low from tstep when en2 = 0, back up 8 ns after G when enlate = 1
VEN en 0 PWL(0 {vrect} {tstep*1e-9} {vrect} {(tstep + 0.2)*1e-9} {en2*vrect}
+ {(t2 + 8)*1e-9} {en2*vrect} {(t2 + 8.2)*1e-9} {(en2 + enlate)*vrect})

* X from a source through 200 Ohm into 1 pF, less than X has on the chip.
* The source runs 0.2 ns ahead, the lag of a ramp through that RC.
VXS xs 0 PWL(0 {vrect + dpre} {tstep*1e-9} {vrect + dpre}
+ {(tstep + 1)*1e-9} {vrect + d - 0.3*slope}
+ {(t2 - 0.5)*1e-9} {vrect + d - 0.3*slope}
+ {(t2 + 1.5)*1e-9} {vrect + d + 1.7*slope})
RX xs x 200
CX x 0 1p

XL x vrect g tv en vdda 0 late toggle late_latch
* synchroniser inputs and wire
CLATE late 0 5f
CTOGGLE toggle 0 5f

BHALF half 0 V=V(vdda)/2

* The toggle flip-flop starts at its metastable point otherwise.
.ic v(toggle)=0

.control
set num_threads=1
save v(x) v(xs) v(g) v(half) v(late) v(toggle) v(xl.ck) i(vvdda)

* Figures start failing. Running tallies are kept in variables, because
* every tran opens a new plot.
set strobe_delay_ns = 99
set late_errors = 99
set late_errors_10mv = 99
set toggle_errors = 99
set idle_ua = 99
set kick_mv = 999
set offset_mv = 999

* cases: d, slope, TV, EN, EN late, expected LATE, expected strobe
set cd     = ( 0.3 0.02 0.01 -0.01 -0.02 -0.3 0    0     0.3 0.3 0.3 )
set cslope = ( 0   0    0    0     0     0    0.33 -0.17 0   0   0   )
set ctv    = ( 1   1    1    1     1     1    1    1     0   1   1   )
set cen    = ( 1   1    1    1     1     1    1    1     1   0   0   )
set clate  = ( 0   0    0    0     0     0    0    0     0   0   1   )
set cwant  = ( 0   0    0    1     1     1    0    1     1   1   1   )
set cstrobe = ( 1  1    1    1     1     1    1    1     0   0   0   )

set worst = 1
set nlate = 0
set nlate10 = 0
set ntoggle = 0
set kick = 0

foreach k 1 2 3 4 5 6 7 8 9 10 11
  * preset: LATE opposite to the expected state, or equal to it where no
  * strobe may come
  let want = $cwant[$k]
  let strobe = $cstrobe[$k]
  let preset = (want eq 0) eq strobe
  let pre = 0.3 - 0.6*preset
  alterparam d = $cd[$k]
  alterparam slope = $cslope[$k]
  alterparam dpre = $&pre
  alterparam tv2 = $ctv[$k]
  alterparam en2 = $cen[$k]
  alterparam enlate = $clate[$k]
  reset
  tran 10p $&tstop 0 20p

  let want = $cwant[$k]
  let strobe = $cstrobe[$k]
  let preset = (want eq 0) eq strobe
  let dval = $cd[$k]
  let sval = $cslope[$k]
  let nlate = $nlate
  let nlate10 = $nlate10
  let ntoggle = $ntoggle
  let worst = $worst
  let kick = $kick

  let vh = v(vdda)[0]/2
  meas tran toggle0 find v(toggle) at=5e-9
  meas tran late1 find v(late) at=19e-9
  meas tran toggle1 find v(toggle) at=19e-9
  meas tran late2 find v(late) at=80e-9
  meas tran toggle2 find v(toggle) at=80e-9

  * preset interval, which always strobes
  let flip1 = (toggle0 gt vh) ne (toggle1 gt vh)
  let ntoggle = ntoggle + (flip1 eq 0)
  let nlate = nlate + ((late1 gt vh) ne preset)

  * interval under test
  let flip2 = (toggle1 gt vh) ne (toggle2 gt vh)
  let ntoggle = ntoggle + (flip2 ne strobe)
  let wrong = (late2 gt vh) ne want
  if abs(dval) lt 0.015 & sval eq 0
    let nlate10 = nlate10 + wrong
  else
    let nlate = nlate + wrong
  end

  * a clock in the interval under test must come exactly when expected
  let clocked = vecmax((v(xl.ck) gt v(half))*(time gt 40e-9))
  let ntoggle = ntoggle + (clocked ne strobe)

  if strobe eq 1
    foreach tc 8e-9 60e-9
      let tfrom = $tc - 2e-9
      meas tran tg when v(g)=v(half) rise=1 td=$&tfrom
      meas tran tck when v(xl.ck)=v(half) rise=1 td=$&tfrom
      let delay = (tck - tg)*1e9
      if abs(delay - 1) gt abs(worst - 1)
        let worst = delay
      end
    end
  end

  * kickback while X is held
  if sval eq 0 & strobe eq 1
    let dx = vecmax(abs(v(x) - v(xs))*(time gt 58e-9)*(time lt 66e-9))*1e3
    if dx gt kick
      let kick = dx
    end
  end

  * idle current with G static, low and then high
  if $k eq 1
    meas tran ilow avg i(vvdda) from=48e-9 to=58e-9
    meas tran ihigh avg i(vvdda) from=98e-9 to=108e-9
    let idle = abs(ilow)*1e6
    if abs(ihigh)*1e6 gt idle
      let idle = abs(ihigh)*1e6
    end
    set idle_ua = "$&idle"
  end

  set nlate = "$&nlate"
  set nlate10 = "$&nlate10"
  set ntoggle = "$&ntoggle"
  set worst = "$&worst"
  set kick = "$&kick"
end

set strobe_delay_ns = $worst
set late_errors = $nlate
set late_errors_10mv = $nlate10
set toggle_errors = $ntoggle
set kick_mv = $kick

* Offset: the d at which the decision flips, by bisection from +-50 mV,
* each trial preset to LATE = 0
alterparam slope = 0
alterparam dpre = 0.3
alterparam tv2 = 1
alterparam en2 = 1
alterparam enlate = 0
set lo = -0.05
set hi = 0.05
foreach n 1 2 3 4 5 6 7 8 9 10
  let mid = ($lo + $hi)/2
  alterparam d = $&mid
  reset
  tran 10p $&tstop 0 20p
  let mid = ($lo + $hi)/2
  meas tran late2 find v(late) at=80e-9
  if late2 gt v(vdda)[0]/2
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
end
let offset = ($lo + $hi)/2*1e3
set offset_mv = "$&offset"

echo "strobe_delay_ns = $strobe_delay_ns"
echo "late_errors = $late_errors"
echo "late_errors_10mv = $late_errors_10mv"
echo "toggle_errors = $toggle_errors"
echo "idle_ua = $idle_ua"
echo "kick_mv = $kick_mv"
echo "offset_mv = $offset_mv"
.endc
.end
