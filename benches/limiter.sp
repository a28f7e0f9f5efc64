pulse-skip detector and shunt limiter on a slow VRECT ramp, a fast step, an EMF step, a start-up ramp, a ramp before DONE and held shunt currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/limiter.sp

* slow ramp, 1.40 to 1.90 V and back
VSUP sup 0 PWL(0 1.40 20u 1.90 40u 1.40)
RSUP sup vrect 10
XLIM vrect 0 vrect skip limiter
CSKIP skip 0 20f
BHALF half 0 V=V(vrect)/2

* step, 1.60 to 1.70 V in 5 ns at 5 us and back at 10 us
VSTEP supstep 0 PWL(0 1.60 5u 1.60 5.005u 1.70 10u 1.70 10.005u 1.60)
RSTEP supstep vstep 10
XSTEP vstep 0 vstep skipstep limiter
CSTEP skipstep 0 20f
BHSTEP halfstep 0 V=V(vstep)/2

* start-up ramp, 0 to 1.4 V in 20 us, with the reference still coming up
VLOW suplow 0 PWL(0 0 20u 1.4 40u 1.4)
RLOW suplow vlow 10
XLOW vlow 0 0 skiplow limiter
CLOWS skiplow 0 20f

* before DONE, the same slow ramp from 1.20 V
VCAL supcal 0 PWL(0 1.20 20u 1.70 40u 1.20)
RCAL supcal vcal 10
XCAL vcal 0 0 skipcal limiter
CCAL skipcal 0 20f
BHCAL halfcal 0 V=V(vcal)/2

* EMF step, 5 mA in 10 ns at 1 us for 2 us into the 500 pF store
IEMF 0 vemf PWL(0 0 1u 0 1.01u 5m 3.01u 5m 3.02u 0)
CEMF vemf 0 500p
XEMF vemf 0 vemf skipemf limiter
CEMFS skipemf 0 20f
* The store starts just under the skip level and droops only a few mV before the step.
.ic v(vemf)=1.60

* held shunt currents
* Each feed ramps in 2 us and holds, into the store and the 6 kOhm load of the VRECT bound,
* with the limiter placed as in the top level. The shunt carries the feed less about 0.3 mA.
.subckt held VH ifeed=1m
IH 0 VH PWL(0 0 2u {ifeed})
CH VH 0 500p
RH VH 0 6k
XL VH 0 VH SKIPH limiter
CS SKIPH 0 10f
.ends held
XH1 vh1 held ifeed=0.5m
XH2 vh2 held ifeed=1m
XH3 vh3 held ifeed=2m
XH4 vh4 held ifeed=3m
XH5 vh5 held ifeed=5m

.control
set num_threads=1
save v(vrect) v(skip) v(half) i(VSUP) v(vstep) v(skipstep) v(halfstep) v(vemf) v(vlow) v(skiplow) v(vcal) v(skipcal) v(halfcal)
save v(vh1) v(vh2) v(vh3) v(vh4) v(vh5)
save @m.xlim.xsh.msky130_fd_pr__nfet_01v8[id] @m.xlim.xsh.msky130_fd_pr__nfet_01v8[ibd] @m.xlim.xsh.msky130_fd_pr__nfet_01v8[igidl]
tran 1n 40u

let skip_on_v = 9
let skip_off_v = 9
let shunt_10ua_v = 0
let iq_ua = 99
let skip_delay_ns = 9999
let skip_release_ns = 9999
let step_vmax = 9
let skip_low_v = 9
let shunt_leak_ua = 99
let skip_cal_v = 9
let ring_mv = 99
let ring1 = 1
let ring2 = 1
let ring3 = 1
let ring4 = 1
let ring5 = 1

* The shunt is read as the whole block's current, about 1 uA of it quiescent
let iblock = -i(VSUP)
meas tran von find v(vrect) when v(skip)=v(half) rise=1
meas tran voff find v(vrect) when v(skip)=v(half) fall=1
meas tran iblk find iblock when v(vrect)=1.45 rise=1

* shunt drain terminal: channel, drain junction and GIDL
let ishunt = @m.xlim.xsh.msky130_fd_pr__nfet_01v8[id] - @m.xlim.xsh.msky130_fd_pr__nfet_01v8[ibd] + @m.xlim.xsh.msky130_fd_pr__nfet_01v8[igidl]
meas tran ileak find ishunt when v(vrect)=1.45 rise=1
meas tran vskipcal find v(vcal) when v(skipcal)=v(halfcal) rise=1
meas tran tset when v(skipstep)=v(halfstep) rise=1
meas tran tclr when v(skipstep)=v(halfstep) fall=1

* ring of each held case over the last 4 us
meas tran ring1 pp v(vh1) from=36u to=40u
meas tran ring2 pp v(vh2) from=36u to=40u
meas tran ring3 pp v(vh3) from=36u to=40u
meas tran ring4 pp v(vh4) from=36u to=40u
meas tran ring5 pp v(vh5) from=36u to=40u
if length(von) eq 1
  let skip_on_v = von
end
if length(voff) eq 1
  let skip_off_v = voff
end
* The inverters behind the skip comparator draw a short crowbar current as
* SKIP switches, so the shunt onset is taken on the rising ramp above it.
let onset = vecmin(v(vrect) + 10*((iblock lt 10e-6) + (time gt 20e-6) + (v(vrect) lt skip_on_v + 0.005)))
if onset lt 9
  let shunt_10ua_v = onset
end
if length(iblk) eq 1
  let iq_ua = iblk*1e6
end
if length(vskipcal) eq 1
  let skip_cal_v = vskipcal
end
if length(tset) eq 1
  let skip_delay_ns = (tset - 5e-6)*1e9
end
if length(tclr) eq 1
  let skip_release_ns = (tclr - 10e-6)*1e9
end
if length(ileak) eq 1
  let shunt_leak_ua = ileak*1e6
end
let step_vmax = vecmax(v(vemf))
compose rings values ring1 ring2 ring3 ring4 ring5
let ring_mv = vecmax(rings)*1e3
let ring_0p5ma_mv = ring1*1e3
let ring_1ma_mv = ring2*1e3
let ring_2ma_mv = ring3*1e3
let ring_3ma_mv = ring4*1e3
let ring_5ma_mv = ring5*1e3
* SKIP must stay low from the POR's lowest release level (0.8 V) to 1.2 V. Below that the
* comparators hold the start-up gate mode and ignore it.
let skip_low_v = vecmax(v(skiplow)*(v(vlow) gt 0.8)*(v(vlow) lt 1.2))
let skip_hyst_mv = (skip_on_v - skip_off_v)*1e3
let shunt_gap_mv = (shunt_10ua_v - skip_on_v)*1e3

* Take the rising half only. The shunt lags on the way down and would be counted at 1.8 V
* with the current it drew higher up.
let rising = time lt 20e-6
let lim_ma_1v8 = vecmax(iblock*(v(vrect) le 1.8)*rising)*1e3
let vrect_max = vecmax(v(vrect))

print skip_on_v skip_off_v skip_hyst_mv shunt_10ua_v shunt_gap_mv iq_ua lim_ma_1v8 vrect_max skip_delay_ns skip_release_ns step_vmax shunt_leak_ua skip_low_v skip_cal_v
print ring_mv ring_0p5ma_mv ring_1ma_mv ring_2ma_mv ring_3ma_mv ring_5ma_mv
.endc
.end
