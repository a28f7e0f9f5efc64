iroboost rectifier from zero stored energy
* Defaults for a run by hand; signoff sets the corner's own.
.param vdd=1.0 rload=3k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/power_stage.sp
.include ../cells/comparator.sp
.include ../cells/bias.sp
.include ../cells/por.sp
.include ../cells/limiter.sp
.include ../cells/sense_latch.sp
.include ../cells/cal_io.sp
.include ../cells/core.sp
.include ../cells/iroboost.sp

.param freq=13.56meg period={1/freq} cycles=130
.csparam tstop={cycles*period}
.csparam emf_amplitude={vdd}
.csparam load_ohm={rload}

* coil: L = 1 uH, Q = 20, resonant at 13.56 MHz, EMF ramped over 1 us
* With vstep set, the EMF first ramps to vdd - vstep and rises by vstep at
* thold, so that the code found at the lower amplitude has to serve at vdd.
.param vstep=0 thold=0
* A brace holding an expression, such as {vdd - vstep}, loses the ramp in
* ngspice 45 (the EMF starts at full amplitude), so each brace holds one name.
BEMF emf rfn V = ({vdd}*min(time/1u, 1) + {vstep}*(max(0, min((time - {thold})/1u, 1)) - min(time/1u, 1)))*sin(2*pi*freq*time)
LCOIL emf coil1 1u
RCOIL coil1 coil2 4.26
CCOIL coil2 coil3 137.8p
VCOIL coil3 rfp 0
* DC paths for the floating coil
RCB1 coil1 0 1g
RCB2 coil2 0 1g

* clock at VDDA, locked to the EMF, through 1 kOhm with 1 ns edges
VCLKU clku 0 pulse(0 1 0 1n 1n {period/2-1n} {period})
BCLK clks 0 V = v(vdda)*v(clku)
RCLK clks clk 1k

XDUT rfp rfn vrect vdda 0 clk done iroboost
CDONE done 0 20f

* VRECT and VDDA pins meet at the load through ammeters
VPIN vrect out 0
VDDAM out vdda 0
VLOAD out load 0
RL load 0 {rload}
CL load 0 500p

.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iroboost_cal.vvp"]

.control
set num_threads=1
* KLU took a run from 327 to 260 s with VRECT within 1.4 mV and PCE within
* 0.05 points (two runs of this deck side by side, sparse and KLU)
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(rfp) v(rfn) v(xdut.x1) v(xdut.x2) v(done) v(xdut.rstn) i(vcoil) i(vpin) i(vddam) i(vload) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
echo "vdd = $&emf_amplitude" > rectifier.params
echo "rload = $&load_ohm" >> rectifier.params
* 0.25 ns: under signoff sim's mode the tt run ends at codes 10 and 10 with
* 66.5% PCE at 0.25, 0.2 and 0.1 ns, and at codes 7 and 7 with 74.7% at
* 0.5 ns; the run takes about as long at 0.25 as at 0.5 ns
tran 0.25n $&tstop 0 0.25n
wrdata rectifier.txt v(out) v(rfp) v(rfn) v(xdut.x1) v(xdut.x2) v(done) v(xdut.rstn) i(vcoil) i(vpin) i(vddam) i(vload) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
.endc
.end
