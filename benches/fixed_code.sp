iroboost core at a fixed trim code
* Defaults for a run by hand; signoff sets the corner's own.
.param vdd=1.0 rload=3k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/power_stage.sp
.include ../cells/comparator.sp
.include ../cells/sense_latch.sp
.include ../cells/core.sp

.param freq=13.56meg period={1/freq} cycles=100
* code of both comparators, and the end of the start-up gate mode
.param code=8 trun=3u
.csparam tstop={cycles*period}
.csparam tstart={(cycles-10)*period}

* coil: L = 1 uH, Q = 20, resonant at 13.56 MHz, EMF ramped over 1 us
BEMF emf rfn V = {vdd}*min(time/1u, 1)*sin(2*pi*freq*time)
LCOIL emf coil1 1u
RCOIL coil1 coil2 4.26
CCOIL coil2 coil3 137.8p
VCOIL coil3 rfp 0
RCB1 coil1 0 1g
RCB2 coil2 0 1g

XCORE rfp rfn vrect vdda 0 ib1 ib2 en x1 x2 g1 g2 sn1 sn2
+ t10 t11 t12 t13 t20 t21 t22 t23 skip core
VSKIP skip 0 0
* the drawn core's wiring outside the power stage, as in the IP
CW_RFP rfp 0 44f
CW_RFN rfn 0 44f
CW_X1 x1 0 40f
CW_X2 x2 0 40f
CW_G1 g1 0 97f
CW_G2 g2 0 96f

* sense latches as in the IP, strobed whenever the comparators run
XSL1 g1 sn1 vdda 0 en late1 toggle1 sense_latch
XSL2 g2 sn2 vdda 0 en late2 toggle2 sense_latch

* bias currents from VDDA, as the bias block's PMOS outputs give them
IB1 vdda ib1 1u
IB2 vdda ib2 1u

* enable and code bits at VDDA, each through 1 kOhm with 1 ns edges
VENU enu 0 pwl(0 0 {trun} 0 {trun+1n} 1)
BEN ens 0 V = v(vdda)*v(enu)
REN ens en 1k
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
BT10 t10s 0 V = v(vdda)*{bit0}
BT11 t11s 0 V = v(vdda)*{bit1}
BT12 t12s 0 V = v(vdda)*{bit2}
BT13 t13s 0 V = v(vdda)*{bit3}
RT10 t10s t10 1k
RT11 t11s t11 1k
RT12 t12s t12 1k
RT13 t13s t13 1k
RT20 t10s t20 1k
RT21 t11s t21 1k
RT22 t12s t22 1k
RT23 t13s t23 1k

* VRECT and VDDA pins meet at the load through ammeters
VPIN vrect out 0
VDDAM out vdda 0
VLOAD out load 0
RL load 0 {rload}
CL load 0 500p

BFWD fwd 0 V = max(i(vpin), 0)
BREV rev 0 V = max(-i(vpin), 0)
BPIN pin 0 V = v(rfp, rfn)*i(vcoil)
BPOUT pout 0 V = v(out)*i(vload)
BOVER over 0 V = max(v(x1), v(x2)) - v(out)
BRFMIN rfmin 0 V = min(v(rfp), v(rfn))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fwd) v(rev) v(pin) v(pout) v(over) v(rfmin) i(vddam)
save v(x1) v(x2) v(g1) v(g2) v(late1) v(late2)
save @m.xcore.xps.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xps.xmp3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xcore.xps.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xcore.xps.xmp4.msky130_fd_pr__pfet_01v8[ibs]
tran 0.1n $&tstop 0 0.2n
let vrect = 0
let pce_pct = 0
let qrev_pct = 100
let x_overshoot_v = 9
let vrf_min = -9
let iq_ua = 999
meas tran vr avg v(out) from=$&tstart to=$&tstop
meas tran pi avg v(pin) from=$&tstart to=$&tstop
meas tran po avg v(pout) from=$&tstart to=$&tstop
meas tran qf integ v(fwd) from=$&tstart to=$&tstop
meas tran qr integ v(rev) from=$&tstart to=$&tstop
meas tran ov max v(over) from=$&tstart to=$&tstop
meas tran rm min v(rfmin) from=$&tstart to=$&tstop
meas tran iq avg i(vddam) from=$&tstart to=$&tstop
let vrect = vr
let pce_pct = 100*po/pi
let qrev_pct = 100*qr/qf
let x_overshoot_v = ov
let vrf_min = rm
let iq_ua = iq*1e6
print vrect pce_pct qrev_pct x_overshoot_v vrf_min iq_ua

* Pump currents from X to VRECT, channel and body diode, for the sweep's
* turn-off timing. BSIM4 gives id as a magnitude once drain and source swap,
* so the channel current takes its sign from X minus VRECT.
let pump1 = (2*(v(x1) gt v(out)) - 1)*abs(@m.xcore.xps.xmp3.msky130_fd_pr__pfet_01v8[id]) + @m.xcore.xps.xmp3.msky130_fd_pr__pfet_01v8[ibs]
let pump2 = (2*(v(x2) gt v(out)) - 1)*abs(@m.xcore.xps.xmp4.msky130_fd_pr__pfet_01v8[id]) + @m.xcore.xps.xmp4.msky130_fd_pr__pfet_01v8[ibs]
wrdata fixed_code.txt v(out) v(x1) v(x2) v(g1) v(g2) v(late1) v(late2) pump1 pump2
.endc
.end
