wake: enable to gain within 1 dB of final, sequencer included, from every en rise of a burst
* A 200 mVpp tone at fc throughout. en rises three times: cold (vcm, vrefin and every bias discharged),
* after 30 ns low (under a clk period, ending just before a clk edge) and after 1 us low; each rise has
* tspan to settle. benches/post_wake.py times each rise to the last two-period window of samples outside
* 1 dB of its final gain, fails a final gain outside +-1 dB, and prints the longest as wake_us.
* tspan = tread + 24 samples. tread is the longest wake the bench can read: 1.2 us + cnt clk periods
* (1.574 us at cnt = 8, the design's (2 + cnt) x 46.7 ns of reset growing with the count, so that the
* recorded cnt sweep still reads), 20% over the slowest corner's 1.31 us (ss_cold, run H). The final
* (meas/wake.py: 16 windows of 8 samples, all starting after the last window outside the band) needs
* 22 samples after that last window, one more for the sample grid and one of slack: 24 (0.561 us).
* A wake longer than tread leaves no room for the final and reads 99, a failure of the wake row: at
* cnt = 8 the bench judges wake <= 1.574 us, inside the row's 2 us (the 2.5 us spans of the earlier deck
* read up to about 1.96 us).
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg
.param ton1 = 0.2u
.param tread = {1.2u + cnt*tclk}
.param tspan = {tread + 24*ts}
* the 30 ns drop ends (en back at mid-swing) 0.5 ns before the first rising clk edge (an even count of
* ts from t_clk0) that leaves the cold rise its tspan, so that an edge comes just as en returns to the
* clock gate and the synchronisers
.param nedge = {2*ceil((ton1 + tspan + 30n + 0.5n + tr/2 - t_clk0)/(2*ts))}
.param ton2 = {t_clk0 + nedge*ts - 0.5n - tr/2}
.param toff1 = {ton2 - 30n}
.param toff2 = {ton2 + tspan}
.param ton3 = {toff2 + 1u}
.param tend = {ton3 + tspan}
.csparam fc = {fc}
.csparam ton1 = {ton1}
.csparam toff1 = {toff1}
.csparam ton2 = {ton2}
.csparam toff2 = {toff2}
.csparam ton3 = {ton3}
.csparam tend = {tend}
.csparam tr = {tr}
.csparam nedge = {nedge}
.csparam tread = {tread}
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
Ven ens 0 pwl(0 0 {ton1} 0 {ton1+tr} {vdd} {toff1} {vdd} {toff1+tr} 0 {ton2} 0 {ton2+tr} {vdd}
+ {toff2} {vdd} {toff2+tr} 0 {ton3} 0 {ton3+tr} {vdd})
Vip sip 0 sin(0.9 0.05 {fc})
Vin sin 0 sin(0.9 -0.05 {fc})
* A 0.5 ns step limit, as in every other whole-macro bench. bias_ok releases the sequencer's reset and
* opens clkgen's clock gate within about 2 ns of each other; at a 2 ns limit the solver took both in two
* steps and left some of seq's flops in the wrong state (s2 and a count bit high with D low), so that
* ready rose one edge after the release on some mismatch samples (doc/failures.md, 64)
.tran 0.5n {tend}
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
echo "nedge $&nedge" >> plan.txt
echo "tread $&tread" >> plan.txt
.endc
.end
