Design review: the project's one table of findings
==================================================

Every fault found in review, with the case that fails, its severity, its fix (or the reason there is
none), the test or run that holds it, and that test's or run's last result. Three readings fed it:

- R1 to R10: the review of the plan, before any circuit (design review of the plan, first table).
- S1 to S3: a second reading of the plan and the specification, before any simulation (below the table).
- V1 to V10: the review of the first cut, the whole macro on transistors (design review of the plan,
  section "Review of the first cut").
- W1 to W10: the review of the drawn section, corners, mismatch and the extracted section (design review
  of the plan, section "Review of the drawn section").

Severity: *high*, a locked row that can be missed or can pass while the circuit misses; *medium*, a row
that reads wrong by a part of its margin, or a check that gates nothing; *low*, cost or clarity.

Runs named in the last column:

- run A: `signoff run signoff/tyrian.toml` of 2026-12-24 00:36 UTC (sequencer with one synchroniser flop).
- run B: the CI run of 2026-12-24 01:11 UTC on commit daa8213 (doc/ci-ledger.md).
- sim (date, corner): one `signoff sim signoff/tyrian.toml BENCH --corner C` while working, outside CI.
- run D: the CI run of 2026-12-24 08:50 UTC on commit bdd5ad1, SIGNOFF FAIL on the response at tt
  (doc/ci-ledger.md).
- run E: the CI run of 2026-12-24 17:58 UTC on commit b5436db, the first on the drawn and extracted
  section, SIGNOFF FAIL on image's eighth sample (a solver time step), listed since (doc/ci-ledger.md).
- run G: the CI run of 2026-12-24 23:23 UTC on commit 1e8dce6, the capacitor map that gives the three
  arrays the same wiring, SIGNOFF OPEN (doc/ci-ledger.md).
- run H: the CI run of 2026-12-25 on the commit that carries W1 to W10's fixes (doc/ci-ledger.md).
- run J: the CI run of 2026-12-25 17:01 UTC on commit 497eb3d, wake at a 0.5 ns step limit and vbp's
  boost, SIGNOFF OPEN (doc/ci-ledger.md).
- wider draw: `make mismatch-wide`, psrr and image on 32 samples of the draw SEED_HOLLY (doc/psrr.md).

