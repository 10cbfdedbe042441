pd: power-down current, entered from the active state with the clock and the tone still running
* en is high from 0.1 us to 1.6 us (the macro wakes, releases its integrators and filters), then low; the
* figure is the mean supply current over 1 us from 1.5 us after en fell (design review V5: by then every
* reference and bias line has decayed), taken from the transient, never an operating point (a failed one
* would hide latches). pd_early_ua, over the first 0.5 us after en fell, shows the decay that the window
* leaves out; ready_v is ready at the end (0 in power-down).
* pd_a_ua and pd_b_ua: the mean over the first and over the last ten clk periods of pd's window (3.1 to
* 3.567 us and 3.633 to 4.1 us: whole periods, so the clock's edges at the gate weigh the same in both),
* and pd_drift_ua = |pd_b_ua - pd_a_ua|: a current still decaying (a reference, a bias line, a floating
* node) shows as a difference between them (design review W7).
.include $ROOT/benches/macro_env.sp
.param fc = 10.7meg
Vsup vsup 0 {vdd}
* the logic that drives clk and the cnt pins, on a quiet rail of its own
Vlogic vlogic 0 {vdd}
Ven ens 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 1.6u {vdd} {1.6u+tr} 0)
Vip sip 0 sin(0.9 0.05 {fc})
Vin sin 0 sin(0.9 -0.05 {fc})
.tran 0.5n 4.1u
.save i(vsup) v(ready)
.control
run
meas tran isup avg i(vsup) from=3.1u to=4.1u
meas tran iearly avg i(vsup) from=1.6u to=2.1u
meas tran isup_a avg i(vsup) from=3.1u to=3.56729u
meas tran isup_b avg i(vsup) from=3.63271u to=4.1u
meas tran ready_v find v(ready) at=4.1u
let pd_ua = -isup * 1e6
let pd_early_ua = -iearly * 1e6
let pd_a_ua = -isup_a * 1e6
let pd_b_ua = -isup_b * 1e6
let pd_drift_ua = abs(pd_b_ua - pd_a_ua)
print pd_ua pd_early_ua ready_v pd_a_ua pd_b_ua pd_drift_ua
.endc
.end
