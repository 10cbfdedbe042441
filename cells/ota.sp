* ota: fully differential folded-cascode OTA of the resonator section (hand-written).
* PMOS (lvt) input pair for an input common mode near vrefin (about 0.5 V); NMOS sinks at the folds;
* NMOS and PMOS cascodes to the outputs. Half of each sink is gated by cmc (the switched-capacitor
* CMFB), half by vbn: cmc = vbn gives the designed current, and the cmc half gives the CM loop about
* the differential loop's bandwidth. Every current device is a whole number of fingers of its replica
* in the bias cell (same finger width and length, so the same model bin; cascoded replicas, so the same
* drain voltage): top PMOS source 6 x 20 uA, sink 2 x 12 x 10 uA, tail 11 x 20 uA (11 rather than
* 12 because the tail sits at a larger drain voltage than its replica; 250 uA at tt).
* Currents at tt (Iref 10 uA): tail 250 uA, 125 uA an input device and a PMOS source, 250 uA a sink:
* 495 uA in all. Slew about 125 uA / 1.3 pF = 0.1 V/ns a side. outp - outn = +A (inp - inn).
* Input capacitance about 0.2 pF a side (input device cgg); output about 0.1 pF a side of its own.
* en low: the bias cell drives every gate line to its off rail (zero current), and small nfets park the
* outputs, cmc and the inputs (the section's summing nodes) at vss.
* Junction areas and perimeters follow the project's one-finger rule on the total width (an upper bound
* for multi-finger devices, whose inner diffusions are shared).
* Pins: inp inn outp outn cmc vbn vbcn vbp vbcp en vdd vss
.subckt ota inp inn outp outn cmc vbn vbcn vbp vbcp en vdd vss

* ---- tail and input pair ----
* tail: 11 fingers of the bias cell's PMOS source replica (W 25, L 1); lvt for headroom above a 0.45 V
* input at ss_cold (about 0.45 V across it there).
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=275 l=1 nf=11 ad=79.75 as=79.75 pd=550.58 ps=550.58
* input pair: lvt, W 120 L 0.5: gm about 1.4 mS at 125 uA (gm/Id 11) for about 0.2 pF of gate; L 0.5
* because L 0.35 costs 4 dB of gain (output conductance at the fold) and W 60 or 180 settles slower.
* Bulk tied to the common source (own n-well): no body effect on the input range.
* inp drives the fold of outn's branch so that outp rises with inp (outp - outn = +A (inp - inn)).
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58

* ---- NMOS sinks at the folds (250 uA a side) ----
* fixed half: 12 fingers of the bias cell's sink replica (W 2.25, L 0.5), gate vbn.
XM3A foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=12 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM4A foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=12 ad=7.83 as=7.83 pd=54.58 ps=54.58
* CM half: the same 12 fingers, gate cmc (about 72 fF of gate a side on the CMFB's node).
XM3B foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=12 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM4B foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=12 ad=7.83 as=7.83 pd=54.58 ps=54.58

* ---- NMOS cascodes (125 uA) ----
* 12 fingers of the bias cell's cascode replica (W 5, L 1): L 1 for gm/gds about 130 (the gain), wide
* for about 0.13 V of overdrive (the low end of the swing).
XM5 outp vbcn foldp vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM6 outn vbcn foldn vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ---- PMOS cascodes and sources (125 uA) ----
* cascode: lvt, 12 fingers of W 6.67, L 1 (the bias cell's replica is two of them): gm/gds about 57.
XM7 outp vbcp srcp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=12 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM8 outn vbcp srcn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=12 ad=23.2 as=23.2 pd=160.58 ps=160.58
* source: lvt, 6 fingers of the bias cell's replica (W 25, L 1): about 0.17 V of overdrive, 0.32 V
* across it at tt, so the top of the swing keeps both devices saturated.
XM9 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM10 srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58

* ---- power-down: park the outputs at vss ----
* inverter for the park switches (no static current), minimum logic sizes.
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* park switches: W 1 discharges the output load (about 1.3 pF) in a few ns, with little junction on
* the output.
XMPKP outp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKN outn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmc and the summing nodes (the inputs) to vss as well, so that no node of the section floats in
* power-down (design review V6). Minimum devices: they only hold nodes whose drivers are off, and add
* the least junction to the summing nodes.
XMPKC cmc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKIP inp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKIN inn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