Tests are in tests/ and run with `python3 -m pytest -q tests`; each passed in the last run of the suite.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - R1
     - clk duty becomes sampling skew; the image row at exactly 50.0% cannot see it
     - high
     - image at 50.0% with the pin's allowed 0.2% duty error added to the ratio before dBc; clkgen's
       rising- against falling-path skew, own row clk_skew <= 50 ps; a recorded duty sweep
     - benches/image.sp, benches/post_image.py (test_image_correction_adds, test_image_known_answer);
       benches/clkgen.sp (row clk_skew); `make sweep-duty`, doc/sweeps.md
     - image -46.6 dBc worst of 8 samples (run A); skew 3.4 to 26.9 ps (sim 2026-12-24, three
       corners); sweep: -43.6 dBc at 50.2%, -21.3 at 55% (misses, as predicted)
   * - R2
     - an OTA gain of 50 dB does not fit the gain row at ff_hot
     - high
     - folded cascode with gain >= 57 dB at every corner; own row ota_dc_gain
     - benches/ota_loop.sp (row ota_dc_gain)
     - 58.2 dB at ff_hot, 60.9 at tt (sim 2026-12-24)
   * - R3
     - transmission gates go dead at mid-rail at ss_cold
     - high
     - lvt gates; summing-side switches single lvt nfets at vrefin; rows tgate_ron, nsw_ron <= 850 Ohm
     - benches/tgate.sp (rows tgate_ron, nsw_ron); see V8
     - nsw 824 Ohm, tgate_sig 769 Ohm at ss_cold (sim 2026-12-24): met
   * - R4
     - a supply tone enters through the PMOS bias gates
     - high
     - PMOS biases decoupled to vdd; own rows vbp_psr, vbcp_psr >= 31 dB; the locked psrr rows with
       mismatch
     - benches/bias_start.sp (rows vbp_psr, vbcp_psr); benches/psrr.sp
     - 35.5 and 32.7 dB worst of three corners (sim 2026-12-24); psrr: see V1
   * - R5
     - ota_loop has no DC operating point
     - high
     - both loops closed at DC in the bench only; rows ota_op_vod, ota_op_vocm; planted closure with its
       level shift lost on one side
     - benches/ota_loop.sp; tests/faults/ota_loop_closure_level.patch ([[fault]]
       ota_loop_closure_level, fails spec:ota_op_vod)
     - vod under 1e-4 mV, vocm 0.58 to 5.30 mV off (sim 2026-12-24, three corners); the planted case: in
       signoff's faults group of every CI run (run D's faults lines were not read before its log was
       removed)
   * - R6
     - bias_start judged against its own final value
     - high
     - each case timed from its own event against the designed current, 99 when never reached;
       planted start-up fault
     - meas/start.py, tests/test_meas_wake_start.py (test_start_*); tests/faults/bias_startup.patch
     - 0.270 us worst (sim 2026-12-24, three corners); planted fault caught, 99 us (run A)
   * - R7
     - wake: cnt can break the row, and the final is self-referred
     - high
     - wake at cnt = 8 from every en rise, final judged against 0 +- 1 dB; recorded sweep against cnt
     - benches/wake.sp, benches/post_wake.py (test_wake_wrong_final_gain_fails); `make sweep-cnt`,
       doc/sweeps.md
     - see V4
   * - R8
     - power-up with en already high has no reset
     - high
     - whole-macro vdd ramp with en high (rows powerup_ready, powerup_wake); clkgen from each illegal
       ring state (row clk_recover <= 3 edges)
     - benches/powerup.sp, benches/post_powerup.py (test_powerup_known_answer,
       test_powerup_wrong_final_gain_fails); benches/clkgen_states.sp
     - powerup not measured on this tree (ended by hand in run D; its last figures were made with the
       cnt pins driving 15, doc/failures.md 30); clk_recover 3 edges (run D)
   * - R9
     - the burst cycle (short en drops, power-down from active) is never simulated
     - medium
     - wake times every en rise (cold, after 30 ns low, after 1 us low); pd entered from active;
       bias_start's re-enable case
     - benches/wake.sp, benches/pd.sp, benches/bias_start.sp
     - see V4 and V5
   * - R10
     - CI time
     - low
     - records trimmed to what settling needs; the sequencer's clock gated once ready; powerup's logic
       on the ramping rail (doc/failures.md, 27)
     - doc/ci-ledger.md (runs, simulated us, seconds per bench)
     - see the ledger's last entry; ci_time on signoff/pending while over 30 minutes
   * - S1
     - the wake row timed only the last restart: a 30 ns drop or a cold start could take longer and pass
     - high
     - every en rise timed (cold, 30 ns drop ending just before a clk edge, 1 us drop), the largest
       reported
     - benches/wake.sp, benches/post_wake.py (test_wake_known_answer_worst_in_any_order)
     - see V4
   * - S2
     - the image row at exactly 50.0% duty could pass while a clock the pin allows (50.2%) misses
     - high
     - the pin's allowed duty error, pi f 0.002 T, added to the image ratio before dBc (same sign)
     - benches/post_image.py (test_image_correction_adds, test_image_known_answer)
     - see R1
   * - S3
     - a parabola through dB gains puts a centre of 10.95 MHz at 10.91 MHz, inside the limit
     - high
     - the vertex fitted to 1/|gain| in linear units, a parabola in frequency for two equal sections
     - meas/vertex.py, tests/test_meas_vertex.py (a centre at 10.95 and 10.45 MHz reads within 5 kHz)
     - fc 10.700 to 10.701 MHz at three corners (run B)
   * - V1
     - vcm and vrefin carry the supply tone (1 pF to vdd, vrefin a ratio of vdd); mismatch turns it
       differential: psrr_fc 34.1 dB worst of 8 (run B)
     - high
     - cause confirmed first (39.1 dB on the worst sample with ideal references against 33.1,
       doc/failures.md, 18); vcm and vrefin made quiet against vss with a timed fast charge at en; own
       rows vcm_psr, vrefin_psr, ref_settle
     - benches/bias_start.sp (rows vcm_psr, vrefin_psr, ref_settle); benches/psrr.sp with 8 samples
     - on the schematic: psrr_fc 40.7 to 45.6 dB over the 8 samples, met on all (sim 2026-12-24 07:22,
       tt; with the supply tone off the two lowest read 52.5 and 55.8 dB). On the extracted section
       (run E), with the references buffered against the sections' DC load (doc/failures.md, 35) and
       the supply coupled alike into both sides (36): vcm_psr >= 22.6, vrefin_psr >= 42.4 dB,
       ref_settle <= 0.440 us; psrr_fc 36.9 to 48.5 dB, 3 of 8 under 40 (run E). With the capacitor
       map that gives the three arrays the same wiring (37) and psrr's windows at fc of 24 samples,
       rectangular (38): psrr_fc 43.8 to 51.4 dB over the 8 samples, met on all; psrr_1m 62.2 dB worst
       (run G)
   * - V2
     - psrr_1m read the input tone's ring-down (the window opened 0.63 us after a 0 dB tone at fc)
     - medium
     - the input tone runs last; meas/sampled.window takes only the instants inside [t0, t1]
     - test_psrr_1m_ignores_a_ring_down_at_its_window_start, test_window_takes_only_the_instants_inside
     - tests pass; psrr_1m 59.7 dB worst of 8 (sim 2026-12-24 07:22, tt)
   * - V3
     - the 10.7 MHz supply tone locked to clk at one phase
     - medium
     - two phases 90 degrees apart, the worse counting; both printed
     - benches/psrr.sp, benches/post_psrr.py (test_psrr_known_answer in both orders,
       test_psrr_segments_not_swapped)
     - tests pass; both phases printed in the psrr run of V1
   * - V4
     - wake's final read while the envelope may still move; the response's windows not shown settled
     - high
     - wake prints 99 unless its final windows spread under 0.1 dB and start after the last window
       outside the band; every response window prints its drift between halves, row response_settled
       <= 0.05 dB; the cnt sweep rerun
     - test_wake_final_still_moving_is_99, test_wake_final_overlapping_the_last_window_outside_is_99,
       test_response_settled_reads_no_drift, test_response_drift_largest_in_any_place; row
       response_settled; `make sweep-cnt`, doc/sweeps.md
     - tests pass; row response_settled 0.034 dB at tt on the schematic (sim 2026-12-24 06:17); 0.25 to
       1.18 dB on the extracted section (run E: a fixed pattern at fs/3 beside the fc+5 MHz tone);
       with the new map (doc/failures.md, 37) and each tone fitted beside the tone at fs/3 (38,
       test_response_ignores_the_paths_fixed_tone): 0.030, 0.036 and 0.068 dB at tt, ss_cold and
       ff_hot (run G; the fc-5 MHz window at ff_hot misses, signoff/pending); wake 1.36 us at ss_cold
       (run G); sweep: 46.7 ns a count,
       1.173 us at cnt = 8, 1.547 at 16, 99 (missed) at 26 and 31 (`make sweep-cnt`, 2026-12-24 08:14,
       doc/sweeps.md)
   * - V5
     - pd averaged a decaying transient (window 0.1 us after en fell)
     - medium
     - pd averaged from 1.5 us after en falls
     - benches/pd.sp (stretch row pd_current)
     - 0.79 uA at ff_hot and 85 C against the 2 uA stretch (sim 2026-12-24 07:22)
   * - V6
     - clkgen powered in power-down (6.9 of 8.4 uA at ff_hot, 85 C); cmc floating
     - medium
     - clkgen's drivers cut from vdd with the lines held at their off rails; cmc and the summing nodes
       pulled to vss
     - benches/clkgen.sp (row clk_pd); benches/pd.sp
     - clk_pd 0.005 to 0.017 uA (sim 2026-12-24, three corners); pd: see V5
   * - V7
     - clkgen's functional checks gated nothing and its loads were guessed
     - high
     - every line loaded with two sections' switch cells; every gap measured, t derived from e; rows
       clk_errors, clk_early, clk_t_after_e, clk_idd, clk_pd; planted ring slip
     - benches/clkgen.sp; tests/faults/clkgen_ring_slip.patch ([[fault]] clkgen_ring_slip, fails
       spec:clk_errors)
     - errors 0, gap >= 0.653 ns, early >= 1.028 ns, t after e >= 0.204 ns, idd <= 153 uA (sim
       2026-12-24, three corners); the planted slip gives 244 errors at tt
   * - V8
     - tgate_sig 2111 Ohm at ss_cold against 850; tgate_ref 5.03 kOhm
     - high
     - the lvt nfet widened first, the pfet as the top of the swing needs, the phase drivers resized;
       own row for tgate_ref
     - benches/tgate.sp (rows tgate_ron, tgate_ref_ron)
     - with the drawn fingers in the schematics (doc/failures.md, 32): 803 Ohm worst (ss_cold); tgate_ref
       4815 Ohm; nsw 727 Ohm (run E), 768 at ss_hot (doc/crossings.md)
   * - V9
     - ota_loop's network a hand copy; R5's planted case failed only by voiding the run
     - high
     - ota_loop built from the section's own cells, phase lines held for integrate, reset and the gap;
       rows ota_op_vod, ota_op_vocm
     - benches/ota_loop.sp; [[fault]] ota_loop_closure_level fails spec:ota_op_vod
     - pm >= 81.8, cm_pm >= 81.8 deg (run E, three corners); the planted case caught in run E's faults
       group (3 of 3 faults caught)
   * - V10
     - the OTA's slew at ss_cold not shown
     - medium
     - slew and supply current printed at every corner, rows ota_slew and ota_idd against the plan's
       budgets
     - benches/ota_loop.sp (rows ota_slew, ota_idd)
     - slew 0.046 V/ns at ss_cold, current 1157 uA at ff_hot (run E, the OTA 5/3 as wide for the
       extracted section, doc/failures.md 34): both missed, on signoff/pending (attempt 2); the locked
       gain rows that the slew serves are met
   * - W1
     - vcm's buffer has no headroom at the low supply: vcm_psr 12.5 dB at ff, 1.62 V, 85 C and 13.4 dB
       at ss, 1.62 V, -40 C (low resistors); vcm 46 mV under its tap; ref_settle 0.69 us at ff_rchigh
     - high
     - two-stage buffers (lvt pfet pair, lvt nfet mirror, common-source output, Miller compensation),
       the bench loading each reference with the sections' DC draw and switched capacitance; loop rows
       with the reservoir and that load at every corner, and the references' rows again at 1.62 V at
       every corner (`at`)
     - benches/bias_start.sp, benches/post_bias_start.py, meas/loop.py (tests/test_meas_loop.py); rows
       vcm_level, vcm_loop_pm, vrefin_loop_pm, vcm_psr_lowv, vcm_level_lowv, vcm_loop_pm_lowv,
       ref_settle_lowv; doc/bias.md, doc/crossings.md
     - vcm_psr 31.2 to 38.2 dB, vrefin_psr 27.6 to 34.8, vcm within 0.20 to 0.31% of vdd/2, phase
       margins 75.8 to 81.0 (vcm) and 89.2 to 96.0 degrees (vrefin) at the eight corners and crossings
       (sim 2026-12-25, doc/crossings.md); ref_settle 0.562 us at ss_cold against 0.5 before vbp's boost
       during the fast charge, 0.415 us with it, met at every corner and crossing but ff_rchigh at 1.62 V
       (0.507 us, signoff/pending crossing_ref_settle_lowv; sim 2026-12-25 11:01, doc/crossings.md); run H: vcm_psr 32.6 dB, vrefin_psr 29.0, vcm_level 0.25%, loop margins 76.8 and 91.7 degrees at worst, the 1.62 V rows met except ref_settle_lowv (0.562 us at ss_cold, pending); run J (with the boost): ref_settle and ref_settle_lowv 0.415 us at worst (ss_cold), met; vcm_psr 32.7 dB, vrefin_psr 29.1, vcm_level 0.30%, loop margins 75.8 and 91.7 degrees at worst, all met
   * - W2
     - one run at 95% of signoff's time-out on a slower machine (response 1705 s); response 1112 to 1138
       s, psrr 810 to 882 s and wake 769 to 824 s in run G
     - high
     - the response's tones in two superposed pairs after fc (6.9 us, was 10.4); wake at a 2 ns step
       limit, checked against 0.5 ns; psrr's segments rearranged (6.84 us, was 7.95), its 2 ns step
       tried and refused (doc/failures.md 39, 50)
     - doc/ci-ledger.md (every run's seconds and simulated us, the slowest run's margin)
     - response at tt 963 s for the five-tone deck, 584 s for the paired one, gains within 0.01 dB
       (sim 2026-12-25, doc/failures.md 39); run H: .ci/run 35.8 minutes, slowest run 567 s (wake, ss_cold), response 466 to 500 s, psrr 446 to 511 s;
       wake back to a 0.5 ns step limit (its flops at the reset's release, doc/failures.md 64); run J
       (the machine about 2.7 times slower): .ci/run 86.0 minutes, slowest run 1392 s (response,
       ff_hot), every whole-macro run over 800 s: not met (signoff/pending, ci_time)
   * - W3
     - psrr_fc reads the worse of two supply phases, up to 3 dB above the worst phase
     - high
     - A S = (Ya + jYb)/2 and B S* = (Ya - jYb)/2 from the two phases; psrr_fc from abs(A S) + abs(B S*)
     - meas/tone.py (conjugate_split, worst_phase_pp), benches/post_psrr.py;
       tests/test_meas_posts.py (test_psrr_fc_reads_the_worst_phase_with_a_mirror: a mirror of
       abs(B/A) = 0.33 in quadrature, where the worse of two phases reads 2.0 dB high), tests/test_meas_tone.py
     - tests passed; psrr_fc 44.43 dB at worst on CI's draw (sim 2026-12-25 07:06) and 40.62 on the
       wider draw; run H: psrr_fc 44.43 dB at worst of 8 samples, met
   * - W4
     - psrr's windows at 10.7 MHz drift -3.7 to +5.3 dB between halves
     - medium
     - not a ramp (a line fitted beside the tone moved the drifts by 0.3 to 0.9 dB): the windows at fc
       followed the 1 MHz segment while vcm recovered from it; the 10.7 MHz segments now come first, a
       line and the paths' products fitted beside the tone, and a row on the drift (doc/failures.md 49)
     - benches/psrr.sp, benches/post_psrr.py (row psrr_settled, at most 1 dB on the windows that make
       psrr_fc); doc/psrr.md
     - drift_fc 0.08 to 0.94 dB on seven of CI's samples and 2.17 on sample 5; over 1 dB on 11 of the
       wider draw's 32 (cause of the slow part after the phase step not found): psrr_settled on
       signoff/pending; run H: psrr_settled 2.17 dB at sample 5 against 1, on signoff/pending; on
       the deck with vbp's boost (sim 2026-12-25 14:43, CI's draw, doc/psrr.md): every phase-a window
       settled (0.23 dB at worst), phase b over 1 dB on samples 2, 7 and 3 (3.98, 1.24, 1.12 dB); the
       drifts move by up to 4.2 dB with the solver's tolerance alone: at reltol 3e-4 samples 2 and 7
       read 0.19 and 0.12 dB in phase b (doc/failures.md 65)
   * - W5
     - every row simulates a rewritten extraction (fingers merged), its equivalence not on record;
       fingers of unequal width would merge silently
     - medium
     - the section bench run on Magic's own netlist and on the merged one at three corners; merge_fingers
       refuses a device whose fingers differ in width
     - doc/extraction.md; scripts/merge_fingers.py, tests/test_merge_fingers.py (refusal in both orders,
       tests/cases/merge_fingers/unequal_fingers.spice)
     - gain -0.0813/-0.0829 dB (tt), -0.1394/-0.1421 (ss_cold), -0.0590/-0.0596 (ff_hot), merged/Magic's,
       residue and poles alike, 72 s against 254 to 279 s of ngspice (sim 2026-12-25); tests passed
   * - W6
     - the section centres 0.5% low; the OTA misses its slew budget
     - medium
     - the section bench prints the residue of the previous sample a phase (a1 fitted on the ring-down);
       doc/failures.md 40 explains fc's offset with it; the OTA's third attempt at slew and current
     - benches/section.sp, benches/post_section.py, meas/residue.py, tests/test_meas_residue.py;
       doc/failures.md 40 and 41; benches/ota_loop.sp (rows ota_slew, ota_idd)
     - residue 1.01% (tt), 1.38% (ss_cold), 1.11% (ff_hot), 0.60 to 0.69 points of it the wiring's
       coupling into the summing side, the rest not traced (signoff/pending, section_residue); attempt 3
       (1.7 times the OTA's fingers) 0.072 V/ns at ss_cold for 972 uA, not kept: ota_slew and ota_idd stay
       on signoff/pending (sim 2026-12-25)
   * - W7
     - power-down leaks through the vrefin buffer's tail; the pd reading not shown settled
     - medium
     - every pfet source of both buffers under a pfet switch that power-down opens; pd over two later
       windows with their difference, row pd_settled
     - cells/bias.sp; benches/pd.sp (rows pd_current, pd_settled)
     - pd at ff_hot, 85 C 1.146 uA, drift 0.026 uA (sim 2026-12-25 05:49); at tt, 85 C 0.179 uA, drift
       0.0008 (sim 2026-12-25 07:43); run H: pd_current 1.146 uA at ff_hot, 85 C; pd_settled 0.026 uA at worst, met
   * - W8
     - signoff/pending said more than was run
     - medium
     - ota_loop rerun at the crossings on today's OTA and bias; every entry reworded to what was run;
       the met ones taken off (response_settled, the crossing responses); the misses not listed added
       (ref_settle at ss_cold, psrr_settled, the wider psrr draw, the section's residue, the bias cell's
       current against its budget)
     - signoff/pending; doc/crossings.md
     - the pending list of this commit, each entry naming its run
   * - W9
     - bias_ok rises late or not at all under mismatch (its detector at 85% of the design current)
     - high
     - the detector's pull-up 1.4 times its half copy: it trips at 40 to 62% of the design current over
       the corners and crossings; rows bias_ok_time (every corner) and bias_ok_mismatch (30 samples)
     - cells/bias.sp; benches/bias_start.sp (rows bias_ok_time, bias_ok_mismatch); doc/bias.md (the
       wider draw); the psrr wider draw (doc/psrr.md), whose late-waking samples it mends
     - bias_ok 0.041 to 0.271 us at the eight corners and crossings; 0.085 to 0.120 us on CI's 30
       samples (sim 2026-12-25 07:43); 0.080 to 0.112 us on all 32 samples of a draw CI does not use, on
       the boosted cell (sim 2026-12-25 11:55 to 12:19, doc/bias.md); the wider psrr draw's late-waking samples of the earlier detector
       wake; run H: bias_ok_time 0.271 us at worst (ss_cold), bias_ok_mismatch 0.085 to 0.120 us on 30 samples, wake 1.313 us at worst, all met;
       wake on the 32 samples of the draw MISTLETOE at tt at the 0.5 ns step limit: wake_us 1.122 to 1.168 us, every sample woke, no final moving (sim
       2026-12-25 14:43 to 18:50, doc/bias.md); run J: bias_ok_time 0.272 us (ss_cold),
       bias_ok_mismatch 0.083 to 0.118 us, wake 1.309 us at worst, all met
   * - W10
     - psrr_fc passes on CI's draw only (38.0 dB on another draw's sample)
     - high
     - OTA sinks at L 1: their gm mismatch turned common-mode tone differential (doc/failures.md 66)
     - `make psrr-draw`: 32 samples, short deck, reltol 3e-4 (doc/psrr.md)
     - psrr_fc 47.30 to 60.33 dB (42.41 before)
