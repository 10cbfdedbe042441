* tgate_sig: signal transmission gate of the section (hand-written).
* Used where a plate meets a mid-rail signal: output plates of C and CD to the OTA output, the input plate
* of CI to the input, the dump of C's output plate to vcm, the join of CI's input plates. Low-threshold
* devices because regular ones leave a dead band at mid-rail at ss_cold and 1.62 V (design review R3; a
* regular pfet of L 0.15 reads over 20 kOhm there).
* Worst Ron over 0.4 to 1.2 V: 803 Ohm at ss_cold, 265 at tt, 107 at ff_hot (benches/tgate.sp, row
* tgate_ron <= 850), with the devices folded as drawn.
* Pins: a, b the switched nodes; g high = on; gb its complement.
.subckt tgate_sig a b g gb vdd vss
* nfet: W 30 um carries the low half of the swing; widened from 6 um first (minimum L: the least gate
* charge per ohm on the p lines): 6 um read 2.1 kOhm at ss_cold. Drawn as 10 fingers of 3 um
* (layout/section.py, TGS), so nf=10; W 20 in 10 fingers of 2 um, the first drawing, read 887 Ohm at
* ss_cold (769 as one finger: narrow fingers are weaker); 3 um fingers are as tall as the pfet's, so the
* row does not grow (25 in 10: 838; 20 in 10 with the pfet 33 in 11: 823, a wider column).
* Junctions of the folded device: a (the plate) two outer columns (0.34 um) and four inner ones (0.29 um),
* b (the output, input or vcm side) five inner ones.
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=5.52 as=4.35 pd=39.68 ps=32.9
* pfet: W 30 um: the nfet alone cannot reach the top of the swing (18 um with a 12 um pfet read 1.6 kOhm);
* of the pairs tried at ss_cold as single fingers, 20/30 was the least gate area under 850 Ohm (15/24:
* 978, 15/30: 824, 12/36: 767). L 0.35 um is the lvt pfet's shortest.
* Drawn as 10 fingers of 3 um (2 um fingers would widen every switch column), so nf=10; junctions as the
* nfet's.
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=10 ad=5.52 as=4.35 pd=39.68 ps=32.9
.ends tgate_sig
