Design review: cases from a second reading of the plan
======================================================

Three cases found by reading the plan and the specification, before any simulation. Each held for the
plan as written; each is handled in the benches and measurements as below, with a test that would catch
its return. The project's table of review findings R1 to R10 is doc/review.md.

1. The wake row timed only the last restart
-------------------------------------------

The plan's wake bench timed only the en rise after a 1 us drop. A 30 ns drop that left the bias, the
common-mode feedback or the references half collapsed, or a cold first start with vcm and vrefin fully
discharged, could take longer than 2 us and still pass, since the 1 us drop resets everything. The
requirement is 2 us from any enable.

Handled: benches/wake.sp times every en rise (cold, after 30 ns low ending just before a clk edge, after
1 us low), each with 2.5 us to settle, over an 8.7 us record; benches/post_wake.py prints each
(wake_cold_us, wake_short_us, wake_long_us) and wake_us, the largest. Test:
tests/test_meas_posts.py, test_wake_known_answer_worst_in_any_order (the slowest rise in each of the
three places is the one reported).

2. The image row at exactly 50.0% duty could pass while an allowed clock misses
---------------------------------------------------------------------------------

The clk pin allows 50 +- 0.2% duty: 93 ps of skew between alternate samples. A clock-generator path
mismatch that passes at 50.0% can miss -40 dBc at 50.2% of the same sign.

Handled: benches/post_image.py adds the image that the pin's allowed duty error makes on alternate
samples, pi x f x 0.002 x T (0.0033 at 11.2 MHz), to the measured image-to-signal ratio before it is
converted to dBc (worst case: the same sign). Test: tests/test_meas_posts.py, test_image_correction_adds
and test_image_known_answer.

3. A parabola through dB gains under-read a centre-frequency error
------------------------------------------------------------------

For two equal sections the response is -20 log(1 + d^2/b^2), so a parabola through the dB gains at
fc-1, fc, fc+1 MHz puts a true centre of 10.95 MHz at 10.91 MHz, inside the limit.

Handled: benches/post_response.py fits the parabola to 1/|gain| in linear units, which for two equal
sections is a parabola in frequency, so the vertex is the true centre. Test: tests/test_meas_vertex.py
(a centre shifted to 10.95 and to 10.45 MHz reads within 5 kHz; the dB fit is shown to miss).
