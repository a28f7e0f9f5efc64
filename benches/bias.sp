bias reference start-up from a VDDA ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.sp
.param vrect=1.2
.param vlow=0.8

* ramp ends, read back in the control block
VEND vend 0 {vrect}
VENDL vendl 0 {vlow}

* full ramp to vrect in 1 us, as fast as the coil ramp
VSUP sup 0 pwl(0 0 1u {vrect})
RSUP sup vdda 10
XREF vdda 0 ib1 ib2 ib3 ib4 bias
VIB1 ib1 load1 0
XLD1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* low ramp to the reset release level
VSUPL supl 0 pwl(0 0 1u {vlow})
RSUPL supl vddl 10
XREFL vddl 0 il1 il2 il3 il4 bias
VIL1 il1 loadl1 0
XLL1 loadl1 loadl1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLL2 il2 il2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLL3 il3 il3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLL4 il4 il4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
tran 5n 40u 0 20n

* Crossings are read from the vectors rather than with meas, so a reference that never
* starts still prints its failing value of 99 us.
let last = length(time) - 1
let ib_end = i(VIB1)[last]
let il_end = i(VIL1)[last]
let iq_end = -i(VSUP)[last]
let ib_ua = ib_end*1e6
let ib_low_ua = il_end*1e6
let iq_bias_ua = iq_end*1e6

* VDDA first at 0.8 V, where the blocks on it must start; the low ramp
* ends there, so it is timed from 90% of its end
let t_sup = vecmin(time + 1*(v(vdda) lt 0.8))
let t_supl = vecmin(time + 1*(v(vddl) lt 0.9*v(vendl)[last]))

* last moment the output was below 90% of its final value
let t_ib = vecmax(time*(i(VIB1) lt 0.9*ib_end))
let t_il = vecmax(time*(i(VIL1) lt 0.9*il_end))

let start_us = 99
let start_low_us = 99
* a reference that never started sits at leakage, whose own 90% point means nothing
if ib_ua gt 0.3
  let start_us = (t_ib - t_sup)*1e6
end
if ib_low_ua gt 0.3
  let start_low_us = (t_il - t_supl)*1e6
end
if start_us lt 0
  let start_us = 0
end
if start_low_us lt 0
  let start_low_us = 0
end
if start_us gt 99
  let start_us = 99
end
if start_low_us gt 99
  let start_low_us = 99
end

print start_us start_low_us ib_ua ib_low_ua iq_bias_ua
.endc
.end
