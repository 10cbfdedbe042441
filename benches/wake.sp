wake: enable to gain within 1 dB of final, sequencer included, from every en rise of a burst
* A 200 mVpp tone at fc throughout. en rises three times: cold (vcm, vrefin and every bias discharged),
* after 30 ns low (under a clk period, ending just before a clk edge) and after 1 us low; each rise has
* 2.5 us to settle. benches/post_wake.py times each rise to the last two-period window of samples outside
* 1 dB of its final gain, fails a final gain outside +-1 dB, and prints the longest as wake_us.
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg
.param ton1 = 0.2u
* the 30 ns drop ends (en back at mid-swing) 0.5 ns before clk edge 116 (a rising edge), so that an edge
* comes just as en returns to the clock gate and the synchronisers
.param ton2 = {t_clk0 + 116*ts - 0.5n - tr/2}
.param toff1 = {ton2 - 30n}
.param toff2 = {ton2 + 2.5u}
.param ton3 = {toff2 + 1u}
.param tend = {ton3 + 2.5u}
.csparam fc = {fc}
.csparam ton1 = {ton1}
.csparam toff1 = {toff1}
.csparam ton2 = {ton2}
.csparam toff2 = {toff2}
.csparam ton3 = {ton3}
.csparam tend = {tend}
.csparam tr = {tr}
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
Ven ens 0 pwl(0 0 {ton1} 0 {ton1+tr} {vdd} {toff1} {vdd} {toff1+tr} 0 {ton2} 0 {ton2+tr} {vdd}
+ {toff2} {vdd} {toff2+tr} 0 {ton3} 0 {ton3+tr} {vdd})
Vip sip 0 sin(0.9 0.05 {fc})
Vin sin 0 sin(0.9 -0.05 {fc})
* A 2 ns step limit: the clock's edges set the time points, and the wake rows read a 1 dB band and a
* 0.1 dB spread; at ss_cold 2 ns and 0.5 ns gave the same wake times (1.342, 1.355, 1.360 us) and finals
* 0.04 dB apart, in 17% less time (doc/failures.md, 39)
.tran 2n {tend}
.save v(outp) v(outn)
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(outp) v(outn)
echo "ts $&ts" > plan.txt
echo "t_clk0 $&t_clk0" >> plan.txt
echo "lead 0.3e-9" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "vin_pp 0.2" >> plan.txt
echo "f_c $&fc" >> plan.txt
echo "gain_expect_db 0" >> plan.txt
echo "tol_db 1" >> plan.txt
echo "n_rise 3" >> plan.txt
* each rise at its mid-swing crossing
let r = ton1 + tr/2
echo "rise_1 $&r" >> plan.txt
let r = ton2 + tr/2
echo "rise_2 $&r" >> plan.txt
let r = ton3 + tr/2
echo "rise_3 $&r" >> plan.txt
echo "end_1 $&toff1" >> plan.txt
echo "end_2 $&toff2" >> plan.txt
echo "end_3 $&tend" >> plan.txt
.endc
.end
