image: the image at fc-0.5 MHz of a 200 mVpp tone at fc+0.5 MHz
* The tone runs from the start; en rises at 0.2 us and the sequencer releases the integrators at about
* 0.9 us (tt); the window opens at 2.3 us, once the cascade's start-up transient (envelope
* (1 + t/tau) exp(-t/tau), tau = 127 ns) has fallen under 5e-4 of the signal (-66 dBc, 26 dB under the
* row's -40 dBc: 1.3 us after the release), and is 1.5 us long (64 samples, Hann). Signal and image are fitted
* together (meas/tone.py, tones), so the window need not be coherent with either. The clock is 50.0% at
* mid-swing; benches/post_image.py adds the image that the pin's allowed 50 +- 0.2% duty would add and
* prints image_dbc.
.include $ROOT/benches/macro_env.sp
.param fsig = 11.2meg fimg = 10.2meg tw0 = 2.3u tw1 = 3.8u
.csparam fsig = {fsig}
.csparam fimg = {fimg}
.csparam tw0 = {tw0}
.csparam tw1 = {tw1}
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
Ven ens 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd})
Vip sip 0 sin(0.9 0.05 {fsig})
Vin sin 0 sin(0.9 -0.05 {fsig})
.tran 0.5n {tw1}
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
echo "f_sig $&fsig" >> plan.txt
echo "f_img $&fimg" >> plan.txt
echo "win_t0 $&tw0" >> plan.txt
echo "win_t1 $&tw1" >> plan.txt
echo "duty_tol 0.002" >> plan.txt
echo "t_clk $&tclk" >> plan.txt
.endc
.end
