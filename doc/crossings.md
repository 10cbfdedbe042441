# Crossings of the supply, temperature and passive ranges (outside CI)

`make crossings` runs each block's shortest bench (tgate, ota_loop, bias_start, clkgen) and the whole
macro's response at the corners that tyrian.toml's three (tt, ss_cold, ff_hot) do not cover; the
corners are in benches/crossings.toml. Slow-cold is ss_cold, a corner of every CI run.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_lowv | ff | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_rclow | ss | 1.62 V | -40 C | low (passives against slow transistors) |
| ff_rchigh | ff | 1.98 V | 85 C | high (passives against fast transistors) |

## Blocks

Run of 2026-12-24, 07:53 to 08:13 UTC: `signoff sim benches/crossings.toml tgate ota_loop bias_start
clkgen --corner ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 4` with the cells committed in b1b336d (the
make target's first step with 4 cores). Schematic. The table was typed out by scripts/crossings_table.py
from that run's values.csv.

The ota_* rows (ota_pm to ota_idd) are of a later run: 2026-12-25, 08:48 to 08:51 UTC, `signoff sim
benches/crossings.toml ota_loop --corner ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 5 --out
build/crossings/ota_loop` on the OTA 5/3 as wide (doc/failures.md, 34) and the bias cell with its
two-stage reference buffers and the detector at half the design current (doc/failures.md, 42 to 47), as
committed in 140e2fd (the bench builds each OTA with its own bias cell); schematic cells with the
extracted section's wiring as lumped loads (cells/wires.sp). scripts/crossings_table.py typed those
seven rows from that run's values.csv, and they stand here in place of the first-cut OTA's. The same
bench on the single-stage buffers (04:56, commit 69e7484) read ota_dc_gain 52.5 dB at ff_lowv.

| row | unit | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| ota_pm | deg | 82.94219 | 84.94349 | 84.53926 | 81.42125 | 84.30641 |
| ota_cm_pm | deg | 82.31101 | 85.05349 | 83.42627 | 82.62757 | 81.91264 |
| bias_start | us | 0.1596 | 0.1106 | 0.0584 | 0.2023 | 0.14 |
| ota_dc_gain | dB | 57.68814 | 51.0893 | 62.33574 | 61.10096 | 60.49227 |
| tgate_ron | Ohm | 417.9161 | 258.51 | 105.2071 | 768.9062 | 123.5276 |
| tgate_ref_ron | Ohm | 2299.365 | 1342.99 | 696.9973 | 5031.143 | 707.4591 |
| nsw_ron | Ohm | 940.4161 | 564.0072 | 193.302 | 823.9926 | 284.7293 |
| clk_nonoverlap | ns | 1.1631 | 0.8226 | 0.562 | 1.2225 | 0.6528 |
| clk_skew | ps | 26.498 | 3.251 | 34.356 | 24.161 | 3.713 |
| clk_errors |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| clk_early | ns | 1.746 | 1.4599 | 0.8187 | 1.7062 | 1.028 |
| clk_t_after_e | ns | 0.3664 | 0.273 | 0.1912 | 0.4114 | 0.2033 |
| clk_idd | uA | 110.438 | 126.793 | 132.011 | 97.4494 | 152.545 |
| clk_pd | uA | 0.00886396 | 0.0154295 | 0.00910583 | 0.00821502 | 0.0173904 |
| ota_op_vod | mV | 8.8358889094e-05 | 1.1897197338e-05 | 5.1081658792e-05 | 8.7889611255e-05 | 5.5965049151e-05 |
| ota_op_vocm | mV | 6.1280346981 | 1.2152113186 | 2.290449841 | 6.1204994463 | 5.0499219728 |
| ota_slew | V/ns | 0.056333179181 | 0.073183270957 | 0.074253908185 | 0.067277859534 | 0.062989084558 |
| ota_idd | uA | 783.08238181 | 1090.8452585 | 843.12922746 | 804.53014548 | 816.16869256 |
| bias_vbp_psr | dB | 37.059250377 | 36.464344379 | 36.088561753 | 33.728620516 | 39.287668213 |
| bias_vbcp_psr | dB | 34.061698732 | 32.222252959 | 32.47036647 | 31.149324773 | 35.175280415 |
| vcm_psr | dB | 32.083017211 | 27.891345571 | 27.422192259 | 27.101827128 | 32.371416252 |
| vrefin_psr | dB | 47.655197377 | 45.283365145 | 45.626583879 | 45.396621074 | 49.103091533 |
| ref_settle | us | 0.14299260594 | 0.088103137476 | 0.091323119032 | 0.21183917778 | 0.17260922383 |

Misses (each on signoff/pending with its figure):

- ota_dc_gain: 51.1 dB at ff_lowv against 57 (57.7 at ss_hot; 51.0 with the first-cut OTA, 52.5 on the single-stage buffers). Not
  mended; signoff/pending (crossing_ota_dc_gain) has the cause found on the first cut and the lever.
- nsw_ron: 940 Ohm at ss_hot against 850 (824 at ss_cold). The lvt nfet at 0.3 to 0.7 V loses more to
  the hot mobility than it gains from the lower threshold. Mended: 6 x 1 um (below, "Switches as drawn").
- ota_slew misses at every crossing (0.056 V/ns worst, ss_hot; 0.074 best, ff_cold) and ota_idd at
  every crossing (783 uA at ss_hot to 1091 at ff_lowv), as at the CI corners (signoff/pending).

Every other block row holds at every crossing: the clock generator's gaps (0.562 ns worst, ff_cold),
skew (34.4 ps, ff_cold), errors (0), the references' rejection and settling, the bias start and the OTA's
phase margins (82.1 deg worst, ss_rclow) and operating point (6.7 mV of common mode, ss_hot).

## Switches as drawn

Run of 2026-12-24, 15:32 UTC: `signoff sim benches/crossings.toml tgate --corner
ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh` with the switch schematics given the drawn fingers (nf and
the folded devices' junctions), tgate_sig's nfet 10 x 3 um and nsw 6 x 1 um (doc/failures.md, 32).
Schematic.

| row | unit | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| tgate_ron | Ohm | 436.6 | 271.8 | 118.3 | 802.5 | 106.6 |
| tgate_ref_ron | Ohm | 2580 | 1441 | 773.9 | 4815 | 755.7 |
| nsw_ron | Ohm | 767.6 | 410.6 | 139.6 | 727.2 | 201.3 |

nsw_ron is met at every crossing (768 Ohm at ss_hot, the miss of the run above mended), and so are
tgate_ron and tgate_ref_ron.

## Whole macro (response), on the extracted section

Run of 2026-12-25, 10:20 to 11:22 UTC, on commit 473d3a1 (the two-stage reference buffers, the
good-detector at about half the design current, the paired-tone response deck): `signoff sim
benches/crossings.toml response --corner ff_lowv,ss_hot -j 2`, then `--corner ff_cold,ss_rclow -j 2`, then
`--corner ff_rchigh` (three run folders under /tmp/runs/, not kept), on the cells, the drawn and extracted
section (build/extracted/section_sim.spice); bias, clock generator and sequencer as schematics, which is
why signoff labels the rows "schematic". Each run took 877 to 1321 s (run.sp written to run.log last
written) with seven other simulations sharing the machine. The table was typed out by
scripts/crossings_table.py from the three runs' values.csv.

| row | unit | ff_lowv | ss_hot | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| function_tt | MHz | 10.6532 | 10.6605 | 10.6613 | 10.6378 | 10.6651 |
| fc | MHz | 10.6532 | 10.6605 | 10.6613 | 10.6378 | 10.6651 |
| gain | dB | -0.4546 | -0.6101 | 0.1226 | -0.0876 | -0.2278 |
| atten_lo | dB | 22.8283 | 22.663 | 23.2464 | 23.0056 | 22.9532 |
| atten_hi | dB | 22.9888 | 22.8907 | 23.3106 | 23.1382 | 23.1357 |
| power | mW | 4.29991092 | 3.15725526 | 4.25539026 | 3.21784974 | 4.16739114 |
| response_settled | dB | 0.0195 | 0.0124 | 0.0219 | 0.0083 | 0.0106 |

Every row holds at every crossing: fc 10.638 to 10.665 MHz (ss_rclow lowest, 1.6% inside its +-2%),
gain -0.610 dB at worst (ss_hot) against +-1, both attenuations over 22.6 dB against 18, power at most
4.30 mW (ff_lowv) against 6, and each window's drift at most 0.022 dB against response_settled's 0.05.
Against the run of 05:07 on the single-stage buffers and the former detector, fc moved by at most 0.008
MHz and the gain by at most 0.024 dB. Not run at the crossings on this section: psrr, image, wake,
powerup and pd (CI runs them at tt, ss_cold and ff_hot, and psrr and image on mismatch at tt).

## Bias and references after the two-stage reference buffers

Run of 2026-12-25, 05:53 to 06:13 UTC: `signoff sim benches/crossings.toml bias_start --corner
tt,ss_cold,ff_hot,ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 1 --samples 0` on the bias cell with the
good-detector at about half the design current and the two-stage reference buffers (doc/failures.md, 42
to 47), the bench with the sections' DC draw on both references. Schematic. Figures from that run's
values.csv and each run's log. The rows with `at = {vdd = 1.62}` (vcm_psr_lowv, vcm_level_lowv,
vcm_loop_pm_lowv, ref_settle_lowv) ran at every corner at 1.62 V as well: at ff_hot they are the
crossing ff_lowv, which CI now runs (tyrian.toml's three corners at 1.62 V).

| row | unit | tt | ss_cold | ff_hot | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | us | 0.246 | 0.416 | 0.150 | 0.294 | 0.216 | 0.210 | 0.320 | 0.139 |
| bias_ok_time | us | 0.099 | 0.271 | 0.041 | 0.149 | 0.064 | 0.064 | 0.171 | 0.064 |
| vcm_level | % | 0.240 | 0.246 | 0.241 | 0.276 | 0.305 | 0.201 | 0.288 | 0.214 |
| vcm_psr | dB | 35.2 | 32.6 | 37.0 | 33.6 | 33.4 | 36.3 | 31.2 | 38.2 |
| vrefin_psr | dB | 31.8 | 29.0 | 33.1 | 29.8 | 28.9 | 34.8 | 27.6 | 34.4 |
| vcm_loop_pm | deg | 78.7 | 80.5 | 76.8 | 78.3 | 75.8 | 80.0 | 77.8 | 81.0 |
| vrefin_loop_pm | deg | 93.5 | 94.4 | 91.7 | 93.0 | 89.2 | 95.1 | 91.1 | 96.0 |
| vcm loop unity gain | MHz | 4.35 | 3.03 | 5.85 | 3.38 | 5.35 | 5.94 | 4.75 | 3.68 |
| ref_settle | us | 0.334 | 0.562 | 0.289 | 0.423 | 0.311 | 0.246 | 0.484 | 0.492 |
| bias_vbp_psr | dB | 41.2 | 40.3 | 41.5 | 42.0 | 41.1 | 40.4 | 37.9 | 43.9 |
| bias_vbcp_psr | dB | 33.0 | 33.8 | 32.0 | 33.3 | 31.5 | 32.3 | 31.4 | 34.2 |
| bias_ua (bias cell running) | uA | 207 | 145 | 291 | 193 | 265 | 222 | 197 | 209 |
| pd_bias_ua (bias cell in power-down) | uA | 0.002 | 0.001 | 0.247 | 0.004 | 0.125 | 0.001 | 0.001 | 0.247 |

At 1.62 V: vcm_psr 31.2 to 35.0 dB, vcm_level 0.25 to 0.31%, vcm_loop_pm 75.8 to 80.5 degrees,
ref_settle 0.31 to 0.56 us over the eight corners.

What changed at the crossings of the first table above: vcm_psr at ff_lowv 12.5 dB is now 33.4, at
ss_rclow 13.4 is now 31.2; ref_settle at ff_rchigh 0.69 us is now 0.49 (met, with 9 ns to spare, and not
a row: ff_rchigh differs from ff_hot in its resistors, which `at` cannot set). The one miss is ref_settle
at ss_cold, 0.56 us against 0.5 (signoff/pending). The bias cell's own power-down current at ff and 85 C
is 0.25 uA (0.31 before the switches of doc/failures.md, 44); bias_start's power-down figure for the
whole bench, bias and two OTAs, is 0.85 uA at ff_lowv and 1.20 at ff_rchigh (0.95 and 1.27 before),
most of it the two OTAs'.

## Bias and references with vbp's boost during the fast charge

Run of 2026-12-25, 11:01 to 11:16 UTC: `signoff sim benches/crossings.toml bias_start --corner
ss_cold,tt,ff_hot,ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh -j 2 --samples 0` on the bias cell with
three more copies of vbp's replica switched in during the fast-charge pulse (doc/failures.md, 54 to 56;
doc/bias.md), schematic, the same bench as above. Figures from that run's values.csv (typed out by
scripts/crossings_table.py, rounded here). The steady state did not change (at tt vcm, vrefin, the OTA's
design current and the bias current read the same to the printed digits); ota_loop, which builds each OTA
from its own bias cell at its operating point, was not run again after it.

