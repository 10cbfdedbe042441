# Design failures

Each failure met while designing, what caused it and how it was mended. Newest last.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | switches | lvt transmission gate (nfet 4 um, pfet 8 um) reached 3.4 kOhm near 0.85 V at ss_cold, 1.62 V | at mid-rail both devices have about 0.1 V of overdrive at -40 C with body effect (design review R3) | summing plates moved to vrefin (about 0.5 V, the OTA's input common mode): every summing-side switch is one lvt nfet (nsw, 0.8 kOhm worst); plates at mid-rail signals use wider lvt gates (tgate_sig 6/12 um: 2.1 kOhm at ss_cold, still over the R3 row, pending) |
| 2 | ota | first folded cascode had 40 dB of DC gain | sinks and PMOS sources in triode | vbcn raised (weaker diode), PMOS sources widened, cascodes and input pair lengthened |
| 3 | ota | output common mode off by 17 to 25 mV | the bias replica (W 2.25 um) and the one-finger OTA device (W 27 um) fell into different model width bins; the tail sits at a larger drain voltage than its replica | OTA devices built of fingers of the replica's width (nf), 11 tail units instead of 12 |
| 4 | bias | duplicate device name (ngspice error) | a copied line | renamed |
| 5 | bias | start took 0.8 us | 5 to 10 uA branches slewing about 11 pF of OTA gate; a kick on vbp overshot to 5 mA and recovered slowly | OTA PMOS length 1.5 to 1 um (half the gate), a 20 uA vbp replica, 10 uA cascode branches, start-up kicks only on vbcp, vbn and vbcn |
| 6 | bias | bias_ok rose before the current was up | the PMOS side leads during start-up | bias_ok also held low while the start-up device is active, 0.2 pF on its detector node |
| 7 | cmfb | ss_cold settling error 0.44% (target 0.2%) | minimum-size connect switches made a slow doublet in the common-mode loop | connect switches four times wider, 72 fF sense capacitors: 0.19% |
| 8 | bias_start | the planted start-up fault voided the run instead of failing the row | a measure of bias_ok that could not succeed | a vector calculation that prints 99 when bias_ok never rises |
| 9 | bias | vdd - vbcp ripple rejection 24.6 dB against the 31 dB of design review R4 | a weak cascode-bias diode against its decoupling | a 10 uA diode and 2.5 pF to vdd: 33 dB |
| 10 | response bench | ngspice error in the deck's control block; the failed `let` kept the old value of its vector | a deck parameter used in the control block was not passed with .csparam | every parameter that the control block reads is a .csparam; the run is void on any error, so no stale value reaches a figure |
| 11 | response bench | the whole-macro response at tt did not finish within signoff's 30 minutes | `.tran 0.1n` makes 0.1 ns the largest time step: about 10800 points a simulated us, about 180 s of CPU a us | `.tran 0.5n` in every whole-macro bench (the step control still refines around each clock edge; the outputs are read 0.3 ns before an edge, where they are flat) and the KLU solver ([spice] options): 3800 points a us; the response at tt took 17.6 minutes and read fc 10.7003 MHz, gain -0.18 dB |
| 12 | seq | at tt the powerup run raised ready 404 ns after bias_ok, against the 420 ns (1 + cnt clk periods) of the powerup_ready row | clkgen opens its clock gate as bias_ok rises, so the first clkg edge came 0.2 ns after bias_ok's mid-swing, on the reset's release; it counted, and the counter took the single synchroniser flop s1 as its enable, so a late or metastable s1 could also reach five counter flops at once | a second synchroniser flop s2 in rtl/seq.sv; only s2 reaches the counter and the ready flop; ready now rises on clkg edge 3 + cnt after the release |
| 13 | powerup bench | at ss_cold the powerup run read ready as rising 1157 ns before bias_ok | the bench's logic probes started at vdd = 0.9 V; at -40 C and 0.89 V the cells do not work yet, and ready floated at 0.59 V (above half the supply) until the cells came to work at about 1 V, where it was driven low | the probes start at 1.28 V, the lowest supply at which the kit characterises its standard cells (ss, -40 C); a ready that is high there or later is still caught |
| 14 | psrr bench | in the first whole signoff run every psrr sample gave no value: the post stopped with "sample time outside the waveform" (7.1028 us asked, 7.1 us written) | a measuring window holds round(length / ts) samples from its first instant (meas/sampled.py, window), so its last sample can fall up to half a sample past the window's nominal end; the deck ended its record exactly at that end | the record runs 30 ns past the last window (benches/psrr.sp). The response deck's last window also ends at its record's end and reads only because of where its instants fall; the same margin there, or a window of only the instants inside [t0, t1], is still to do |
| 15 | signoff configuration | every whole-macro run outside the plain tt corner (other corners, 85 C) stopped with "schematic of seq: there is no file cells/seq.sp" | the sequencer's [[cell]] named only its netlist; runs judged on schematics look for each cell by the library's pattern cells/{cell}.sp | the [[cell]] seq also names its schematic, the same netlist of kit cells under build/seq/ |
| 16 | planted case of R5 | a first planted case, the ota_loop bench's DC closures cross-wired on both sides (positive feedback), did not rail the OTA: the operating point stayed balanced (offset 7e-9 mV) and the bench gave its phase margin | the circuit is symmetric, and .op finds the balanced (unstable) solution of a latch | the planted case drops the closure's level shift on one side instead: 0.4 V inside the loop, offset -395 mV at tt, and the bench gives no phase margin |
| 17 | switches | tgate_sig with the nfet widened first (2.5 times, pfet unchanged) read 1703 Ohm at ss_cold on the tgate bench, against 850 | over the upper part of the swing (1.0 to 1.2 V at 1.62 V) the nfet has almost no overdrive and the pfet carries the switch | nfet lvt W 20, pfet lvt W 30 L 0.35: 769 Ohm at ss_cold, 246 at tt, 124 at ff_hot (`signoff sim tgate`, 2026-12-24) |
| 18 | psrr (design review V1, cause confirmed) | psrr_fc 33.1 dB on mismatch sample 2 at tt (the worst of the first four samples of that run; old bias cell, tgate_sig of row 17) | run again outside CI with vcm and vrefin fed from ideal sources (0.895 V and 0.502 V inside the macro, sample 2's deck otherwise unchanged): 39.1 dB, psrr_1m 49.8 dB. The references carried about 6 dB of the tone; what is left comes in by other paths (the PMOS bias lines, the clock swing), not broken down | vcm and vrefin decoupled to vss only, behind the string's own resistance, with a timed fast charge at en (rows 19 to 23); the rejection of each reference is a bias_start row (vcm_psr, vrefin_psr) |
| 19 | bias | an lvt pfet (W 4, L 0.35) beside the nfet in the vcm tap switch of the fast charge held vcm 2% high at ff_hot | off, it leaks about 240 nA a um with 1 V across it at ff_hot | the tap switches are single nfets (they carry only the charging current) |
| 20 | bias | the divider's top switch, L 0.15 W 100, drew 3 uA in power-down at ff_hot | an off regular pfet of L 0.15 leaks about 57 nA a um with vdd across it at ff and 85 C | L 0.35, W 20 (3.5 mV drop at tt); the other pfets that rest off with vdd across them are L 0.35 too |
| 21 | bias | separate fast dividers for vcm and vrefin stepped the references by +2.2% and +6% as they let go | their ratios differed from the slow string's | one fast string with the slow string's ratios, trimmed against it with its bottom switch included |
| 22 | bias | the end of the fast-charge pulse took 0.2 to 0.6% off the references | channel and overlap charge of the tap switches (W 4 on vrefin) | vrefin's tap W 1.5; the fast string sits 0.18 to 0.26% high while on, so the pulse's end leaves both within about 0.15% |
| 23 | bias | the end of the fast charge left a step that moved with mismatch between the two strings | w 0.35 high_po strings mismatch more than the step budget allows | the slow string at w 0.69 (half the mismatch for the same ratio) |
| 24 | ota_loop bench | the first slew figure, the largest slope of the 0.3 V step's response, read 0.055 V/ns at tt, at the very first instant of its window | that step does not steer the whole tail: its response is near linear, so the figure was a slope of the settling, not a slew | a second step with three times the charge steers the tail; slew is the mean slope from 20% to 60% of each side's excursion: 0.058 V/ns at tt, 0.039 at ss_cold, 0.080 at ff_hot, under the plan's 0.08 (signoff/pending); the first figure stays printed as step_slope_v_ns |
| 25 | ota_loop bench | the second step's run stopped on "RHS invalid" (the step's current was not defined) | an ngspice vector made with let before a tran is out of reach once the tran's plot is current | the current is kept in a control variable (set) before the first tran |
| 26 | clkgen bench | with the planted ring slip, the clkgen run gave no value at all instead of failing its errors row | the bench printed each failed check as a line starting with "error:", which voids a run | the lines start with "check failed:"; the count goes to errors |
| 27 | powerup bench | powerup cost about 240 s of wall time a simulated us against about 75 for the other whole-macro benches; at ff_hot it took 18 minutes in one CI run and did not finish within signoff's 30 minutes in another | the clock, the cnt pins and the input tone were held at their full levels while the macro's vdd ramped from 0: they forward-biased the input junctions and left the logic half powered, and the solver crawled through the ramp. The first 1.2 us of the tt deck took 416 s of CPU as it was and 80 s with the clock, the cnt pins and the inputs scaled with the ramping supply (ngspice alone, outside CI) | the logic that drives clk and the cnt pins swings to a rail of its own in benches/macro_env.sp (vlogic), which powerup ties to its ramping supply and the other benches to {vdd}; powerup's input tone scales with the supply as a mixer on the same rail would |
| 28 | psrr bench | every psrr sample stopped on "Undefined parameter [pi]" and gave no figure | the logic rail's source line had been put between the supply's B-source line and its continuation lines, so the continuations (with the 10.7 MHz tone and its {pi/2}) joined the wrong element | the logic rail sits above the supply's comment and the B-source is whole again; the psrr figures 42.2 to 50.7 dB recorded before were made with the deck before the logic rail was added |
| 29 | clkgen in the whole macro (pd, psrr) | pd at ff_hot did not finish within signoff's 30 minutes, and psrr's mismatch samples at tt did not either (both had taken 3 to 11 minutes before clkgen's power-down header) | vddd, the rail behind the power-down header, floated in power-down: it sat where the header's leakage met the gates', and the solver took about 40 Newton iterations a timepoint and rejected a quarter of them. The first 0.1 us of pd at ff_hot (all power-down), ngspice alone outside CI: 1884 timepoints, 74187 iterations, 369 s as drawn; 251 timepoints, 906 iterations, 5.4 s with vddd held at vss (339 timepoints, 11438 iterations with the header held on; 251 and 845 with a 1 TOhm shunt on every node) | an nfet that okb turns on holds vddd at vss in power-down (cells/clkgen.sp, XHD), so no node of clkgen floats; the off header's leakage (7 nA at ff and 85 C) is the price |
| 30 | bench environment (every whole-macro bench) | `make sweep-cnt` read wake 1.50 us at cnt = 8 and 99 (final gain -1.10 dB) at cnt = 16, 26 and 31 at tt; the sequencer's netlist alone, in ngspice, raised ready 3 + cnt edges after its release | the cnt pins' B-sources read `v(vlogic) * {expression}`, and under ngbehavior hsa ngspice takes a brace in a B-source as bare text, so the product bound to the first term only: cnt = 8 drove 01111 with pins at up to 6.4 V (seen on the pins and the counter's bits in a 1.3 us run of the wake deck, outside CI). Every whole-macro run since the logic rail was added ran at cnt = 15 | parentheses round each brace; tests/test_bench_env.py reads the env's own lines in ngspice for seven counts and shows that the bare form fails |
| 31 | response bench | response at tt did not finish within signoff's 30 minutes in a CI run (ss_cold took 14 and ff_hot 20 minutes), nor at the crossings ff_lowv and ff_rchigh | not fully found: a numerical trap of the solver from about 0.36 us on, once clkgen runs. The tone's phase was held on a node (Bph) that grows to 600 V over the record, so its Newton tolerance (0.1% of the value) grows to 0.6 rad. The first 0.6 us at tt, ngspice alone outside CI: not done after 5 minutes as it was; 30.5 s with the phase taken inside the input sources; 24.7 s with clkgen's vddd clamp (row 29) left out | the phase is computed inside each input source, and no node holds it; the clamp stays (it is what keeps power-down from floating) |
| 32 | switches as drawn | folded as drawn, tgate_sig's nfet (10 fingers of 2 um) read 887 Ohm at ss_cold and nsw (4 of 1 um) 1159 Ohm at ss_hot, against 769 and 940 as the schematics' single fingers, and nsw_ron missed at ss_hot (ss, 1.62 V, 85 C) even as one finger | the schematics gave each switch one finger where the drawing folds it, and the model's narrow fingers are weaker; at ss_hot the lvt nfet loses more to the hot mobility than it gains from the lower threshold | the schematics carry nf and the folded devices' junctions; tgate_sig's nfet 10 x 3 um (803 Ohm at ss_cold), nsw 6 x 1 um (768 at ss_hot, 727 at ss_cold; benches/tgate.sp at the corners and crossings) |
| 33 | extracted section in the whole macro | response at tt on the section as extracted did not finish within signoff's 30 minutes (12 minutes on the schematic) | Magic extracts each drawn finger as a MOSFET of its own: 996 in a section where the schematic has its devices as one instance each, and ngspice's device evaluation grew with them (the section bench's first 0.6 us: 52.9 s against 14.1 s on the schematic, ngspice alone with rusage, outside CI) | the whole macro simulates signoff's extraction with each device's parallel fingers merged into one instance of nf fingers (scripts/merge_fingers.py, `make`): 14.6 s for the same 0.6 us; the section bench reads the same gain on both netlists within 0.01 dB |
| 34 | OTA in the extracted section | on the extracted section the section alone read -0.49 dB at tt and -0.66 at ss_cold (section_gain: -0.5 to +0.5), and the whole macro -1.13 dB and fc 10.609 MHz at tt, with window drifts up to 0.16 dB | the extracted wiring (about 190 fF an output, 130 to 190 fF a capacitor plate, against 20 and 3 to 22 fF estimated) slowed the OTA's loop, so it no longer settled in a 23.36 ns phase (about 41 ns to 0.2% at tt in ota_loop); grounding every coupling capacitor of the extraction moved the section's gain by 0.07 dB only, so the load and not the coupling was the cause | every OTA device 5/3 as wide, in whole fingers at the same current density (about 820 uA at tt): the section alone -0.12, -0.16, -0.11 dB at tt, ss_cold, ff_hot, drift under 0.05 dB (`signoff sim signoff/section.toml section`, 2026-12-24); ota_idd, the plan's 500 uA, now misses at every corner (signoff/pending) |
| 35 | references in the running macro | on the extracted section, psrr_fc read 25 to 27 dB on all 8 samples, the passband gain in psrr's last window -0.25 to -3.2 dB from sample to sample, and the response's windows drifted by up to 1.6 dB (CI run of 2026-12-24 16:34, ended by hand once these were read) | the outputs' common mode sank from 0.85 to 0.50 V over the record: vcm and vrefin themselves fell (one section alone: vcm 0.91 to 0.75 V, vrefin 0.51 to 0.42 V in 2 us), because the sections draw a net DC current from them (each opening switch leaves its channel charge on the plates, which the next phase hands to a reference: about 3.5 uA a section), and the string's 46 kOhm could not hold them; the schematic showed the start of the same droop (0.85 to 0.79 V in 1.5 us), which the whole-macro rows had not caught | a unit-gain five-transistor buffer for each reference after the string's tap, with a reservoir at each output and the fast-charge taps on both (cells/bias.sp): vcm holds at 0.879 V and vrefin at 0.533 V from 0.5 us on in the section bench at tt; every bias_start row met |
| 36 | supply coupling of the drawn section | with the references mended, psrr_fc was still short on the first extraction; the extraction gave the summing node sn 7.2 fF to vdd against sp's 1.0, and outp 17.7 fF against outn's 11.2 | the section's bottom bus ran sn and outp beside vdd, and vdd came down across the bus to the switch columns; inside the OTA srcp ran beside vbcp and srcn did not (62.7 against 54.0 fF to the supply lines), so a supply tone reached the two sides unequally and turned differential | the bottom bus reordered (sp and sn between quiet lines, vdd, vbp and vbcp at the edge), the columns' vdd on a line of its own above them, the input-plate joining switch drawn as two halves, one in each side's column, the CMFB's second column mirrored, the OTA's source tracks alike: every p/n difference of coupling to the supply lines under 0.13 fF; psrr_fc 36.9 dB worst of 8 (signoff/pending) |
| 37 | capacitor array as drawn | with no input the extracted section's output held a fixed tone at fs/3 (14.27 MHz): 1.59 mV at the section's output at the end of each phase, about 0.55 mV at the macro's output, where it fell inside the 0.5 us Hann windows of psrr at 10.7 MHz and the 0.6 us window at fc+5 MHz (their drifts up to 10 dB and 0.44 dB) | the capacitor map mixed the three arrays in every column half, so the top-plate tracks that run side by side in a column's channel coupled array A's summing plates to B's over other lengths than B's to C's (4.9, 10.9 and 17.7 fF between C of one side and C of the other side of the array before it): a path mismatch. Found by symmetrising the extracted netlist's coupling capacitors over the three rotations of the arrays (the pattern fell to 0.009 mV; the devices of the three arrays were already alike) and then each kind of coupling alone: the top plates' coupling between arrays carried most of it | a map built, not searched (layout/capmap.py): every column half holds one array's four units, every array the same four patterns, so each array's tracks meet only its own, all three alike; the centre column's odd C units of the three arrays run between vss shields in a wider channel. Coupling between the arrays' C summing plates 1.0 fF or less; the fs/3 tone at the section's output 0.40 mV (section bench at tt with no input, outside CI). The CMFB's outp spine ran beside its columns' gate pads and outn's did not (p0, p1, p2 to outp 2.2, 3.1, 3.5 fF, to outn 1.8); the CMFB's spines now start with vss, which did not move the tone. The rest, about 0.3 mV, comes from differences of 0.01 to 0.04 fF between the phase lines' coupling to the plates of sides p and n |
| 38 | psrr and response benches | with the arrays' fixed tone at fs/3 made small (37), a run of psrr on the extraction with its coupling made alike over the three arrays by hand (outside CI) still read psrr_fc 37.9 dB, and the response's fc+5 MHz window drifted 0.31 dB at tt | psrr's 0.5 us Hann windows at 10.7 MHz (1.8 bins from 14.27 MHz) and the response's 0.6 us window at 15.7 MHz (under a bin from it) took in whatever the three paths leave at fs/3 and at fc +- fs/3, which mismatch makes on every sample; at fc+5 MHz the two tones' beat read as the window's drift | psrr's windows at fc are 24 samples long and rectangular, so fc = fs/4 and every product of the three paths (multiples of fs/12) lie on whole periods of each half; the response fits each tone together with the tone at fs/3, in windows whose halves hold a bin between the two (0.8 us at fc+1, 1.5 us at fc+5), and fc-5, which follows the 8 times larger fc+1, settles 1.3 us. The post scripts refuse a window too short for this. With the new map (37): psrr_fc 48.5 to 50.8 dB on the first 4 samples at tt, response_settled 0.030 dB at tt (`signoff sim`, 2026-12-24, outside CI) |
| 39 | response and wake benches (CI time) | in the CI run of 2026-12-24 23:23 (run G, 8 runs side by side) the response took 1112 to 1138 s a corner for 10.4 us and wake 769 to 824 s for 8.7 us; on a machine 1.5 times slower the response took 1705 s, 95% of signoff's 30-minute time-out | the response played its five tones one after the other, each with its own settling (1 to 1.3 us) and window; wake ran at a 0.5 ns step limit though its rows read a 1 dB band and a 0.1 dB spread | the response plays fc alone through the wake-up, then two pairs, fc-1 with fc+5 and fc+1 with fc-5, chosen so that no tone's image (fs/2 - f: fc+-1 mirror onto each other, as do fc+-5), no product of the three paths (f +- fs/3) and no second- or third-order product of the pair lands on the other tone; each tone is fitted beside its partner and the paths' tone at fs/3, and each window opens 1.0 us after its step (the ring-down about fc at 3.4e-3 of the output before, under 0.6% of fc+-1's output). At tt the five-tone deck and the new one agree within 0.01 dB on every gain (fc 10.661 and 10.661 MHz, gain -0.117 and -0.117 dB, atten_lo 23.058 and 23.048, atten_hi 23.183 and 23.182; 963 s against 584 s, `signoff sim signoff/tyrian.toml response --corner tt`, 2026-12-25, other runs sharing the machine), and at ff_hot the fc-5 window's drift fell from 0.068 dB (run G) to 0.0002 (largest 0.016 dB, at fc+5). A 2 ns step limit was tried on both: on the response (at tt, with 1.3 us settling) it moved the gain by 0.020 dB for 12% less time and is not used; on wake at ss_cold it gave the same wake times (1.342, 1.355, 1.360 us) and finals 0.04 dB apart in 17% less time, and is used |
| 40 | section as drawn (fc) | the whole macro's fc read 10.647 to 10.661 MHz on the extracted section (ss_cold, tt; run G) against 10.700 on the schematic: 0.5% low, inside fc's +-2% but the first figure to move when the section was drawn | each phase leaves a residue of the previous sample on the output. The section bench now fits its ring-down after the release from reset as v(n) = a1 v(n-1) + a2 v(n-2) (a1 and a2 fitted, not compared to the ideal 0 and -9/13; the settled window's steady state taken out, so the input's path does not enter; meas/residue.py): a1 = 1.01% at tt, 1.38% at ss_cold, 1.11% at ff_hot on the extraction (Magic's own netlist 0.99, 1.37, 1.13%), -0.03 and -0.01% on the schematic, which has no wiring. The poles turn from fs/4 by about a1/(2r) rad: 10.659, 10.643, 10.655 MHz, within 0.004 MHz of the macro's fc at tt and ss_cold (doc/extraction.md). Not the OTA's settling: with every OTA current device 1.7 times the fingers on the same extraction the residue stayed (1.02% at tt, 1.37% at ss_cold) while the gain rose by 0.06 to 0.08 dB. It is the wiring's coupling from nodes that hold v(n-1) at a phase's start into the summing side of that phase: the summing network (sp, the integrating array's C and CD summing plates, the dumping CI's) is charge-isolated through the phase, so a coupling capacitance to the output, which starts the phase at v(n-1), or to the CD output plate being reset from v(n-1), puts Cc v(n-1) into it, a1 = Cc / (C + CD). The extraction holds 4.5 to 4.9 fF of such coupling a phase (own side less the other side, averaged over the two sides), 0.65 to 0.71% of C + CD at tt (13 units of 53 fF); moving those 130 coupling capacitors to vss in a copy of the tt run's netlist (ngspice alone, outside CI, 2026-12-25 05:05) read 0.31% and poles at 10.687 MHz, so they carry 0.69 points of the 1.01; at ss_cold the same read 0.78% (from 1.38), so they carry 0.60 points there, where C + CD is larger (61 fF a unit). Not traced: the rest, 0.31% at tt and 0.78% at ss_cold, which grows at the slow cold corner and is not in the schematic (the OTA's strength does not move it) | not mended: fc holds its +-2% at every corner. The section bench prints the residue (residue_pct, residue_drift_pct, pole_mhz, pole_r2) at every corner, so a change of the drawing that moves it shows. The lever is the drawing: the output and CD output-plate tracks kept away from the summing-side tracks, or a shield between them |
| 41 | OTA slew (third attempt) | ota_slew 0.047 V/ns at ss_cold against 0.08 with the OTA 5/3 as wide; a copy with every current device at 1.7 times its fingers read 0.072 at ss_cold and 0.103 at tt, with ota_idd 972 and 1391 uA (`signoff sim signoff/tyrian.toml ota_loop` on the copy, 2026-12-25) | a folded cascode slews with half its tail, a quarter of its supply current, into the section's load of about 3.1 pF an output, of which the extracted output wiring is only 214 fF; the larger devices load the outputs themselves, so the slew grew 1.53 times for 1.7 times the current, and 0.08 V/ns at ss_cold needs about twice the current, about 6.6 mW of active power at tt against the 6 mW row | not kept (signoff/pending, ota_slew and ota_idd): the OTA stays 5/3 as wide. The slew and current budgets of the plan cannot both hold with this load; the residue of row 40 does not come from the slew |
| 42 | bias (bias_ok) | bias_start at tt on 32 mismatch samples of a seed CI does not use: bias_ok 0.1 to 0.43 us after en on 30, 0.97 us on one and never within its 2 us window on one; in a whole-macro run of another such sample bias_ok rose 1.29 us after en, with vbn and vbp settled for a microsecond, and the wake missed its 2 us (design review W9) | the good-detector compared the reference against a replica multiplier that equilibrates at 85% of the design current: a 15% overdrive, which the mismatch of the detector's devices eats, and with a net pull-up of a fraction of a uA near it the 0.2 pF detector node took hundreds of ns to flip. A DC sweep of the detector's devices put its trip point at 85 to 91% of the design current over the corners and crossings | the detector's pull-up is 1.4 times its half copy (W 7 against 5): it trips at 40 to 62% of the design current over the corners and crossings (DC sweep), far from both the design current and zero, and near the design current its pull-up has about twice the pull-down's current; rows bias_ok_time (every corner) and bias_ok_mismatch (30 samples) |
| 43 | bias (reference buffers) | at the crossings vcm_psr read 12.5 dB at ff, 1.62 V, 85 C with low resistors and 13.4 dB at ss, 1.62 V, -40 C with low resistors (row 20), vcm sat 46 mV under its tap, vrefin 114 mV over its; vcm sat 1.6% under vdd/2 even at tt (design review W1) | the single-stage buffers had 21 and 15 dB of loop gain at tt and none at ff, 1.62 V, 85 C: vcm's plain W 4 L 1 pfet mirror took 1.36 V of the 1.62 and left its pair's input device in triode. A single stage also leaves about 1/gm of its pair at its output (2.6 kOhm), so the sections' DC draw of about 7 uA takes vcm 17 mV (2%) down, however much gain it has (.op with the draw as a resistor, outside CI) | two-stage buffers (lvt pfet pair, lvt nfet mirror, lvt nfet common-source output on a pfet source from vbp, Miller 4 pF with 5 kOhm in series); the bench now loads each reference with the sections' DC draw, and with their switched capacitance as a mean resistance in the loop's AC: vcm within 0.20 to 0.31% of vdd/2, phase margins 76 to 81 degrees (vcm) and 89 to 96 (vrefin), vcm_psr 31 dB or more at every corner and crossing (rows vcm_level, vcm_loop_pm, vrefin_loop_pm and their 1.62 V copies) |
| 44 | bias (power-down) | bias_start's power-down current read 0.95 uA at ff, 1.62 V, 85 C and 1.27 uA at ff, 1.98 V, 85 C with high resistors (design review W7) | the vrefin buffer's lvt pfet tail (W 50), its gate at vdd in power-down, still leaked into the pair whose gates were parked at vss | every pfet source of both buffers (the tails and the output stages' sources) sits under a regular pfet switch (L 0.35, gate enb) that cuts it in power-down; pd reads its current over two later windows and prints their difference (pd_settled) |
| 45 | bias (fast charge with the two-stage buffers) | with the two-stage buffers on the fast string, the references reached 0.5% of their value 1.2 us after en at tt; with the first stage's output joined to the mirror's own diode during the pulse, 0.90 us at tt; with a second string for the outputs, 0.59 us at ss_cold | left free during the pulse, the first stage's output was pulled up through the compensation capacitor as the fast charge raised vcm, and the output device sank the fast string's current; the sections' DC draw (7 uA) pulled the fast string's taps about 4% down through its 4 kOhm, and the slow string's RC then held the taps for most of a microsecond; joined to the mirror's own diode the stage became positive feedback (the diode's current follows the reference through the pair), and vrefin stood 12% high at the end of the pulse at ss_cold | a second fast string (w 7) for the buffers' outputs, the taps alone on the first; during the pulse each first-stage output is joined to bq, a replica of a mirror diode at its balanced current from vbp, so the output stage is neutral and the compensation capacitor charges to its running voltage: ref_settle 0.33 us at tt, 0.29 at ff_hot, 0.49 at ff, 1.98 V, 85 C with high resistors, 0.56 us at ss_cold (row 0.5: signoff/pending; the references then trail a bias that is itself still settling, bias_start 0.42 us there). A fourth try, the output devices cut from the reference during the pulse, read 0.57 us at ss_cold and was not kept |
| 46 | bias_start bench (the buffers' loops) | the first reading of the loops gave a phase margin of 0 at ss_cold (vcm) and ff_hot (vrefin) on buffers whose transient settled | T = H/(1 - H) from the follower's closed-loop response H = v(ref)/v(tap) is the loop gain only where the first stage's common-mode rejection exceeds it: the follower's input common mode moves with its signal, and H read 1.0016 at 10 Hz at ss_cold, so T turned negative (phase 180 degrees) at low frequencies, where meas/loop.py had refused a loop whose low-frequency phase was far from 0 | the margin is read at the loop's last fall through 0 dB only, its phase taken modulo a turn into (-360, 0]; a known-answer test with a common-mode error of 0.16% at low frequency |
| 47 | bias_start bench (.op) | with the two-stage buffers, the bench's .op under KLU fell into the bias's zero state (i_design -12 uA), and the .op of the loop's AC after its alters fell back to a transient op that left the fast-charge pulse on (the buffers' loops open: no loop gain at all) | a nodeset on the beta multiplier's two nodes alone no longer led the solver to the running state; a transient op starts from zero, where the timer's pulse is on | the .nodeset also sets the timer's nodes to their run-out state (pulse off, start-up let go); every .op of the bench then converges by gmin stepping to the running state (a nodeset on the bias lines and the buffers' nodes as well made it fail again, so they are not set) |
| 48 | psrr bench (design review W3) | psrr_fc read the worse of the two supply phases 90 degrees apart, which is up to 3 dB above the rejection at the supply's worst phase (the review measured 43.50 dB at the worst phase of a sample printed as 43.80) | at fc = fs/4 a rising/falling asymmetry folds the tone's mirror onto it: Y = A S + B S*, so the output depends on the supply's phase, and two phases 90 degrees apart straddle the worst one | the two windows' phasors, on absolute time, give A S = (Ya + j Yb)/2 and B S* = (Ya - j Yb)/2 (meas/tone.py); psrr_fc_db is the worst phase, abs(A S) + abs(B S*), and psrr_fc_mirror_db prints abs(B/A). Sample 1 of CI's draw: 51.88 dB at the worst phase against 52.47 for the worse of two, mirror -11.0 dB (doc/psrr.md) |
| 49 | psrr bench (design review W4) | the windows at 10.7 MHz drifted 1.67 dB (phase a) and -3.65 dB (phase b) between halves on sample 1 of CI's draw (run G's deck) | not a slow ramp: a straight line (and the paths' products) fitted beside the tone in each half moved the drifts by 0.2 to 0.9 dB only, and the output's mean moved by 0.006 mV a us. The tone itself was still moving: the window after the 1 MHz segment opened while vcm recovered from that tone (864 to 868.6 mV, tau about 0.35 us: vcm follows a 1 MHz supply tone with 12 mVpp, 13 dB of rejection) and the supply's coupling at fc follows that operating point (row 51); after the phase step the output at fc overshot by 30% and settled over about a microsecond, slower than the cascade's envelope (tau 127 ns), cause not found | the supply tone at 10.7 MHz first, while the macro wakes, its windows 1.2 us after the tone starts and 0.88 us after the phase step; the 1 MHz segment after them; a line and the paths' products fitted beside the tone at fc; a row on the drift of the windows that make psrr_fc (psrr_settled, 1 dB). Sample 1: drifts 0.59 dB (phase a), -0.19 dB (phase b), 0.03 dB (gain), doc/psrr.md |
| 50 | psrr bench (design review W2) | psrr's CI runs took 810 to 882 s (run G), over the 800 s that keeps a run under two thirds of signoff's time-out on the slower machine | a 7.95 us record at a 0.5 ns step limit, four segments in series | (open) a 2 ns step limit read the phase-b window 3.0 dB and psrr_fc 2.7 dB apart from 0.5 ns on the same sample and deck (T2n against T05, doc/psrr.md), so the step stays; of the superpositions tried, two misread (rows 51, 52); the one kept runs the 1 MHz supply tone beside the input tone, from 0.9 us after it starts (gain within 0.005 dB of the series deck): the record is 6.84 us against 7.98, 731 s for one sample at tt with 4 to 7 other runs on the machine (836 s for the series deck of 7.78 us, run G's deck 703 s at a lighter load; doc/psrr.md). At run G's 101 to 110 s a us that is 690 to 755 s: under 800, not well under; no run was made alone |
| 51 | psrr bench | the 1 MHz supply tone run beside the 10.7 MHz one (to shorten the record) moved the 10.7 MHz readings by up to 7.6 dB (phase a 55.46 to 47.91 dB, phase b 52.47 to 55.90 on the same sample) | the supply's coupling into the differential output at fc depends on the operating point: with the 1 MHz tone on, vcm swings 11 mVpp at 1 MHz, the output at fc grew from 0.084 to 0.198 mV and grew sidebands at fc +- 1 MHz of 0.06 to 0.07 mV, under a bin from fc in a 24-sample window | not kept: the two supply tones in series |
| 52 | psrr bench | the 1 MHz supply tone run beside the input tone, its window opening 0.3 us after the input tone starts, read psrr_1m 80.1 dB and drifted -18.6 dB between halves (the same sample read 73.6 dB, drift -0.37, in run G's deck) | the input tone's envelope was still about 30% short of its final value there ((1 + t/tau) exp(-t/tau), tau = 127 ns), a 0 dB tone changing under a window whose own tone is 70 dB down; fitted beside as a steady tone, its change leaked into the 1 MHz reading | the 1 MHz window opens 0.9 us after the input tone starts (the envelope within 0.7%): 76.5 dB, drift 3.4 dB on the same sample, where the 1 MHz output (10 to 25 uV) wanders with the references in every arrangement tried (70.8 to 76.5 dB); its drift is printed and gates nothing (doc/psrr.md) |
| 53 | psrr bench on the wider draw | sample 12250001 of the wider draw (make mismatch-wide) drifted 8.0 dB in the phase-a window, and read psrr_fc 42.7 dB with a mirror as large as A (abs(B/A) -0.3 dB) | the sample wakes late: the output at fc still rang at 3.4 mV 1.2 us after en and settled only at about 2.0 us, and the phase-a window opens at 1.81 us, 1.2 us after a normal release; a late bias_ok (design review W9) delays the release | (open) psrr_settled fails such a sample rather than passing an unsettled reading; W9's good-detector is the cure at the cause, a later phase-a window the bench's own (it lengthens the record, design review W2) |
| 54 | bias (references' settling at ss_cold) | ref_settle 0.562 us at ss_cold against 0.5 (0.33 at tt), after four tries on the fast charge (row 45) | vrefin set it, leaving the 0.5% band last on its high side (0.56 us; vcm on its high side too, 0.53). vbp carries about 10 pF of OTA and buffer gates: its 20 uA replica slewed it down from vdd at about 2.8 V/us and then settled it with a time constant of about 40 ns, so when the pulse ended (0.36 us) vbp was still 15 mV from its value (the OTAs' current 17% short). The buffers' output stages run from vbp, so while it moved they were not neutral, and the weak fast string (about 3 kOhm behind each reference) let vcm and vrefin rise to 1.3 and 3.5% high before the pulse ended, 2.3 and 5.9% just after it; the loops then took them back with a time constant of about 50 ns (a waveform run of the bench's ss_cold netlist, doc/bias.md) | a boost on vbp during the pulse: three more copies of its whole replica (sink, cascode, PMOS source at the replica's current density, 60 uA at tt) joined to vbp by a switch at each end. Four times the current at four times the width slews vbp four times as fast at the same level: ref_settle 0.41 us at ss_cold, 0.35 at tt, 0.30 at ff_hot (0.41, 0.34, 0.31 at 1.62 V), met at every crossing at its own supply (0.256 to 0.496 us) and missed only at ff_rchigh at 1.62 V, 0.507 us, where the RC-timed pulse is longest (`signoff sim benches/crossings.toml bias_start` at the eight corners, 2026-12-25 11:01; signoff/pending, crossing_ref_settle_lowv); the steady state does not change (doc/bias.md) |
| 55 | bias (vbp boost, its switches) | in waveform runs of the bench's ss_cold netlist (doc/bias.md), the first boost (PMOS side opened by a pfet on fx, sink side by an nfet on fc) read ref_settle 0.47 us at ss_cold, vcm 0.54% low 90 ns after the pulse; with the PMOS side on fcb, an inverter of fc, the bench's .op at ff_cold failed every gmin and source step for the loop's second AC and fell back to a transient op that left the pulse on (loop phase margins 0); a boost with its own diode joined to vbp by a transmission gate lost the .op at ss_cold and tt the same way; with the sink side on a regular pfet (W 20 L 0.15) on fx, vbp stood 86 mV high through the pulse at ss_cold and ref_settle read 0.64 us | fx, a NAND output with a slow rising edge, opened the PMOS side an inverter's delay before fc opened the sink side, which for those ns pulled vbp down alone (6 mV low 40 ns later). A switch gate that the bench's .nodeset does not fix (fcb), or a node left to float between two open switches, gave the solver a path to the bias's zero state; the transmission gate also sat at mid-rail, where both its devices are weak at ss_cold. A regular pfet with its source at vbp has 0.83 V of gate-source voltage at ss_cold, too little for 60 uA with the cascode in saturation | both ends open on fx, the PMOS side through a regular pfet in its cascode's drain, the sink side through an lvt pfet (W 20 L 0.35) in its cascode's drain: one edge, one nodeset node, the .op found by gmin stepping at ff_cold (an .op-only copy of the bench's deck, 0 failed steps); ref_settle 0.41 us at ss_cold, 0.35 at tt in the waveform runs |
| 56 | bias (vbp boost, its sink) | with three copies of the replica's NMOS cascode (W 30 L 1) in the boost, ref_settle read 0.42 us at ss_cold and vbp stood 3.4 mV high after the pulse; without a cascode, 0.45 us (the same waveform runs) | at the end of the pulse the cascode's source and drain fall to vss and its channel takes its charge from vbcn (10 mV down, slow to recover through its weak diode), which moved the replica's sink and vbp; without a cascode the sink's drain sits at vbp, and its channel-length modulation held vbp 6 mV below the replica's level during the pulse | a small cascode (W 10 L 0.5 in 2 fingers): vbcn does not move at the end of the pulse, vbp steps about 2 mV (the level of the replica, whose cascode lines are still settling), ref_settle 0.40 us at ss_cold in the same waveform runs (on the fcb switches of row 55) |
| 57 | psrr on the wider draw (design review W10) | the worst sample of the wider draw, 12250024, read psrr_fc 40.62 dB, 0.6 dB over the row and 5.4 under the 46 aimed at, with a mirror abs(B/A) of -8.7 dB | no single path: made quiet one at a time on copies of signoff's deck (doc/psrr.md, runs p0 to p13), clkgen's supply (the phase lines' levels and edges) carries 0.094 + 0.129 mV at the output (46.9 dB alone, nearly all of the mirror), the bias lines' own tone 0.119 + 0.036 (50.1; vbn and vbcn 0.113, vbp and vbcp 0.084, 65 deg apart), the OTAs' own supply pins 0.079 + 0.023 (53.7), the rest of the sections' vdd (n-wells, wiring capacitance to vdd) 0.084 + 0.013 (54.2), vcm and vrefin 0.026 + 0.027 (59.4); the first four add within about 40 deg, and the first section carries about two thirds | (open) each part made quiet alone gains 2 to 5 dB (clkgen quiet 45.45, bias lines ideal 44.03), so 46 dB needs at least two of them (clkgen quiet with ideal bias lines read 48.01 dB, drifts 1.70 and -1.24 dB); the bias lines' decoupling measured in row 59; clkgen and the OTA not tried; clkgen's part is its lines' levels (47.3 dB alone) partly cancelled by its edges' timing (51.1) |
| 58 | psrr diagnosis (design review W10) | the references were the first suspect: the first section's differential tone was about 4% of the outputs' common-mode tone, which follows vcm (doc/psrr.md, read on the earlier buffers) | refuted on sample 12250024: with vcm and vrefin ideal DC sources the outputs' common-mode tone fell from 2.67 to 1.04 mV and psrr_fc read 40.24 dB against 40.62 (run p4); the differential tone does not come through the outputs' common mode | vcm's rejection is not the lever for psrr_fc; the bias lines' and clkgen's supply are (row 57) |
| 59 | bias lines (psrr, design review W10) | vbn and vbcn carry 1.86 and 2.34 mVpp at fc for 50 mVpp of supply, and vbp and vbcp sit 1.05 and 2.0 mV off the supply's tone; together 0.119 mV at the output of sample 12250024 (3.4 dB of psrr_fc) | vbn and vbcn are decoupled to vss by 0.8 and 0.45 pF behind 10 uA diodes; vbp's own MIM to vdd is 0.2 pF | (open, in the bias cell) larger MIMs measured on that sample (a copy of the deck's bias subcircuit): vbn's to vss 20 x 20 to 40 x 40 um and vbcn's 15 x 15 to 30 x 30 took their tones to 1.10 and 1.19 mVpp and psrr_fc to 42.00 dB (+1.4); with vbp's to vdd 10 x 10 to 30 x 30 as well, 42.18 (+1.6), about half of what ideal lines give (+3.4). Not kept as a mend: their phase-a windows drifted 1.14 and -1.31 dB (over psrr_settled's 1 dB), the wake's ring-down a larger share of a smaller tone; bias_start, wake and power-down not run with them (doc/psrr.md) |
| 60 | psrr bench (psrr_settled) | sample 5 of CI's draw drifted 2.17 dB in the phase-a window and 1.68 dB in the phase-b window (run H's deck, 2026-12-25 07:06; row psrr_settled, 1 dB) | the phase-a window opened 1.61 us after en while that sample's reading at fc still rose (0.07 mV 1.2 us after en, 0.14 mV at 1.8 us). A run of sample 5 outside the project with phase a held for 2.9 us and en at 0 read the window's drift 4.33 dB 1.30 us after en, 1.00 dB at 1.67, 0.55 at 1.77, 0.26 at 1.90 and 0.02 at 2.27 | en rises at 0 (the .op is the macro in power-down), the phase-a window opens 1.90 us after en, the phase-b window keeps its 0.88 us after the phase step, and the 1 MHz window is 2.0 us (was 2.1), so the record stays 6.83 us. On CI's draw, samples 1 to 4, the phase-a drifts read 0.009, 0.005, -0.386 and 0.019 dB (were 0.160, -0.166, 0.936 and -0.565); sample 5 0.256 (was 2.168; `signoff sim signoff/tyrian.toml psrr --corner tt --samples 5 -j 2`, 2026-12-25 10:54 UTC, doc/ci-ledger.md, decks) |
| 61 | psrr bench (phase b) | in the run of row 60, phase b held for 3.26 us: sample 5's reading at fc swung between 0.149 and 0.20 mV, about 1.5 us a swing, and its window's drift between -2.4 and +3.1 dB through 3 us after the phase step, without settling; on the deck of row 60 sample 4's phase-b window drifted 1.07 dB (-0.19 on run H's deck) at the same 0.88 us after the step, the step now 0.3 us later after en | not the step's ring-down (phase a in the same run settled to 0.02 dB): a part near fc at phase b that does not decay within 3 us. Cause not found; a 2 ns step limit moved phase b by 3 dB on one sample (row 50), so the solver's accuracy at phase b is a suspect beside the circuit | open: no later phase-b window mends it inside the record (psrr_settled, signoff/pending) |
| 62 | response bench (CI time) | a 2 ns step limit at tt on today's deck read gain -0.1001 dB against -0.1207 at 0.5 ns, atten_lo 23.064 against 23.047, atten_hi 23.191 against 23.177, fc 10.6623 against 10.6620 MHz (`signoff sim signoff/tyrian.toml response --corner tt`, 2026-12-25 10:37 and 11:28 UTC) | not traced: a 2 ns limit leaves the solver fewer points inside each 23 ns phase, and the gains move by up to 0.021 dB (the power read the same, 3.698 mW) | not used: the response stays at 0.5 ns (the rule: every figure within 0.01 dB and 1 kHz of 0.5 ns at tt and ss_cold); ss_cold was not run |
| 63 | bias (ref_settle at ff_rchigh, 1.62 V) | ref_settle_lowv 0.507 us at the crossing ff_rchigh run at 1.62 V (crossing_ref_settle_lowv); a trial with the references' fast string twice as wide (w 14, its bottom switch W 80) read 0.509 (en) and 0.512 us (re-enable), worse (`signoff sim benches/crossings.toml bias_start --corner ff_rchigh --samples 0`, 2026-12-25 11:55 UTC, on a copy of the cell) | not the string's resistance: waveform runs of that corner's own deck (signoff's netlist and start-up file, the references, the taps, the fast strings' own taps and the buffers' first-stage outputs saved, about 12:00 and 12:08 UTC) show the slow strings' taps at +0.27% (vcm's) and +0.6% (vrefin's) of their final values from 0.2 us after en, while the second fast string's own taps (fa2, fb2) and with them the references sit 1 to 4% low through the pulse and approach their values with a time constant of about 0.15 us, far longer than the string's resistance with the reservoirs (about 30 ns); the buffers' first-stage outputs sit within 5 mV of the neutral level bq, so the output stages are not the cause. The cause of the slow approach is not found (a string twice as wide, half the resistance at twice the body capacitance, was no faster); the loops then need about 0.15 us after the pulse ends (0.38 us) | not kept (the w 7 string stays); open on signoff/pending: the output stage's balance during the pulse at ff with high resistors, or a pulse that ends on the bias's state, are the levers left |
| 64 | wake bench (2 ns step limit) | on the draw SEED_MISTLETOE (`signoff sim signoff/tyrian.toml wake --corner tt --samples 32 --seed 1226 -j 7`, 2026-12-25 12:46 to 13:30 UTC, stopped after the nominal run and samples 12260001 to 12260020, before the deck was changed) 4 of 20 samples read a start that the sequencer cannot make: 12260004's cold start 0.688 us and 12260008's and 12260012's long starts 0.744 and 0.931 us (about 1.12 us on the others), and 12260010's short start 99 (its output released about 0.42 us late, the final not reached within the bench's span) | the solver, not the circuit: bias_ok releases seq's reset (arst_n) and opens clkgen's clock gate within about 2 ns of each other, and at the 2 ns step limit the release was taken in one step in which flops with D low came out high. On 12260004 (a 0.45 us copy of the run's deck, saving seq's flops) s2 and count bit 3 rose with the first clock edge, so ready rose one edge after the release (0.328 us against 0.749 on 12260003); on 12260010 (a 3.6 us copy) s2 and count bits 1, 2 and 4 rose at the reset's release itself, before any clock edge, and the counter ran from 22 through its wrap. The same copies at a 0.5 ns limit counted from 0 and raised ready 3 + cnt edges after the release (12260004: count bit 0 at 0.375 us; 12260010: ready at 2.945 us against 3.366 at 2 ns), and a 0.1 ns copy of 12260004 agreed with 0.5 ns. The limit had been checked at ss_cold's nominal run only (row 39), where no flop went wrong | the wake deck runs at 0.5 ns, as every other whole-macro bench; the wider draw is rerun on it (doc/bias.md). The 20 samples at 2 ns are kept in doc/bias.md as the record of the fault |
| 65 | psrr bench (the solver's tolerance) | psrr_fc on one deck and one sample moved with ngspice's relative tolerance alone: CI's sample 4 read 51.76 dB at the default (reltol 1e-3) and 55.37 at 3e-4; sample 5 read 45.41 at the default and 47.18 and 47.17 at 3e-4 and 1e-4 (copies of signoff's psrr deck with only `.option reltol` added, run side by side with other work on 2026-12-25 between about 12:50 and 14:40 UTC, and the default readings from `signoff sim signoff/tyrian.toml psrr --corner tt --samples 8 --seed 0 -j 2`, 14:43 UTC; doc/psrr.md, 'The solver's tolerance') | the reading is the differential tone at fc on the outputs, about 0.1 to 0.2 mV, while every node sits near 0.5 to 1.3 V: at reltol 1e-3 the solver's error allowance on such a node (0.5 to 1.3 mV) is larger than the tone itself, and psrr_fc at the default read 1.8 and 3.6 dB under the tighter tolerance on these two samples; at 3e-4 sample 5 agreed with 1e-4 within 0.01 dB. The window drifts moved with the tolerance too, by up to 0.4 dB on these two samples (sample 4's phase b 0.003 dB at the default, -0.367 at 3e-4; sample 5's 0.42 and -0.003) | not mended: 3e-4 costs about 1.2 times the run (1459 and 1491 s against 1212 s for the default beside them) and psrr's runs already took 1382 to 1620 s on this machine at the time, against signoff's 1800 s time-out; open on signoff/pending (psrr_tolerance). A run of sample 4 at 1e-4, to show that 3e-4 had converged there, was lost with the machine's restart at about 14:40. Copies of CI run J's decks at 3e-4 (18:51 UTC): sample 2's phase-b drift -0.185 dB (3.98 at the default), sample 7's -0.116 (1.24), psrr_fc 0.2 to 4.0 dB higher on samples 2, 6, 7 (sample 6 44.98 against 43.25), 1889 to 1921 s each, 3 alone: over signoff's 1800 s time-out at this machine's speed |
| 66 | ota (psrr_fc under mismatch) | psrr_fc's margin over mismatch at tt was thin: 42.41 dB at worst on the short deck's draw SEED_WREN (32 samples at reltol 3e-4, the sinks at L 0.5; doc/psrr.md), 40.62 on the wider draw of 2026-12-25 at the default tolerance, and the estimate from the devices' sensitivities puts about 1 sample in 400 under 40 dB (a draw of 32 holds one about 7 times in 100; doc/psrr.md) | the OTA's NMOS sinks at L 0.5 (0.12 V of overdrive at tt): their relative gm mismatch turns the common-mode tone on their gates (cmc, which the CMFB moves against every common-mode disturbance of the supply; vbn, the bias cell's tone) into a differential one. One sigma of a sink's threshold mismatch in section 1 moved the output's tone at fc by 73 (vbn half) and 90 uVpp (cmc half) rms, against 29 for the PMOS source and 13 or less for any other device, and the switches' mismatch by 2 or less (gate-offset runs of the whole macro without mismatch, doc/psrr.md 'What carries the supply tone under mismatch'); besides, the extracted section's wiring is not the same on the two sides and leaves 119 uVpp (52.4 dB) without any mismatch | the sinks and their replicas in the bias cell at L 1 (cells/ota.sp, cells/bias.sp, layout/section.py: the rows as wide as the cascodes' row): 18 and 40 uVpp; the draw SEED_WREN on it read 47.30 to 60.33 dB on all 32 samples (42.41 to 79.96 before), none under 46. Not changed: the wiring's asymmetry (142 uVpp without mismatch at L 1), the layout's lever left |
| 67 | bias (psrr_fc, not kept) | larger MIMs on the bias lines to quiet their tone at fc (vpc 8 x 8 to 45 x 45 um, vbcn 15 x 15 to 30 x 30, vbcp 35 x 35 to 50 x 50; in an .ac of the bias cell with two OTAs vbn's tone went from -33 to -44 dB and vbp's tracking from -42 to -51 dB): on the wider draw's sample 12250024 (a hand copy of the short deck at 1e-4, 48-sample windows) the macro woke late (its outputs' common mode at 1.4 to 1.5 V until 1.2 us, the phase-a window drifting -6.0 dB) and, settled, read 190 uVpp at fc against 163 (1.3 dB worse); bias_start read 1.10 us at tt against 0.5 | vpc's 4 pF slows the core's start (1.10 us with that MIM alone; 0.11 us with the vbcn or vbcp MIM alone; a 4 or 8 times wider injector left it at 0.98 to 1.02 us), and on this sample the bias lines' share (about 59 uVpp) partly cancelled the rest of the tone | not kept: what turns the tone differential is the sinks' mismatch, which meets every common-mode tone, not the bias lines alone (row 66) |
| 68 | psrr_fc_short (the draws' deck) | the first draw at reltol 1e-4 with windows of 48 samples (4.95 us) lost every run of its first seven to signoff's 30-minute time-out (2026-12-26 06:35 to 07:05 UTC, seven runs side by side and two hand runs, 1750 and 2080 s for the hand runs) | a run's length at 1e-4 on a loaded machine | windows of 24 samples as CI's (3.83 us), reltol 3e-4 (within 0.01 dB of 1e-4 on CI's sample 5, row 65), and 45 minutes for the bench (`minutes`, outside CI): 703 to 1101 s a run with 10 to 12 runs on the 8 cores |
| 69 | psrr_fc_short (settled row) | the draw's settled row, the windows' drift in dB at most 1, missed on two samples of the draw on the sinks at L 0.5 whose tone is small, 12270008 (5.0 uVpp, 80 dB of rejection) -8.2 dB and 12270001 (68.8 uVpp) -1.25 dB, and on three of the draw on L 1 (12270008, 47.4 uVpp, 3.85 dB) | a drift in dB is relative to the reading: a few uV of change reads as several dB on a tone of a few uV, far above the row | the row (psrr_fc_draw_settled) reads the larger change between a window's halves in uVpp, at most 43 (1 dB of the output at 42 dB of rejection); the drifts in dB are still printed. CI's psrr_settled is unchanged |
