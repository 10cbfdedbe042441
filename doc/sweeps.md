# Recorded sweeps (outside CI)

Make targets whose results are written down here, failures too. Each names its run. All at tt, without
mismatch (`--samples 0`), on the whole macro with its own sequencer.

## R1: clk duty (`make sweep-duty`)

Run of 2026-12-24, 00:40 to 01:06 UTC, commit e2e1659 (`make sweep-duty`; logs under build/sweeps/). fc
read 10.699 to 10.700 MHz at every duty.
image_dbc is the row's figure: the measured image-to-signal ratio plus the 0.0033 that the pin's
allowed 0.2% duty error makes at 11.2 MHz (benches/post_image.py); image_meas_dbc is the measured ratio
alone. At 49.8 and 50.2% the allowance is added on top of a real 0.2% error, so those two figures count
the duty error twice and are pessimistic.

| clk duty | image_meas_dbc | image_dbc (row: <= -40) | gain_db (row: within +-1) |
|---|---|---|---|
| 49.8% | -50.30 | -43.95 | -0.181 |
| 50.0% | -69.70 | -48.84 | -0.179 |
| 50.2% | -49.61 | -43.62 | -0.178 |
| 45% | -21.69 | -21.35 (misses) | -0.342 |
| 55% | -21.65 | -21.31 (misses) | -0.235 |

The 0.2% of the pin costs about 20 dB of image against an exact 50.0% and still meets -40 dBc; 5% off
is the cliff that design review R1 predicted (-21.7 dBc from the plan's arithmetic; -21.7 measured).
A duty-cycle corrector in clkgen is the planned extension for clocks outside the pin's 50 +-0.2%.

## R7: wake against cnt (`make sweep-cnt`)

Run of 2026-12-24, 08:14 to 08:31 UTC (`make sweep-cnt`, at tt, no mismatch), on the sequencer with
two synchroniser flops and its clock gated once ready, after the cnt pins of the bench environment were
mended (doc/failures.md, 30: the run before it, at 07:37, drove cnt = 8 as 15 and is not a result).
wake_us is the longest of the three en rises (cold, after 30 ns low ending just before a clk edge,
after 1 us low); 99 means that the final gain was not settled (spread over 0.1 dB, or final windows
that start before the envelope's last window outside the band) or was outside 0 +- 1 dB.

| cnt | wake_cold_us | wake_short_us | wake_long_us | wake_us (row: <= 2) | final gain, dB (three rises) |
|---|---|---|---|---|---|
| 0 | 0.781 | 0.795 | 0.799 | 0.799 | -0.185 |
| 1 | 0.828 | 0.841 | 0.846 | 0.846 | -0.185 |
| 8 | 1.155 | 1.168 | 1.173 | 1.173 | -0.184 |
| 16 | 1.529 | 1.542 | 1.547 | 1.547 | -0.191 |
| 26 | 99 | 99 | 99 | 99 (misses) | -0.380 |
| 31 | 99 | 99 | 99 | 99 (misses) | -1.102 |

Each count adds 46.7 ns (0.846 to 1.173 us over 7 counts), as designed. At cnt = 26 the wake would come
about 2.01 us after en by that arithmetic (design review R7 predicted a miss for cnt >= 27 with one
synchroniser flop, one count earlier with two); the bench reads 99 there by its final rule (design review V4):
the final windows, 2.0 to 2.5 us after each rise on that run's deck (2.5 us a rise; from commit 6ac5210 on, each
rise has 1.2 us + cnt clk periods and the final's 24 samples), do not hold a settled final when ready comes that late
(the post's log in the run folder was not broken down further). Either way the 2 us row is missed. The cnt pins' description keeps cnt at most 16 for the 2 us row at every corner.

The run of 2026-12-24 00:40 (commit e2e1659, one synchroniser flop) read 0.746, 0.793, 1.120, 1.494,
1.961 and 2.101 us at the same counts.
