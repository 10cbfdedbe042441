section: one section alone, its gain at fc, driven by the macro's own bias and clock generator
* The section (extracted, as drawn: signoff/section.toml) between the macro's input environment (each side
* through 1 kOhm with 1 pF at the pin) and its output load (the next stage's sampler, 0.5 pF a side), fed
* by cells bias and clkgen as in cells/tyrian.sp. The sequencer's rst is a source here: high (integrators
* in reset) until the references have settled, then low from 1 ns after a rising clk edge, as the
* sequencer's flop releases it. The 200 mVpp tone at fc runs throughout; a section's envelope settles with
* tau = 127 ns (r^2 = 9/13 a phase), so 1.1 us after the release it is exp(-8.7) = 2e-4 of its step, under
* the 0.05 dB that the window's drift may show; the window is 0.6 us, 25 or 26 samples
* (benches/post_section.py). The ideal section peaks at CI/CD = 1 (0 dB) at fc. The ring-down after the
* release (24 samples from the third after it, 0.56 us, over before the window opens) gives the residue
* of the previous sample a phase: the fitted a1 of v(n) = a1 v(n-1) + a2 v(n-2) + b u(n-1), ideal 0,
* with the settled window's steady state taken out (meas/residue.py).
.param tclk = {1/21.4meg} ts = {tclk/2} tr = 200p duty = 0.5 t_clk0 = 0.3n
.param fc = 10.7meg trel = {t_clk0 + 16*tclk + 1n} t0 = {trel + 1.1u} tend = {t0 + 0.6u}
.csparam ts = {ts}
.csparam t_clk0 = {t_clk0}
.csparam duty = {duty}
.csparam fc = {fc}
.csparam trel = {trel}
.csparam t0 = {t0}
.csparam tend = {tend}
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
* clk with 200 ps edges through 50 Ohm, 50.0% at mid-swing; en high from 0.1 us
Vclk clks 0 pulse(0 {vdd} {t_clk0-tr/2} {tr} {tr} {duty*tclk-tr} {tclk})
Rclk clks clk 50
Ven en 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd})
* rst: the sequencer's release 16 clk cycles from the start (0.75 us: en at 0.1 us, the bias and
* references within 0.5 us of it)
Vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
* the input tone through the driver's 1 kOhm with 1 pF at each pin
Vip sip 0 sin(0.9 0.05 {fc})
Vin sin 0 sin(0.9 -0.05 {fc})
Rip sip inp 1k
Cip inp 0 1p
Rin sin inn 1k
Cin inn 0 1p
* the macro's own bias and clock generator (cells/tyrian.sp), from their schematics: the drive of this bench
* (signoff/section.toml judges the section alone; bias and clkgen are judged in signoff/tyrian.toml)
Xbias en vdd 0 vbn vbcn vbp vbcp vcm vrefin bias_ok bias
Xclk clk en bias_ok rst vdd 0 clkg
+ p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b r0 r0b r1 r1b r2 r2b clkgen
* the section
Xdut inp inn outp outn p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b r0 r0b r1 r1b r2 r2b
+ vcm vrefin vbn vbcn vbp vbcp en vdd 0 section
* the next stage's sampler: 0.5 pF a side
Clp outp 0 0.5p
Cln outn 0 0.5p
.include $ROOT/cells/bias.sp
.include $ROOT/cells/clkgen.sp
.include $ROOT/cells/section.sp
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
echo "t_rel $&trel" >> plan.txt
echo "win_c_t0 $&t0" >> plan.txt
echo "win_c_t1 $&tend" >> plan.txt
.endc
.end
