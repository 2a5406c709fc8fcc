* cosim_check.sp  tune_fll under d_cosim with fixed clocks
*==============================================================================
* Run from the folder of tune_fll_cosim.vvp (built by run_tb.sh). mclk is
* held at 112.4 MHz, so the count reads 230 whatever the code.

.model fll_logic d_cosim simulation="ivlng" sim_args=["tune_fll_cosim.vvp"]
* The bridge has no unknown band because Icarus takes 0-x and x-1 as two
* rising edges, which doubles both clocks.
.model to_logic  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_volts  dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)

* inputs
vrefclk refclk 0 pulse(0 1.2 0 0.1n 0.1n 3.9n 8n)
vmclk   mclk   0 pulse(0 1.2 1.3n 0.1n 0.1n 4.35n 8.9n)
vrstn   rstn   0 pulse(0 1.2 100n 0.1n 0.1n 1 2)
vauto   auto   0 dc 1.2

abridge [refclk mclk rstn auto] [drefclk dmclk drstn dauto] to_logic

* logic
* Each vector is listed from its top bit down, as ivlng maps them.
afll [dauto drstn dmclk drefclk]
+    [dlocked dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] fll_logic

* outputs
aout [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dlocked]
+    [c0 c1 c2 c3 c4 c5 c6 c7 c8 locked] to_volts

.control
set num_threads=1
tran 1n 8u
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8)) / 1.2
let lock = v(locked) / 1.2
meas tran code_end find code at=7.9u
meas tran lock_end find lock at=7.9u
echo "fll_cosim_code = $&code_end"
echo "fll_cosim_locked = $&lock_end"
.endc
.end
