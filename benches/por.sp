power-on reset on a slow VDDA ramp up and down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/por.sp
.param vrect=1.2

* up in 20 us, hold, down in 20 us
VSUP sup 0 pwl(0 0 20u {vrect} 30u {vrect} 50u 0)
RSUP sup vdda 10
XPOR vdda 0 rstn por
CLOAD rstn 0 50f

.control
set num_threads=1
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

print por_rise_v por_fall_v por_glitch_v por_iq_ua
.endc
.end