| row | unit | ss_cold | tt | ff_hot | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | us | 0.394 | 0.106 | 0.095 | 0.397 | 0.263 | 0.148 | 0.274 | 0.119 |
| bias_ok_time | us | 0.272 | 0.099 | 0.041 | 0.149 | 0.064 | 0.064 | 0.171 | 0.064 |
| ref_settle | us | 0.415 | 0.347 | 0.295 | 0.456 | 0.305 | 0.256 | 0.334 | 0.496 |
| ref_settle_lowv (at 1.62 V) | us | 0.415 | 0.340 | 0.305 | 0.456 | 0.305 | 0.224 | 0.334 | 0.507 |
| vcm_level | % | 0.246 | 0.240 | 0.241 | 0.276 | 0.305 | 0.201 | 0.287 | 0.214 |
| vcm_psr | dB | 32.7 | 35.4 | 37.2 | 33.7 | 33.5 | 36.5 | 31.3 | 38.4 |
| vrefin_psr | dB | 29.1 | 31.9 | 33.3 | 29.9 | 29.0 | 35.0 | 27.7 | 34.5 |
| vcm_loop_pm | deg | 80.5 | 78.7 | 76.8 | 78.3 | 75.8 | 80.0 | 77.8 | 81.0 |
| vrefin_loop_pm | deg | 94.4 | 93.5 | 91.7 | 93.0 | 89.2 | 95.1 | 91.1 | 96.0 |
| bias_vbp_psr | dB | 40.8 | 41.7 | 42.0 | 42.5 | 41.6 | 40.9 | 38.4 | 44.5 |
| bias_vbcp_psr | dB | 34.4 | 33.6 | 32.7 | 33.9 | 32.2 | 33.0 | 32.1 | 34.8 |

