* tgate_ref: reset transmission gate to vcm (hand-written).
* Used for the output plate of CD during its reset phase: a whole phase (23 ns) to settle 200 fF, so half
* the width of tgate_sig is enough (Ron x CD about 0.8 ns at ss_cold) and halves the clock load.
* Pins: a, b the switched nodes; g high = on; gb its complement.
.subckt tgate_ref a b g gb vdd vss
* nfet: W 3 um, half of tgate_sig; lvt against the mid-rail dead band (R3).
* Drawn as 3 fingers of 1 um (layout/section.py, TGR: rows as short as the nsw's), so nf=3; junctions of
* the folded device: a and b each one outer (0.34 um) and one inner column (0.29 um).
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.63 as=0.63 pd=5.26 ps=5.26
* pfet: W 6 um, twice the nfet; L 0.35 um is the lvt pfet's shortest.
* Drawn as 6 fingers of 1 um, so nf=6; junctions: a two outer and two inner columns, b three inner.
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=6 ad=1.26 as=0.87 pd=10.52 ps=7.74
.ends tgate_ref
