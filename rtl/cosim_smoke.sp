Calibration logic d_cosim smoke test

* Run from the project root after make -C rtl vvp. LATE is rebuilt from the
* trim outputs against ideal codes 10 and 5, so a wrong bit order or weight
* ends on another code.

* Stimulus
vclk    clk_a    0 pulse(0 1.2 36.873n 1n 1n 35.873n 73.746n)
vrstn   rstn_a   0 pwl(0 0 300.5n 0 301.5n 1.2)
vtoggle toggle_a 0 pulse(0 1.2 55.3n 1n 1n 72.746n 147.492n)

* Comparator model
bcode1 code1 0 v = (8*v(trim1_3_a) + 4*v(trim1_2_a) + 2*v(trim1_1_a) + v(trim1_0_a)) / 1.2
bcode2 code2 0 v = (8*v(trim2_3_a) + 4*v(trim2_2_a) + 2*v(trim2_1_a) + v(trim2_0_a)) / 1.2
blate1 late1_a 0 v = v(code1) > 10.5 ? 1.2 : 0
blate2 late2_a 0 v = v(code2) > 5.5 ? 1.2 : 0

* Logic
ain [clk_a rstn_a late1_a toggle_a late2_a toggle_a]
+   [clk rstn late1 toggle1 late2 toggle2] to_digital
acal [clk rstn late1 toggle1 late2 toggle2]
+    [trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 done strobe_en]
+    calibration
aout [trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 done strobe_en]
+    [trim1_0_a trim1_1_a trim1_2_a trim1_3_a trim2_0_a trim2_1_a trim2_2_a trim2_3_a
+     done_a strobe_en_a] to_analog

.model to_digital adc_bridge in_low=0.5 in_high=0.7
.model to_analog dac_bridge out_low=0 out_high=1.2
.model calibration d_cosim simulation="ivlng" sim_args=["build/rtl/iroboost_cal.vvp"]

.control
set num_threads=1

let trim1_code = -1
let trim2_code = -1
let trim1_bits = -1
let trim2_bits = -1
let done_us = -1
let done_cycles = -1
let strobe_en_final = -1
let rstn_t = -1
let done_t = -1

tran 1n 6u

meas tran rstn_t when v(rstn_a)=0.6 rise=1
meas tran done_t when v(done_a)=0.6 rise=1

* A model that fails to load leaves every output at 0, which is also the
* reset code, so the codes count only once done has risen.
if done_t > 0
  let done_us = done_t * 1e6
  let done_cycles = (done_t - rstn_t) / 73.746e-9
  meas tran trim1_code find v(code1) at=5.9u
  meas tran trim2_code find v(code2) at=5.9u
  meas tran strobe_en_final find v(strobe_en_a) at=5.9u

  * Bits as decimal digits, trimK_3 first
  let last = length(time) - 1
  let trim1_bits = (1000*v(trim1_3_a)[last] + 100*v(trim1_2_a)[last] + 10*v(trim1_1_a)[last] + v(trim1_0_a)[last]) / 1.2
  let trim2_bits = (1000*v(trim2_3_a)[last] + 100*v(trim2_2_a)[last] + 10*v(trim2_1_a)[last] + v(trim2_0_a)[last]) / 1.2
end

print trim1_code trim2_code trim1_bits trim2_bits
print done_us done_cycles strobe_en_final
.endc
.end