ref_settle is met at every corner and crossing at its own supply (0.256 to 0.496 us) and at 1.62 V at
every one but ff_rchigh, 0.507 us against 0.5 (crossing_ref_settle_lowv on signoff/pending; a trial with
a stiffer fast string read 0.512, doc/failures.md 63). bias_start in this table is the time for the
current the bench reads through the OTAs' bias (i(vmeas)) to stay within 5% of its design value, which
the boost shortened at six of the eight corners and lengthened at ss_hot and ff_lowv (0.294 to 0.397 and 0.216 to
0.263 us), inside its 0.5 us everywhere.

## OTA and bias with the sinks at L 1

Run of 2026-12-26, 09:13 to 09:32 UTC: `signoff sim benches/crossings.toml ota_loop bias_start --corner
ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh --samples 0 -j 2 --out /tmp/w/cross_blocks` on the OTA with its
sinks at L 1 and the bias cell with their replicas at L 1 (cells/ota.sp, cells/bias.sp of this commit;
doc/failures.md, 66), schematic cells with the extracted section's wiring lumped (cells/wires.sp), beside
ten other simulations. The table was typed out by scripts/crossings_table.py from that run's values.csv.

| row | unit | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| ota_pm | deg | 82.96779 | 84.94806 | 84.49703 | 81.45801 | 84.29523 |
| ota_cm_pm | deg | 85.90187 | 88.33198 | 86.64425 | 84.86947 | 85.69936 |
| bias_start | us | 0.3945 | 0.2595 | 0.097 | 0.272 | 0.14 |
| ota_dc_gain | dB | 57.64073 | 50.95717 | 62.10177 | 61.07671 | 60.24396 |
| ota_op_vod | mV | 5.0179459254e-05 | 9.6112047876e-05 | 5.8609867737e-05 | 5.8531031799e-05 | 1.9596459677e-05 |
| ota_op_vocm | mV | 6.7789536711 | 0.32769636427 | 1.7997295245 | 6.6098510933 | 5.4743271589 |
| ota_slew | V/ns | 0.055652512327 | 0.072595448643 | 0.074015937783 | 0.06702324308 | 0.06286336232 |
| ota_idd | uA | 777.25946377 | 1095.6066792 | 849.11980284 | 798.0111704 | 820.44328843 |
| bias_vbp_psr | dB | 47.496432828 | 45.597509502 | 44.386782905 | 41.890509486 | 49.24154099 |
| bias_vbcp_psr | dB | 33.36887499 | 31.473055826 | 32.349988818 | 31.344979434 | 34.307913477 |
| vcm_psr | dB | 34.228994507 | 34.615833348 | 37.762851621 | 32.626347049 | 39.309433528 |
| vrefin_psr | dB | 30.289680133 | 29.603918796 | 36.099751111 | 28.375215355 | 34.93246482 |
| ref_settle | us | 0.45644111934 | 0.31381505724 | 0.25829635833 | 0.33610649797 | 0.49778821445 |
| vcm_level | % | 0.27659965658 | 0.30481609416 | 0.20062684944 | 0.28810792515 | 0.2134730144 |
| vcm_loop_pm | deg | 78.1915 | 75.8302 | 80.1339 | 77.6598 | 81.1254 |
| vrefin_loop_pm | deg | 92.8532 | 89.2568 | 95.2649 | 90.9267 | 96.1339 |
| vcm_psr_lowv | dB | 34.228994507 | 34.615833348 | 34.428809882 | 32.626347049 | 35.525223005 |
| vcm_level_lowv | % | 0.27659965658 | 0.30481609416 | 0.28235390007 | 0.28810792515 | 0.26374922499 |
| vcm_loop_pm_lowv | deg | 78.1915 | 75.8302 | 78.3174 | 77.6598 | 80.0073 |
| ref_settle_lowv | us | 0.45644111934 | 0.31381505724 | 0.2229004625 | 0.33610649797 | 0.51013554561 |
| bias_ok_time | us | 0.14968675496 | 0.064124216628 | 0.064172802593 | 0.17122224016 | 0.063932609897 |

Against the runs above on the sinks at L 0.5 (ota_loop 2026-12-25 08:48, bias_start 11:01): ota_dc_gain
at ff_lowv 50.96 dB against 51.09 (still the miss of crossing_ota_dc_gain), ota_slew 0.0557 V/ns at
ss_hot against 0.0563, ota_idd 1096 uA at ff_lowv against 1091, ref_settle_lowv at ff_rchigh 0.510 us
against 0.507 (crossing_ref_settle_lowv), ota_cm_pm 84.9 degrees at worst against 81.9 (the cmc gates'
larger capacitance), bias_vbp_psr 41.9 dB at worst against 38.4; every other row as before and met.
tgate and clkgen did not change and were not run again.
