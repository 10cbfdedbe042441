response: the whole macro's gain at fc-5, fc-1, fc, fc+1, fc+5 MHz, its centre and its power
* Three segments, each input tone 200 mVpp differential, with continuous phase across the steps:
*   0 to b1    fc alone (its first 2 us hold the wake-up from en at 0.2 us); window c, the last 0.6 us
*   b1 to b2   fc-1 and fc+5 together: window a, 1.5 us from b1 + 1.0 us
*   b2 to tend fc+1 and fc-5 together: window b, 0.8 us from b2 + 1.0 us
* Two tones share a segment where superposition holds: each reads only its own gain, which the
* equation's filter gives alike for one tone or two, and the outputs (at most 0.2 V differential) stay
* far inside the OTA's swing. The pairs are chosen so that no tone's image (fs/2 - f, where the two clk
* edges' skew mirrors it: fc+-1 onto each other, fc+-5 onto each other) and no product of the three
* rotating paths (f +- fs/3) or of the pair (2nd and 3rd order) lands on the other tone of its pair
* (doc/failures.md, 39). Each window opens once the step before it has rung down below the figure's
* resolution (0.05 dB, 0.6%). The ring-down sits at the cascade's poles, about fc, with an envelope
* (1 + t/tau) exp(-t/tau), tau = 127 ns, of at most the output before the step (fc's, 1.0): after 1.0 us
* it is 3.4e-3 of it, 0.55% of fc+-1's output (0.62), which a fit at fc+-1 reads in full; at fc+-5 the
* Hann window's halves (2 bins or more from fc) take a tenth of it or less, 0.5% of that tone's output
* (0.07). Each window is fitted with its pair's other tone and the paths' fixed tone at fs/3 beside its
* tone (benches/post_response.py), which needs each half of a window a bin from both: 1.5 us at a (fc+5
* is 1.4 MHz from fs/3), 0.8 us at b (fc+1 is 2.6 MHz from it). Power from the mean
* supply current over the steady part.
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg
.param f1 = {fc} f2 = {fc-1meg} f3 = {fc+1meg} f4 = {fc-5meg} f5 = {fc+5meg}
.param b1 = 2.6u b2 = 5.1u tend = 6.9u tset = 1u
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam f3 = {f3}
.csparam f4 = {f4}
.csparam f5 = {f5}
.csparam b1 = {b1}
.csparam b2 = {b2}
.csparam tend = {tend}
.csparam tset = {tset}
.csparam vddv = {vdd}
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
* en low until 0.2 us, then high
Ven ens 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd})
* the tones, their phases taken inside each source (a node that held a phase grew to 600 V over the
* record, doc/failures.md, 31). Continuous at each step: fc-1 takes up fc's phase at b1 while fc+5
* starts from zero; at b2 fc-5 takes up fc-1's phase and fc+1 takes up fc+5's.
.param twopi = 6.283185307179586
.param ph1 = {twopi*f1*b1}
.param ph2 = {twopi*(f1*b1 + f2*(b2-b1))}
.param ph3 = {twopi*f5*(b2-b1)}
Bx x 0 V = time < b1 ? sin({twopi*f1}*time) : time < b2 ? sin({ph1} + {twopi*f2}*(time-b1)) + sin({twopi*f5}*(time-b1)) : sin({ph2} + {twopi*f4}*(time-b2)) + sin({ph3} + {twopi*f3}*(time-b2))
Bip sip 0 V = 0.9 + 0.05*v(x)
Bin sin 0 V = 0.9 - 0.05*v(x)
.tran 0.5n {tend}
.save v(outp) v(outn) i(vsup)
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(outp) v(outn)
meas tran isup avg i(vsup) from=2u to=6.9u
let power_mw = -isup * vddv * 1e3
print power_mw
echo "ts $&ts" > plan.txt
echo "t_clk0 $&t_clk0" >> plan.txt
echo "lead 0.3e-9" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "vin_pp 0.2" >> plan.txt
echo "f_c $&f1" >> plan.txt
echo "f_lo1 $&f2" >> plan.txt
echo "f_hi1 $&f3" >> plan.txt
echo "f_lo5 $&f4" >> plan.txt
echo "f_hi5 $&f5" >> plan.txt
let w = b1 - 0.6u
echo "win_c_t0 $&w" >> plan.txt
echo "win_c_t1 $&b1" >> plan.txt
let w = b1 + tset
echo "win_lo1_t0 $&w" >> plan.txt
echo "win_lo1_t1 $&b2" >> plan.txt
echo "win_hi5_t0 $&w" >> plan.txt
echo "win_hi5_t1 $&b2" >> plan.txt
let w = b2 + tset
echo "win_hi1_t0 $&w" >> plan.txt
echo "win_hi1_t1 $&tend" >> plan.txt
echo "win_lo5_t0 $&w" >> plan.txt
echo "win_lo5_t1 $&tend" >> plan.txt
.endc
.end
