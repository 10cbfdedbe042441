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

Run of 2026-12-24, 00:40 to 00:55 UTC, commit e2e1659 (`make sweep-cnt`), with the sequencer as it was
then: one synchroniser flop before the counter. The sequencer now has two (doc/failures.md, 12), which
by its RTL releases every point one clk period (46.7 ns) later; the sweep was not run again after that
change. wake_us is the longest of the three en rises (cold, after 30 ns low, after 1 us low).

| cnt | wake_cold_us | wake_short_us | wake_long_us | wake_us (row: <= 2) | final gain, dB |
|---|---|---|---|---|---|
| 0 | 0.735 | 0.741 | 0.746 | 0.746 | -0.179 |
| 1 | 0.781 | 0.788 | 0.793 | 0.793 | -0.179 |
| 8 | 1.108 | 1.115 | 1.120 | 1.120 | -0.179 |
| 16 | 1.482 | 1.489 | 1.494 | 1.494 | -0.182 |
| 26 | 1.949 | 1.956 | 1.961 | 1.961 | -0.298 |
| 31 | 2.090 | 2.096 | 2.101 | 2.101 (misses) | -0.759 |

Each count adds 46.7 ns, as designed; cnt = 31 misses the 2 us row, as design review R7 predicted for
cnt >= 27; with the second synchroniser flop, cnt = 26 comes to about 2.01 us by that arithmetic (not
run). The cnt pins' description keeps cnt at most 16 for the 2 us row at every corner (wake at ss_cold
and cnt = 8: 1.31 us in the signoff run of 2026-12-24 00:36, also with one synchroniser flop). At cnt = 26 and 31 the record after the last rise is short for the
envelope, so the final gain read is still moving (-0.30 and -0.76 dB).
