psrr: rejection of a 50 mVpp supply tone at 1 MHz and at 10.7 MHz, referred to the passband gain
* One run a sample, in three segments, the supply tone at 10.7 MHz first, while the macro wakes (en rises
* at the start), and the input tone last, so that no window at 10.7 MHz holds its ring-down (design
* review V2):
*   t2a (0.42 us)  50 mVpp at 10.7 MHz on the supply, phase a: zero-crossing rising at each rising clk edge
*   t2b (2.47 us)  the same tone 90 degrees later against clk, phase b (design review V3, W3)
*   t3 (3.90 us)   the 10.7 MHz tone off; 200 mVpp at fc at the input and 50 mVpp at 1 MHz on the supply,
*                  together to the end (6.80 us)
* Windows: s2a the last 24 samples (0.561 us) before t2b, 1.9 us after en and 1.5 us after the supply
* tone starts: on sample 5 of CI's draw the phase-a reading still moved by 1.0 dB between halves at 1.67
* us after en and by 0.26 dB at 1.9 (doc/failures.md, 60); s2b the last 24 samples before t3, 0.88 us
* after the phase step (the cascade's envelope (1 + t/tau) exp(-t/tau), tau = 127 ns, under 1%); g (the
* gain) 24 samples from t3 + 0.88 us; s1 (1 MHz) t3 + 0.9 us to the end, 2.0 periods (86 samples), Hann,
* so that each half, for the drift, holds a whole period (43 samples, 1.005 us), with the input tone and
* the paths' products fitted beside it.
* The 1 MHz tone runs beside the input tone (design review W2): the gain read the same within 0.005 dB
* with and without it. It does not run beside the 10.7 MHz supply tone: the supply's coupling at fc
* follows the operating point that the 1 MHz tone moves, and the readings at fc moved by up to 7.6 dB
* (doc/failures.md, 51). Nor does a window at fc follow the 1 MHz tone: vcm recovers from it over about a
* microsecond, and the reading at fc with it (doc/failures.md, 49).
* The windows at fc are 24 samples long, two halves of 12, and read rectangular: fc = fs/4 and every
* product of the three rotating paths (fs/3, fc +- fs/3: multiples of fs/12) then fall on whole periods of
* each half (doc/failures.md 37); benches/post_psrr.py fits them beside the tone with a straight line
* (design review W4). The 10.7 MHz tone is locked to clk/2 (fc = fclk/2). benches/post_psrr.py prints
* psrr_1m_db, psrr_fc_a_db and psrr_fc_b_db (each phase as read), psrr_fc_db (the worst phase of the
* supply, from the two: design review W3), each window's drift and drift_fc_db.
.include $ROOT/benches/macro_env.sp
.param fc = {1/(2*tclk)} fs1 = 1meg
* segment times on the supply tones' own zeros (or, at the phase step, where the two phases meet:
* sin x = -cos x), so that no segment change steps the supply; t2a at a zero of phase a, t2b where phase a
* and phase b are equal (x = 3 pi/4 + k pi), t3 at a zero of phase b (and the start of the two tones that
* follow, each from its own zero)
.param t2a = {t_clk0 + 9*tclk} t2b = {t_clk0 + 52.75*tclk} t3 = {t_clk0 + 83.5*tclk}
.param tg = {t3 + 0.88u} tw0 = {t3 + 0.9u} tend = {t3 + 2.9u}
.csparam fc = {fc}
.csparam fs1 = {fs1}
.csparam t2b = {t2b}
.csparam t3 = {t3}
.csparam tg = {tg}
.csparam tw0 = {tw0}
.csparam tend = {tend}
* the logic that drives clk and the cnt pins, on a quiet rail of its own (the tone is on vdd alone)
Vlogic vlogic 0 {vdd}
* the supply, through its 1 Ohm: 10.7 MHz at phase a (its rising zeros at the rising clk edges
* t_clk0 + k tclk) from t2a to t2b, then at phase b (90 degrees later) to t3; 1 MHz from t3 (from a zero)
* to the end
Bsup vsup 0 V = {vdd} + (time >= t2a && time < t2b ? 0.025*sin({2*pi*fc}*(time-t_clk0)) : 0)
+ + (time >= t2b && time < t3 ? 0.025*sin({2*pi*fc}*(time-t_clk0) - {pi/2}) : 0)
+ + (time >= t3 ? 0.025*sin({2*pi*fs1}*(time-t3)) : 0)
* en rises at the start: the .op is the macro in power-down
Ven ens 0 pwl(0 0 {tr} {vdd})
* the input tone from t3, starting at a zero
Bip sip 0 V = 0.9 + (time >= t3 ? 0.05*sin({2*pi*fc}*(time-t3)) : 0)
Bin sin 0 V = 0.9 - (time >= t3 ? 0.05*sin({2*pi*fc}*(time-t3)) : 0)
* the record runs 30 ns past the last window (doc/failures.md, 14)
.tran 0.5n {tend+30n}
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
echo "win_s1_t0 $&tw0" >> plan.txt
echo "win_s1_t1 $&tend" >> plan.txt
let w = t2b - 24*ts
echo "win_s2a_t0 $&w" >> plan.txt
echo "win_s2a_t1 $&t2b" >> plan.txt
let w = t3 - 24*ts
echo "win_s2b_t0 $&w" >> plan.txt
echo "win_s2b_t1 $&t3" >> plan.txt
echo "win_g_t0 $&tg" >> plan.txt
let w = tg + 24*ts
echo "win_g_t1 $&w" >> plan.txt
.endc
.end
