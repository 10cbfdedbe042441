* tgate_sig: signal transmission gate of the section (hand-written).
* Used where a plate meets a mid-rail signal: output plates of C and CD to the OTA output, the input plate
* of CI to the input, the dump of C's output plate to vcm, the join of CI's input plates. Low-threshold
* devices because regular ones leave a dead band at mid-rail at ss_cold and 1.62 V (design review R3; a
* regular pfet of L 0.15 reads over 20 kOhm there).
* Worst Ron over 0.4 to 1.2 V: 769 Ohm at ss_cold, 246 at tt, 124 at ff_hot (benches/tgate.sp, row
* tgate_ron <= 850).
* Pins: a, b the switched nodes; g high = on; gb its complement.
.subckt tgate_sig a b g gb vdd vss
* nfet: W 20 um carries the low half of the swing; widened from 6 um
* first (minimum L: the least gate charge per ohm on the p lines): 6 um read 2.1 kOhm at ss_cold.
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet: W 30 um: the nfet alone cannot reach the top of the swing (18 um with a 12 um pfet read 1.6 kOhm);
* of the pairs tried at ss_cold, 20/30 is the least gate area under 850 Ohm (15/24: 978, 15/30: 824,
* 12/36: 767). L 0.35 um is the lvt pfet's shortest.
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends tgate_sig
