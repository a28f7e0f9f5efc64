shunt limiter on a slow VRECT sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/limiter.sp

VSUP sup 0 0
RSUP sup vrect 10
XLIM vrect 0 limiter

.control
set num_threads=1
dc VSUP 0 2.1 2m

let lim_leak_ua = 99
let lim_on_v = 9
let lim_ma_1v8 = 0

* the sweep is monotonic, so the last point at or below a level is its value there
let ilim = -i(VSUP)
let lim_leak_ua = vecmax(ilim*(v(vrect) le 1.45))*1e6
let lim_ma_1v8 = vecmax(ilim*(v(vrect) le 1.8))*1e3
let lim_on_v = vecmin(v(vrect) + 10*(ilim lt 100e-6))
if lim_on_v gt 9
  let lim_on_v = 9
end

print lim_leak_ua lim_on_v lim_ma_1v8
.endc
.end
