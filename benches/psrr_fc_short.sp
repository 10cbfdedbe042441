psrr_fc_short: rejection of a 50 mVpp supply tone at 10.7 MHz alone, at its two phases, for mismatch draws
* The short deck of the psrr_fc row's draws outside CI (`make psrr-draw`, benches/psrr_draw.toml; results
* in doc/psrr.md): the 10.7 MHz supply tone and nothing else, no input tone and no 1 MHz segment, at a
* tighter solver tolerance than the CI deck benches/psrr.sp (which reads the solver's error at the default,
* doc/failures.md 65). One run a sample, two segments:
*   t_clk0 to t2b  50 mVpp at fc on the supply from en's rise, phase a: rising zeros at the rising clk edges
*   t2b to tend    the same tone 90 degrees later against clk, phase b (design review V3, W3); the step sits
*                  where the two phases are equal, so the supply does not step
* Windows of 24 samples (0.56 us), as the CI deck's, each half 12 samples: whole periods of fc = fs/4 and
* of the three rotating paths' products (fs/12, fs/3, 5 fs/12), fitted beside the tone with a straight
* line (design review W4) by benches/post_psrr_fc_short.py:
*   s2a  the last 24 samples before t2b: from 1.62 us after en (ready rises about 0.6 us after en)
*   s2b  the last 24 samples before tend: from 1.05 us after the phase step, where the step's ring-down
*        (the cascade's envelope (1 + t/tau) exp(-t/tau), tau = 127 ns, of at most sqrt(2) times the
*        output's tone) is 0.34% of the tone: 0.03 dB
* Each window prints its drift (its second half against its first), so that a reading still moving shows.
* Passband gain: the deck has no input tone; the rejection is referred to gain_ref_db, the macro's gain at
* fc at tt without mismatch (`signoff sim signoff/tyrian.toml response --corner tt`, gain_db), whose
* spread over mismatch samples is about +-0.1 dB (doc/psrr.md, 'The short deck').
* reltol 3e-4: at the default (1e-3) the outputs' 0.1 to 0.3 mV tone at fc sits under the solver's error
* allowance on a node, and psrr_fc read 0.2 to 4.0 dB low; at 3e-4 one sample read within 0.01 dB of
* 1e-4 (doc/failures.md 65, doc/psrr.md 'The solver's tolerance'). At 1e-4 with 48-sample windows (4.95 us)
* a run took 1750 to 2080 s beside eight others, over signoff's 30 minutes (doc/psrr.md, 'The short deck').
.include $ROOT/benches/macro_env.sp
.option reltol=3e-4
.param fc = {1/(2*tclk)}
* the gain at fc at tt without mismatch, on the circuit of this commit: -0.1228 dB (`signoff sim
* signoff/tyrian.toml response --corner tt`, gain_db, 2026-12-26 09:02 UTC; doc/psrr.md, 'The short deck')
.param gain_ref_db = -0.1228
* the phase step where phase a and phase b are equal (sin x = -cos x, x = 3 pi/4 + k pi); 24 samples of
* phase a end there, the first of them 1.62 us after en
.param t2b = {t_clk0 + 46.75*tclk}
.param tend = {t2b + 1.05u + 24*ts}
.csparam fc = {fc}
.csparam t2b = {t2b}
.csparam tend = {tend}
.csparam gain_ref_db = {gain_ref_db}
* the logic that drives clk and the cnt pins, on a quiet rail of its own (the tone is on vdd alone)
Vlogic vlogic 0 {vdd}
* the supply, through its 1 Ohm: 10.7 MHz at phase a from t_clk0 (a zero) to t2b, then at phase b to the end
Bsup vsup 0 V = {vdd} + (time >= t_clk0 && time < t2b ? 0.025*sin({2*pi*fc}*(time-t_clk0)) : 0)
+ + (time >= t2b ? 0.025*sin({2*pi*fc}*(time-t_clk0) - {pi/2}) : 0)
* en rises at the start: the .op is the macro in power-down
Ven ens 0 pwl(0 0 {tr} {vdd})
* no input tone: each input side at 0.9 V through its 1 kOhm
Vip sip 0 0.9
Vin sin 0 0.9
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
echo "vsup_pp 0.05" >> plan.txt
echo "f_s2 $&fc" >> plan.txt
echo "gain_ref_db $&gain_ref_db" >> plan.txt
let w = t2b - 24*ts
echo "win_s2a_t0 $&w" >> plan.txt
echo "win_s2a_t1 $&t2b" >> plan.txt
let w = tend - 24*ts
echo "win_s2b_t0 $&w" >> plan.txt
echo "win_s2b_t1 $&tend" >> plan.txt
.endc
.end
