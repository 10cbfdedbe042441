# Review findings and the tests that hold them

The design review of the plan found R1 to R10 (faults in the plan and their fixes). Each has a test or a
run in this project; this table says which, where it lives, and what it gave when last run. A result
names the run that made it: "run A" is `signoff run signoff/tyrian.toml` of 2026-12-24 00:36 UTC, on the
sequencer with one synchroniser flop (doc/failures.md, 12); "run B" is the CI run of 01:11 UTC on commit
daa8213, with two (doc/ci-ledger.md).

| id | finding | test or run | where | result |
|---|---|---|---|---|
| R1 | clk duty becomes sampling skew; the image row cannot see it | (a) image at exactly 50.0% (PULSE width duty x T - tr) with the pin's allowed 0.2% duty error added to the ratio before dBc; (b) clkgen rising- against falling-path skew at every corner, own row clk_skew <= 50 ps; (c) recorded sweep of image and gain at 49.8, 50.0, 50.2, 45, 55% | (a) benches/image.sp, benches/post_image.py; (b) benches/clkgen.sp; (c) `make sweep-duty`, doc/sweeps.md | (a) -46.6 dBc worst of 8 samples, met (run A); (b) 6.9 to 15.4 ps, met (run A); (c) -43.6 dBc at 50.2%, -21.3 dBc at 55% (misses, as predicted) |
| R2 | OTA gain of 50 dB does not fit the gain row at ff_hot | ota_loop prints dc_gain_db at every corner; own row ota_dc_gain >= 57 dB | benches/ota_loop.sp | 58.5 dB at ff_hot, 60.9 at tt: met (run A); gain row -0.23 dB worst |
| R3 | transmission gates go dead at mid-rail at ss_cold | lvt gates; summing-side switches single lvt nfets at vrefin (0.5 V); tgate bench prints the worst Ron over the swing at every corner, own rows tgate_ron and nsw_ron <= 850 Ohm; response and ota_loop at ss_cold | benches/tgate.sp; cells/tgate_sig.sp, cells/nsw.sp | nsw 824 Ohm at ss_cold: met; tgate_sig 2111 Ohm at ss_cold: missed, on signoff/pending; response and ota_loop at ss_cold met all their rows (run A) |
| R4 | a supply tone enters through the PMOS bias gates | PMOS biases decoupled to vdd; bias_start prints vbp_psr_db and vbcp_psr_db (rejection of a 10.7 MHz supply tone on vdd - vbp, vdd - vbcp), own rows >= 31 dB; the locked psrr rows with mismatch | benches/bias_start.sp; benches/psrr.sp | 35.6 and 32.7 dB worst: met; psrr_1m 49.7 dB worst: met; psrr_fc 36.8 dB worst, 5 of 8 samples under 40 (run A); 34.1 dB worst, 4 of 8 under 40 (run B): missed, on signoff/pending |
| R5 | ota_loop has no DC operating point | both loops closed at DC in the bench only; the bench prints vocm_err_mv and vod_mv and gives no phase margin unless the output common mode is within 10 mV of vcm and the offset under 1 mV; planted case: a closure with its level shift lost on one side (0.4 V off) | benches/ota_loop.sp; tests/faults/ota_loop_closure_level.patch as [[fault]] ota_loop_closure_level | clean at tt: common mode 0.6 mV off vcm, offset under 1 uV (`signoff sim ota_loop --corner tt`, 2026-12-23); pm 85.0 deg worst (run A); planted case caught by spec:ota_pm at all three corners (run A) |
| R6 | bias_start judged against its own final value | each case timed from its own event against the designed current, 99 when never reached; known-answer tests (never starts, starts late, overshoots, drops out); planted start-up fault | meas/start.py, tests/test_meas_wake_start.py; tests/faults/bias_startup.patch as [[fault]] bias_startup | tests pass; 0.26 us worst at ss_cold; planted fault caught, 99 us at all corners (run A) |
| R7 | wake: cnt can break the row; final is self-referred | wake at cnt = 8 from every en rise with the final gain judged against +-1 dB; recorded sweep of wake against cnt | benches/wake.sp, benches/post_wake.py; `make sweep-cnt`, doc/sweeps.md | 1.31 us worst at ss_cold (run A), 1.35 us with the second synchroniser flop (run B); sweep: 0.75 us at cnt = 0 to 2.10 us at cnt = 31 (misses, as predicted for cnt >= 27) |
| R8 | power-up with en already high has no reset | whole-macro vdd ramp with en high (rows powerup_ready, powerup_wake); clkgen from each illegal ring state (row clk_recover <= 3 edges) | benches/powerup.sp; benches/clkgen_states.sp | clk_recover 2 edges at every corner: met; powerup_wake 1.27 us worst: met; powerup_ready missed at every corner in run A, found to be a synchroniser race and a probe below the logic's working supply (doc/failures.md, 12 and 13); after the fixes: 450.8 ns worst (tt), powerup_wake 1.32 us worst (ss_cold), met at every corner (run B) |
| R9 | the burst cycle is never simulated | wake times every en rise: cold, after 30 ns low (ending just before a clk edge), after 1 us low; pd entered from active; bias_start's re-enable case | benches/wake.sp, benches/pd.sp, benches/bias_start.sp | the three rises within 0.012 us of each other at every corner (1.295, 1.302, 1.307 us at ss_cold); pd 0.71 to 8.37 uA at 85 C (stretch, missed at ff_hot, on signoff/pending) (run A) |
| R10 | CI time | doc/ci-ledger.md: runs, simulated us, measured seconds | doc/ci-ledger.md | 191 simulated us; 43 minutes (run A) and 50 minutes (run B) on this machine with 8 runs in parallel: over the 30 minutes, on signoff/pending |
