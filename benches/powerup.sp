powerup: the supply ramps with en already high (design review R8)
* vdd ramps from 0 to its corner value in 2 us with en tied to the supply, a 200 mVpp tone at fc running.
* bias_ok is the power-on reset of seq and clkgen, so ready must not rise before bias_ok has risen and seq
* has counted its 2 + cnt cycles (ready_after_bias_ns), and the gain must come within 1 dB of final within
* 2 us of the supply reaching its value (benches/post_powerup.py: powerup_wake_us).
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg tramp = 2u tend = 4.5u
.csparam fc = {fc}
.csparam tramp = {tramp}
.csparam tend = {tend}
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
* en, clk and the cnt pins are driven by logic on the same rail: they follow the supply
Ven ens vsup 0
Vlogic vlogic vsup 0
* the mixer ahead of the filter is on that rail too: its output (0.9 V common mode, 200 mVpp
* differential once the supply is up) scales with the supply while it ramps
Vip sipu 0 sin(0.9 0.05 {fc})
Vin sinu 0 sin(0.9 -0.05 {fc})
Bip sip 0 V = v(sipu) * v(vsup) / {vdd}
Bin sin 0 V = v(sinu) * v(vsup) / {vdd}
* bench probes: each logic level against half the supply, only once the supply can carry logic: from
* 1.28 V, the lowest supply at which the kit characterises its standard cells (ss, -40 C). Below it the
* logic's nodes float at leakage levels: at ss_cold and 0.89 V, ready sat at 0.59 V, undriven, and fell
* to 0 as the cells came to work at about 1 V.
Bbo bo 0 V = v(vdd) > 1.28 ? v(xdut.bias_ok) - 0.5*v(vdd) : -1
Brd rd 0 V = v(vdd) > 1.28 ? v(ready) - 0.5*v(vdd) : -1
.tran 0.5n {tend}
.save v(outp) v(outn) v(bo) v(rd)
.control
run
meas tran t_bias_ok when v(bo)=0 rise=1
meas tran t_ready when v(rd)=0 rise=1
let ready_after_bias_ns = (t_ready - t_bias_ok) * 1e9
print ready_after_bias_ns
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
echo "t_supply $&tramp" >> plan.txt
echo "t_end $&tend" >> plan.txt
.endc
.end
