power-on reset on a slow VDDA ramp up and down, and held just above release with ripple
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/por.sp
.param vrect=1.2

* up in 20 us, hold, down in 20 us
VSUP sup 0 pwl(0 0 20u {vrect} 30u {vrect} 50u 0)
RSUP sup vdda 10
XPOR vdda 0 rstn por
CLOAD rstn 0 50f

* Second supply: up to 0.1 V below vhold in 10 us, then creeping at 10 mV/us,
* held at vhold from 20 us, with 24 mV peak-to-peak of 27.12 MHz ripple all the
* way and one 50 mV dip of 37 ns at 25 us. vhold is set to 30 mV above the
* release of the first case before the second run.
.param vhold=1.0 tdip=25u
BSUP2 sup2 0 V = min(min(time*({vhold}-0.1)/10u, {vhold}-0.1 + (time-10u)*0.1/10u), {vhold})
+ + 12m*sin(2*pi*27.12meg*time)
+ - 50m*min(max((time-{tdip})/2n, 0), 1)*min(max(({tdip}+39n-time)/2n, 0), 1)
RSUP2 sup2 vdda2 10
XPOR2 vdda2 0 rstn2 por
CLOAD2 rstn2 0 50f

.control
set num_threads=1
save v(vdda) v(rstn) i(VSUP)
tran 10n 50u 0 20n

let por_rise_v = 9
let por_fall_v = 9
let por_glitch_v = 9
let por_iq_ua = 99

* released once RSTN is above half of VDDA, ignoring the first 0.3 V
let rising = time lt 30e-6
let falling = time gt 30e-6
let high = (v(rstn) gt 0.5*v(vdda))*(v(vdda) gt 0.3)
let t_rise = vecmin(time + 1*(1 - high*rising))
let t_fall = vecmin(time + 1*(1 - (1 - high)*falling*(v(vdda) gt 0.3)))

if t_rise lt 30e-6
  let por_rise_v = vecmax(v(vdda)*(time le t_rise)*rising)
  let por_glitch_v = vecmax(v(rstn)*(time lt t_rise)*(v(vdda) lt por_rise_v - 0.05))
  if t_fall lt 50e-6
    let por_fall_v = vecmin(v(vdda) + 10*(time gt t_fall) + 10*rising)
  end
end

* supply current over the last 5 us of the hold
let hold = (time gt 25e-6)*(time lt 30e-6)
let por_iq_ua = -mean(i(VSUP)*hold)/mean(hold)*1e6
let por_hyst_v = por_rise_v - por_fall_v
print por_rise_v por_fall_v por_hyst_v por_glitch_v por_iq_ua

* Second run. The ripple needs steps of 1 ns, so it runs alone.
let falls = 99
if por_rise_v lt 2
  let hold_v = por_rise_v + 0.03
  alterparam vhold = $&hold_v
  reset
  save v(vdda2) v(rstn2)
  tran 1n 30u 0 1n
  let high2 = (v(rstn2) gt 0.5*v(vdda2))*(v(vdda2) gt 0.3)
  let t_rise2 = vecmin(time + 1*(1 - high2))
  if t_rise2 lt 30e-6
    * a fall is a high sample followed by a low one after the first release
    let n = length(high2)
    let before = high2[0,n-2]
    let after = high2[1,n-1]
    let late = time[1,n-1] gt t_rise2
    let falls = mean(before*(1 - after)*late)*(n - 1)
  end
end
let por_falls = falls
print por_falls
.endc
.end
