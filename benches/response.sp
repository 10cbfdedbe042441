response: the whole macro's gain at fc-5, fc-1, fc, fc+1, fc+5 MHz, its centre and its power
* Tones of 200 mVpp differential, one after the other with continuous phase: fc first (its first 2 us hold
* the wake-up from en at 0.2 us), then fc-1, fc+1, fc-5, fc+5. Each settles before its window opens: the
* cascade's envelope after a change, (1 + t/tau) exp(-t/tau) with tau = 127 ns, is 0.3% of the tone before
* after 1 us, and 0.04% after 1.3 us; fc-5 follows fc+1, whose output is 8 times its own, so it settles
* 1.3 us (0.3% of it), the others 1 us. Each window is fitted with the paths' fixed tone at fs/3 beside
* its tone (benches/post_response.py), which needs each half of a window a bin from fs/3: 0.6 us windows
* at fc-5, fc-1 and fc (25 or 26 samples), 0.8 us at fc+1 (2.6 MHz from fs/3), 1.5 us at fc+5 (1.4 MHz
* from it; a 0.6 us window there read the two tones' beat as a drift of 0.3 dB). Power from the mean
* supply current over the steady part.
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg
.param f1 = {fc} f2 = {fc-1meg} f3 = {fc+1meg} f4 = {fc-5meg} f5 = {fc+5meg}
.param b1 = 2.6u b2 = 4.2u b3 = 6u b4 = 7.9u tend = 10.4u tset = 1u tset5 = 1.3u
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam f3 = {f3}
.csparam f4 = {f4}
.csparam f5 = {f5}
.csparam b1 = {b1}
.csparam b2 = {b2}
.csparam b3 = {b3}
.csparam b4 = {b4}
.csparam tend = {tend}
.csparam tset = {tset}
.csparam tset5 = {tset5}
.csparam vddv = {vdd}
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
* en low until 0.2 us, then high
Ven ens 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd})
* the tone, its phase continuous across the frequency steps and taken inside each source: a node that
* held the phase grew to 600 V over the record, and with it the tt run did not finish in 30 minutes
* (doc/failures.md, 31)
Bip sip 0 V = 0.9 + 0.05*sin({2*pi} * (time < b1 ? f1*time : time < b2 ? f1*b1 + f2*(time-b1) : time < b3 ? f1*b1 + f2*(b2-b1) + f3*(time-b2) : time < b4 ? f1*b1 + f2*(b2-b1) + f3*(b3-b2) + f4*(time-b3) : f1*b1 + f2*(b2-b1) + f3*(b3-b2) + f4*(b4-b3) + f5*(time-b4)))
Bin sin 0 V = 0.9 - 0.05*sin({2*pi} * (time < b1 ? f1*time : time < b2 ? f1*b1 + f2*(time-b1) : time < b3 ? f1*b1 + f2*(b2-b1) + f3*(time-b2) : time < b4 ? f1*b1 + f2*(b2-b1) + f3*(b3-b2) + f4*(time-b3) : f1*b1 + f2*(b2-b1) + f3*(b3-b2) + f4*(b4-b3) + f5*(time-b4)))
.tran 0.5n {tend}
.save v(outp) v(outn) i(vsup)
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(outp) v(outn)
meas tran isup avg i(vsup) from=2u to=10.4u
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
let w = b2 + tset
echo "win_hi1_t0 $&w" >> plan.txt
echo "win_hi1_t1 $&b3" >> plan.txt
let w = b3 + tset5
echo "win_lo5_t0 $&w" >> plan.txt
echo "win_lo5_t1 $&b4" >> plan.txt
let w = b4 + tset
echo "win_hi5_t0 $&w" >> plan.txt
echo "win_hi5_t1 $&tend" >> plan.txt
.endc
.end
