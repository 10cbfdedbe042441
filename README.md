# tyrian-resonator

A fourth-order switched-capacitor IF bandpass filter at 10.7 MHz: a SKY130 hard macro on a shared 1.8 V
rail. Two identical resonator sections, each one fully differential folded-cascode OTA with
switched-capacitor common-mode feedback, use the modified double-sampling pseudo-2-path technique: the
storage (C), damping (CD) and sampling (CI) capacitors of each section rotate through three arrays A, B,
C, clocked on both edges of 21.4 MHz, so the effective rate is 42.8 MHz and the centre sits at a quarter
of it, 10.7 MHz, with no tuning. Capacitor ratios set gain (CI/CD = 1) and selectivity (CD/C = 0.44).

    (C + CD) v(n) = -C v(n-2) + CI u(n-1)   =>   H(z) = CI/(C+CD) z^-1 / (1 + C/(C+CD) z^-2)

Status: every analog block is first-cut transistors, closed over the three sign-off corners and 8
mismatch samples at tt. The section is drawn (layout/section.py), DRC and LVS clean and extracted with
its wiring capacitance, and every whole-macro row is judged on that extracted section
(signoff/section.toml signs the drawing off; signoff/tyrian.toml simulates the macro with it). The bias,
clock generator, sequencer and the top level are not drawn yet. The real-number model, the sequencer's
own bench and its flow come later. What is not met yet is listed, with its figure and reason, in
signoff/pending.

