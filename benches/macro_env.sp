* macro_env: the bench environment of every whole-macro bench (hand-written; architecture.md, "bench
* environment"). These are the environment, not the IP, so ideal R and C stand here. The bench itself
* defines the sources: vsup (the supply before its 1 Ohm), vlogic (the rail of the logic that drives clk
* and the cnt pins), ens (en before 50 Ohm), sip and sin (each input side before its 1 kOhm).
.param tclk = {1/21.4meg} ts = {tclk/2} tr = 200p
* clk duty at mid-swing (0.5; the recorded duty sweeps set others) and the cnt pins (8 recommended)
.param duty = 0.5 cnt = 8
* the clock's first rising mid-swing crossing; every later edge follows each ts (50.0% duty at mid-swing)
.param t_clk0 = 0.3n
.csparam tclk = {tclk}
.csparam ts = {ts}
.csparam t_clk0 = {t_clk0}
.csparam duty = {duty}
* supply through 1 Ohm
Rsup vsup vdd 1
* the logic that drives clk and the cnt pins swings between vss and vlogic, a node that each bench ties
* to that logic's supply: {vdd}, or in powerup the ramping supply itself (a clock and pins held at the
* full level while the macro's vdd ramps from 0 would forward-bias its input junctions and leave its
* logic half powered: powerup ran about three times slower, doc/failures.md)
* clk from a source with 200 ps edges through 50 Ohm, width duty x T - tr so that it is 50.0% at mid-swing
Vclk clku 0 pulse(0 1 {t_clk0-tr/2} {tr} {tr} {duty*tclk-tr} {tclk})
Bclk clks 0 V = v(clku) * v(vlogic)
Rclk clks clk 50
* en through 50 Ohm
Ren ens en 50
* each input side through 1 kOhm with 1 pF to vss at the pin (the driving mixer)
Rip sip inp 1k
Cip inp 0 1p
Rin sin inn 1k
Cin inn 0 1p
* the next stage's sampler: 0.5 pF a side
Clp outp 0 0.5p
Cln outn 0 0.5p
* the cnt pins, tied to the rails by the bits of cnt. The parentheses matter: in a B-source ngspice
* (ngbehavior hsa) takes a brace's text without them, so v * {a - b} read v*a - b (doc/failures.md, 30)
Bc0 cnt0 0 V = v(vlogic) * ({cnt - 2*floor(cnt/2)})
Bc1 cnt1 0 V = v(vlogic) * ({floor(cnt/2) - 2*floor(cnt/4)})
Bc2 cnt2 0 V = v(vlogic) * ({floor(cnt/4) - 2*floor(cnt/8)})
Bc3 cnt3 0 V = v(vlogic) * ({floor(cnt/8) - 2*floor(cnt/16)})
Bc4 cnt4 0 V = v(vlogic) * ({floor(cnt/16) - 2*floor(cnt/32)})
* the macro
Xdut inp inn outp outn clk en cnt0 cnt1 cnt2 cnt3 cnt4 ready vdd 0 tyrian
.include $ROOT/cells/wires.sp
.include $ROOT/cells/section.sp
.include $ROOT/cells/tyrian.sp
