psrr: rejection of a 50 mVpp supply tone at 1 MHz and at 10.7 MHz, referred to the passband gain
* One run a sample, in segments, the input tone last so that no supply window holds its ring-down
* (design review V2); each window opens once the segment before it has settled below the figure's
* resolution (the cascade's envelope decays as (1 + t/tau) exp(-t/tau), tau = 127 ns: 1% after 0.84 us):
*   0.6 to 3.6 us   50 mVpp at 1 MHz on the supply (three whole periods), no input; window s1 1.5 to 3.6 us
*                   (2.1 periods, Hann, so that each half, for the drift, holds a whole period; the wake
*                   from en at 0.2 us is within 1 dB by about 1.3 us)
*   3.6 to 5.05 us  50 mVpp at 10.7 MHz, phase a: zero-crossing rising at each rising clk edge; window
*                   s2a the last 24 samples (0.561 us) of the segment
*   5.05 to 6.5 us  the same tone 90 degrees later against clk, phase b (design review V3: a
*                   rising/falling asymmetry makes the reading depend on the phase); window s2b the last 24
*                   samples
*   6.5 to 7.95 us  200 mVpp at fc at the input, no supply tone; window g the last 24 samples: the gain
* The windows at fc are 24 samples long, two halves of 12, and read rectangular: fc = fs/4 and every
* product of the three rotating paths (fs/3, fc +- fs/3: multiples of fs/12) then fall on whole periods of
* each half and add nothing to the reading (a fixed tone at fs/3 from the paths' mismatch, which the Hann
* window of 0.5 us took in, doc/failures.md 37). Each such window opens 0.89 us after its segment starts.
* The 10.7 MHz tone is locked to clk/2 (fc = fclk/2); the supply tone's 25 mV steps at 5.05 us and 6.5 us
* settle with the filter's envelope like any segment change. benches/post_psrr.py prints psrr_1m_db,
* psrr_fc_a_db, psrr_fc_b_db, psrr_fc_db (the worse of the two phases) and each window's drift.
.include $ROOT/benches/macro_env.sp
.param fc = {1/(2*tclk)} fs1 = 1meg
.param t1a = 0.6u t2a = 3.6u t2b = 5.05u t3 = 6.5u tend = 7.95u
.csparam fc = {fc}
.csparam fs1 = {fs1}
.csparam t2a = {t2a}
.csparam t2b = {t2b}
.csparam t3 = {t3}
.csparam tend = {tend}
* the logic that drives clk and the cnt pins, on a quiet rail of its own (the tone is on vdd alone)
Vlogic vlogic 0 {vdd}
* the supply, through its 1 Ohm: 1 MHz from t1a to t2a (a whole number of periods from a zero), then
* 10.7 MHz at phase a (its rising zeros at the rising clk edges t_clk0 + k tclk) to t2b, then at phase b
* (90 degrees later) to t3, then quiet
Bsup vsup 0 V = {vdd} + (time >= t1a && time < t2a ? 0.025*sin({2*pi*fs1}*(time-t1a)) : 0)
+ + (time >= t2a && time < t2b ? 0.025*sin({2*pi*fc}*(time-t_clk0)) : 0)
+ + (time >= t2b && time < t3 ? 0.025*sin({2*pi*fc}*(time-t_clk0) - {pi/2}) : 0)
Ven ens 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd})
* the input tone from t3, starting at a zero
Bip sip 0 V = 0.9 + (time >= t3 ? 0.05*sin({2*pi*fc}*(time-t3)) : 0)
Bin sin 0 V = 0.9 - (time >= t3 ? 0.05*sin({2*pi*fc}*(time-t3)) : 0)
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
echo "vsup_pp 0.05" >> plan.txt
echo "f_c $&fc" >> plan.txt
echo "f_s1 $&fs1" >> plan.txt
echo "f_s2 $&fc" >> plan.txt
echo "win_s1_t0 1.5e-6" >> plan.txt
echo "win_s1_t1 $&t2a" >> plan.txt
let w = t2b - 24*ts
echo "win_s2a_t0 $&w" >> plan.txt
echo "win_s2a_t1 $&t2b" >> plan.txt
let w = t3 - 24*ts
echo "win_s2b_t0 $&w" >> plan.txt
echo "win_s2b_t1 $&t3" >> plan.txt
let w = tend - 24*ts
echo "win_g_t0 $&w" >> plan.txt
echo "win_g_t1 $&tend" >> plan.txt
.endc
.end
