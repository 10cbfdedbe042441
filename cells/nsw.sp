* nsw: summing-side switch of the section (hand-written).
* Every switch on a capacitor's summing plate sits near vrefin (about 0.5 V, the OTA's input common mode),
* so one low-threshold nfet has about 0.6 V of overdrive even at ss_cold and 1.62 V; no pfet and no
* complement line are needed, and its charge injection is signal-independent.
* Pins: a, b the switched nodes; g high = on.
.subckt nsw a b g vss
* W 6 um in 6 fingers of 1 um, minimum L: worst Ron over 0.3 to 0.7 V 768 Ohm at ss_hot (ss, 1.62 V,
* 85 C: the hot mobility costs more than the lower threshold gains), 727 at ss_cold, against the 850 of
* nsw_ron. Drawn folded (layout/section.py, NSW: 1 um fingers keep the rows short), so nf=6: the model's
* 1 um fingers read about 1.25 times the resistance of one wide finger (W 4 in 4 fingers, the first
* drawing, read 1159 at ss_hot; W 5 in 5: 924; 4 x 1.5 um: 701, but 0.5 um taller a row).
* Junctions of the folded device: a (the plate) two outer (0.34 um) and two inner columns (0.29 um),
* b (the summing or reference side) three inner ones.
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=6 ad=1.26 as=0.87 pd=10.52 ps=7.74
.ends nsw