![the section's layout](layout/section.png)

## Block diagram

```
            vdd vss                    en  cnt[4:0]
             |                          |     |
   +---------+--------------------------+-----+------------------------------------+
   |  bias: constant-gm, start-up, pd --> vbn vbp vbcn vbcp vcm vrefin, bias_ok   |
   |                                                                               |
   |  clk ->[gate]->[clkgen: mod-3 ring on both edges, non-overlap, drivers]       |
   |                    | p0..p2, early e0..e2, t0..t2, r0..r2, complements        |
   |                    v                                                          |
 inp -->[section 1]--> m1p/m1n -->[section 2]--> outp/outn --> next stage          |
 inn -->[OTA+SC CMFB,  3 arrays]  [same cell ]                                     |
   |        ^ rst                    ^ rst                                         |
   |  seq (SystemVerilog, kit cells): sync en & bias_ok, hold rst cnt cycles, ready -> ready
   +-------------------------------------------------------------------------------+
```

| cell | file | what |
|---|---|---|
| bias | cells/bias.sp | constant-gm reference on res_high_po, start-up re-armed by power-down, zero current with en low, bias_ok (power-on reset), PMOS biases decoupled to vdd |
| ota | cells/ota.sp | fully differential folded cascode |
| cmfb | cells/cmfb.sp | switched-capacitor common-mode feedback |
| tgate_sig, tgate_ref, nsw | cells/*.sp | lvt switches: mid-rail signal gate, reference gate, summing-side single nfet |
| section | cells/section.sp | one OTA + CMFB + three arrays of identical 5 x 5 um MIM units, switches per the phase table |
| clkgen | cells/clkgen.sp | en/bias_ok gate, mod-3 ring on both clk edges (self-correcting), non-overlap, early and reset phases, drivers |
| seq | rtl/seq.sv | wake-up sequencer; synthesised by Yosys to sky130_fd_sc_hd and typed into SPICE at build time (scripts/seq_spice.py, generated under build/) |
| tyrian | cells/tyrian.sp | the top: bias, clkgen, seq, two sections, decoupling; cells/wires.sp holds the estimated wire loads of the undrawn top level |

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with logic |
| inp, inn | in | differential input, 200 mVpp nominal; common mode 0.9 V +-0.1 V from the driver |
| outp, outn | out | differential output, valid in the last 2 ns before every clk edge (a sampled signal) |
| clk | in | 21.4 MHz, duty 50 +-0.2% at mid-swing, both edges used (doc/sweeps.md: 45% gives -21 dBc of image) |
| en | in | high: run; low: power down at once |
| cnt0..cnt4 | in | integrator-reset length in clk cycles, counted once the bias is good; 8 recommended, at most 16 for wake within 2 us at every corner (doc/sweeps.md) |
| ready | out | high once the sequencer released the integrators |

## Results

Run J: the CI run of 2026-12-25 17:01 UTC, `.ci/run` on a clean clone of commit 497eb3d (doc/ci-ledger.md):
signoff/section.toml SIGNOFF PASS, signoff/tyrian.toml SIGNOFF OPEN. The view: the section as drawn and
extracted (wiring capacitance, signoff/section.toml), inside the macro whose bias, clock generator,
sequencer and top level are still schematics (signoff labels such a row's view "schematic", since not
every cell is drawn). Worst value over the corners tt, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C),
or over 8 mismatch samples at tt (30 for bias_ok).

| row | limit | value (worst) | where | view | run |
|---|---|---|---|---|---|
| fc | 10.486 to 10.914 MHz | 10.653 to 10.662 MHz | ss_cold, tt | extracted section | run J |
| gain | 0 +-1 dB | -0.347 dB | ss_cold | extracted section | run J |
| atten_lo, atten_hi | >= 18 dB | 22.81, 23.00 dB | ss_cold | extracted section | run J |
| power | <= 6 mW | 3.70 mW | tt | extracted section | run J |
| response_settled | <= 0.05 dB | 0.021 dB | ss_cold | extracted section | run J |
| psrr_1m | >= 40 dB | 63.7 dB | tt sample 7 | extracted section | run J |
| psrr_fc (worst supply phase) | >= 40 dB | 47.30 dB at worst on 32 samples of the draw SEED_WREN (47.30 to 60.33), the short deck at reltol 3e-4 (`make psrr-draw`, doc/psrr.md; 42.41 at worst with the OTA's sinks at L 0.5); CI's 8 samples on CI's deck at the default tolerance: see run K below | tt sample 12270027 | extracted section | make psrr-draw, 2026-12-26 09:11 to 11:21 |
| psrr_settled | <= 1 dB | 3.98 dB (missed on 3 of 8 samples, pending) | tt sample 2 | extracted section | run J |
| image | <= -40 dBc | -48.4 dBc (-47.35 worst of 32 on the wider draw) | tt sample 1 | extracted section | run J |
| wake | <= 2 us | 1.31 us (1.06 to 1.17 us at tt on 32 samples of a draw that CI does not use, doc/bias.md) | ss_cold | extracted section | run J |
| pd_current (stretch), pd_settled | <= 2 uA at 85 C, <= 0.05 uA | 1.13 uA, 0.030 uA | ff_hot | extracted section | run J |
| powerup_ready, powerup_wake (R8) | >= 420 ns, <= 2 us | 466 ns, 1.18 us | tt, ss_cold | extracted section | run J |
| section_gain, section_settled (signoff/section.toml) | +-0.5 dB, <= 0.05 dB | met (SIGNOFF PASS); residue of the previous sample 1.0 to 1.4% (doc/extraction.md) | all | extracted section | run J |
| im3 (stretch), model_agreement | <= -45 dBc, <= 0.7 dB | not built (model) | - | model | - |
| seq_bench, seq_reset, seq_*_slack, seq_violations | 0, >= 0 ns | not built | - | - | - |
| ota_pm, ota_cm_pm | >= 60, >= 45 deg | 81.5, 81.9 deg | ss_cold | schematic cells, extracted loads lumped | run J |
| ota_dc_gain (R2) | >= 57 dB | 58.2 dB (51.1 at the crossing ff_lowv, pending; doc/crossings.md, 2026-12-25 08:48) | ff_hot | schematic | run J |
| ota_op_vod, ota_op_vocm (R5, V9) | <= 1, <= 10 mV | 5e-5, 3.96 mV | ss_cold | schematic | run J |
| ota_slew, ota_idd (V10) | >= 0.08 V/ns, <= 500 uA | 0.046 V/ns, 1161 uA (missed, pending; attempt 3 recorded) | ss_cold, ff_hot | schematic | run J |
| bias_start, bias_ok_time | <= 0.5 us | 0.394, 0.272 us | ss_cold | schematic | run J |
| bias_ok_mismatch (W9) | <= 0.5 us on 30 samples | 0.118 us (0.080 to 0.112 us on 32 samples of a draw that CI does not use, doc/bias.md) | tt sample 3 | schematic | run J |
| tgate_ron, tgate_ref_ron, nsw_ron (R3, V8) | <= 850, 9900, 850 Ohm | 803, 4815, 727 Ohm | ss_cold | schematic (drawn fingers) | run J |
| clk_nonoverlap, clk_skew (R1) | >= 0.5 ns, <= 50 ps | 0.742 ns, 33.9 ps | ff_hot, ss_cold | schematic | run J |
| clk_errors, clk_early, clk_t_after_e, clk_idd, clk_pd (V7) | 0, >= 0.5 ns, >= 0.1 ns, <= 300 uA, <= 0.5 uA | 0, 1.067 ns, 0.224 ns, 173 uA, 0.017 uA | ff_hot | schematic | run J |
| clk_recover (R8) | <= 3 edges | 3 | all corners | schematic | run J |
| bias_vbp_psr, bias_vbcp_psr (R4) | >= 31 dB | 40.8, 32.7 dB | ss_cold, ff_hot | schematic | run J |
| vcm_psr, vrefin_psr (V1, W1) | >= 20 dB | 32.7, 29.1 dB | ss_cold | schematic | run J |
| vcm_level, vcm_loop_pm, vrefin_loop_pm and their 1.62 V rows (W1) | <= 1%, >= 60, >= 60 deg | 0.30%, 75.8, 91.7 deg | ff_hot at 1.62 V | schematic | run J |
| ref_settle, ref_settle_lowv (V1, W1) | <= 0.5 us | 0.415 us (0.507 at the crossing ff_rchigh at 1.62 V, pending; doc/crossings.md) | ss_cold | schematic | run J |

At the five crossings the whole macro's response on the extracted section met every row (doc/crossings.md,
2026-12-25 10:20 to 11:22, on the two-stage reference buffers, before vbp's boost during the fast charge,
whose devices are off outside the pulse and leave the operating point as it was). signoff/pending holds what is not met or not built: the model
and sequencer rows, ota_slew and ota_idd, the OTA gain at ff_lowv, ref_settle at 1.62 V at the crossing
ff_rchigh (0.510 us), psrr_settled, psrr read at the solver's default tolerance, the section's residue and open
layout items, the bias cell's current against its budget, and ci_time.

## Use

Tools the project needs: ngspice, Yosys (with read_slang), Python 3 with pytest, numpy and the klayout
module (the layout), the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command, which
also extracts the drawn section in the build (Magic and netgen behind it). Only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means every failed item is on signoff/pending with its reason.

    make demo     # the whole macro's response at tt: prints fc, gain, attenuation and power
    make check    # build, the project's tests (`python3 -m pytest -q tests`), `signoff run` on each
                  # configuration, then signoff/pending

`make demo` is one run of 6.9 simulated us (10 to 23 minutes at tt with other runs beside it, as this machine's speed varied; doc/ci-ledger.md); what
`make check` costs is in doc/ci-ledger.md. `make psrr-draw` runs psrr_fc on a short deck (the 10.7 MHz supply
tone alone at its two phases, reltol 3e-4) on 32 mismatch samples of a draw that CI does not use (outside
CI, each sample's run 13 to 21 minutes beside ten other runs; results in doc/psrr.md). `make mismatch-wide` runs
psrr and image on 32 mismatch samples
of a draw that CI does not use (outside CI; results in doc/psrr.md), and `make mismatch-start` runs wake and
bias_start on 32 samples each of such draws (results in doc/bias.md).
`make sweep-duty` and `make sweep-cnt` are the recorded sweeps of design review R1 and R7, and `make
crossings` runs each block's shortest bench and the whole macro's response at the crossing corners
(outside CI; results in doc/sweeps.md and doc/crossings.md). `make layout` draws the section.

## Files

- cells/: one hand-written SPICE subcircuit a file, the reason for each size beside the device.
- rtl/seq.sv: the sequencer; scripts/seq_synth.tcl and scripts/seq_spice.py build it into build/seq/.
- benches/: plain ngspice decks (the bench environment is benches/macro_env.sp) and their post scripts;
  benches/crossings.toml adds the crossing corners for `make crossings`, benches/psrr_draw.toml the short
  psrr deck and its rows for `make psrr-draw`.
- meas/: the measurements (sampled tone with its worst-phase split, the supply tone's windows at fc, parabola vertex, wake envelope,
  start time, loop margin, the section's residue), tested in tests/.
- layout/: section.py draws the section with klayout.db (`make layout` writes build/layout/section.gds
  and layout/section.png); capmap.py types out its capacitor map (each column half one array, every
  array the same patterns, so that the three arrays meet the same wiring) and asserts its rules. `make` then has signoff extract the
  section and scripts/merge_fingers.py merge each device's drawn fingers into one instance
  (build/extracted/section_sim.spice, the netlist that both configurations simulate).
- signoff/: the locked limits (copied unchanged), section.toml (the drawn section: DRC, LVS, extraction,
  its own gain row, a planted layout fault), tyrian.toml (the whole macro: benches and the project's own
  rows), pending (what is not met yet, with reasons).
- doc/: design_review.rst (the one review table: R1 to R10, S1 to S3, V1 to V10, W1 to W10, each with
  its test or run), failures.md (design failures: what, cause, fix), crossings.md (the crossing corners),
  bias.md (the bias cell's detector, reference buffers and power-down, with their runs), psrr.md (the
  psrr bench and the wider mismatch draw), extraction.md (Magic's netlist against the merged one),
  sweeps.md (the recorded sweeps), ci-ledger.md (what CI costs, bench by bench).
