# The extracted section: Magic's own netlist and the merged one (outside CI)

Every row on the drawn section simulates `build/extracted/section_sim.spice`: signoff's extraction of
the layout with its wiring capacitance (`signoff extract -D simnet= signoff/section.toml section`,
Magic's own netlist, `build/extracted/section.spice`), in which scripts/merge_fingers.py joins each
device's parallel fingers into one instance of nf fingers with the summed width and junctions (`make`
builds both). The kit's models are binned, and under the kit's ngbehavior=hsa ngspice picks a merged
instance's bin by w/nf, which is the drawn finger's width only when the fingers are of one width:
merge_fingers refuses a device whose fingers differ in width (tests/test_merge_fingers.py, both orders).
On the layout as committed, Magic's netlist holds 1133 MOSFETs (one a drawn finger) and the merged one
164; both carry the same 2210 wiring capacitors, and signoff's LVS matched both against cells/section.sp.

## The section bench on both netlists

Runs of 2026-12-25, 04:39 to 04:57 UTC, on commit 69e7484's deck and post (section bench: gain at fc,
window drift, and the residue of the previous sample a phase, doc/failures.md, 40), one run at a time:

    signoff sim signoff/section.toml section --corner C --out /tmp/runs/section/w5_merged_C
    signoff sim signoff/section.toml section --corner C -D simnet=build/extracted/section.spice \
        --out /tmp/runs/section/w5_magic_C

for C = tt, ss_cold, ff_hot. The machine ran four to five other simulations beside these on its eight
processors (nproc 8); the CPU time is ngspice's own (read off the process every 2 s), the wall time the command's.

| corner | netlist | gain_db | drift_db | residue_pct | residue_drift_pct | pole_mhz | pole_r2 | ngspice CPU | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | merged | -0.0813 | -0.0058 | 1.0053 | 0.0638 | 10.659 | 0.6947 | 72 s | 78 s |
| tt | Magic's | -0.0829 | -0.0058 | 0.9888 | -0.0037 | 10.660 | 0.6946 | 279 s | 284 s |
| ss_cold | merged | -0.1394 | 0.0090 | 1.3808 | 0.4160 | 10.643 | 0.6928 | 73 s | 78 s |
| ss_cold | Magic's | -0.1421 | 0.0089 | 1.3675 | -0.0963 | 10.644 | 0.6926 | 254 s | 261 s |
| ff_hot | merged | -0.0590 | 0.0118 | 1.1090 | 0.0353 | 10.655 | 0.6954 | 67 s | 73 s |
| ff_hot | Magic's | -0.0596 | 0.0118 | 1.1272 | 0.0406 | 10.654 | 0.6953 | 256 s | 261 s |

The two netlists agree: gain within 0.003 dB (-0.0829 against -0.0813 dB at tt, -0.1421 against -0.1394
at ss_cold, -0.0596 against -0.0590 at ff_hot), the window drift within 0.0001 dB, the poles within
0.001 MHz and r^2 within 0.0002. The residue agrees within 0.02 points (0.99 against 1.01% at tt), but
its drift does not (-0.10 against 0.42 points at ss_cold): the fit's second half reads a ring-down about a
tenth of the first half's, whose sampled values carry the simulator's own step-to-step error, so
residue_drift_pct is the fit's resolution more than a change of the residue; the whole fit leans on the
first half. The merged netlist runs in about a quarter of the time (72 to 73 s of CPU against 254 to
279 s). Magic's netlist has every finger's own junctions; the merged one sums them per net, so the
agreement also covers the junctions as merged.

On the schematic (no wiring: cells/section.sp drops its wire loads once drawn), the same bench reads a
residue of -0.029% at tt and -0.006% at ss_cold, poles at 10.701 and 10.700 MHz (`signoff sim
signoff/section.toml section --corner tt --schematic`, and ss_cold, 2026-12-25 05:00 and 05:01 UTC).

The tt runs were made twice: the first pair (04:32 and 04:34 UTC; Magic's netlist 307 s wall, 300 s of
CPU) ran the deck before it wrote the release instant that the residue's fit needs: the merged run read
the same gain and drift (-0.0813, -0.0058 dB) without the residue, and the post of Magic's stopped on
the missing key and gave no figure. The table holds the second pair.

## Where the residue comes from (outside CI)

The residue (doc/failures.md, 40) is the fitted a1 of v(n) = a1 v(n-1) + a2 v(n-2) + b u(n-1) on the
section's ring-down after the release from reset, with the settled window's steady state taken out
(meas/residue.py; ideal a1 = 0, a2 = -9/13). Runs of 2026-12-25 beside the table above:

| run | residue_pct | pole_mhz | gain_db |
|---|---|---|---|
| schematic, tt (no wiring) | -0.029 | 10.701 | -0.1233 |
| schematic, ss_cold | -0.006 | 10.700 | -0.0622 |
| extraction, every OTA current device 1.7 times the fingers, ss_cold | 1.3685 | 10.644 | -0.0549 |
| extraction, every OTA current device 1.7 times the fingers, tt | 1.0237 | 10.658 | -0.0198 |
| extraction, tt, the couplings of outp, outn and the CD output plates to the summing-side nets moved to vss | 0.3102 | 10.687 | 0.1678 |
| the same at ss_cold | 0.7780 | 10.668 | 0.0776 |

- schematic: `signoff sim signoff/section.toml section --corner tt --schematic` (and ss_cold), 05:00 and
  05:01 UTC.
- 1.7 times the fingers: a copy of the tree whose cells/ota.sp and merged extraction had every OTA
  current device (tail, sources, sinks, cascodes, input pair) at 31, 17 or 34 fingers in place of 18, 10
  or 20, the wiring as drawn; `signoff sim signoff/section.toml section --corner ss_cold` (and tt) on the
  copy, 05:02 and 05:03 UTC. The OTA's strength moves the gain, not the residue.
- couplings moved: the tt run's own deck and cells (the merged extraction) with the 130 coupling
  capacitors between {outp, outn, the three arrays' CD output plates} and {sp, sn, the arrays' C, CD and
  CI summing plates} reconnected from the summing-side net to vss, run by ngspice alone and read by
  benches/post_section.py, 05:05 UTC (tt) and 05:08 UTC (ss_cold, from the ss_cold run's deck and cells).
