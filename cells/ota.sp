* ota: fully differential folded-cascode OTA of the resonator section (hand-written).
* PMOS (lvt) input pair for an input common mode near vrefin (about 0.5 V); NMOS sinks at the folds;
* NMOS and PMOS cascodes to the outputs. Half of each sink is gated by cmc (the switched-capacitor
* CMFB), half by vbn: cmc = vbn gives the designed current, and the cmc half gives the CM loop about
* the differential loop's bandwidth. Every current device is a whole number of fingers of its replica
* in the bias cell (same finger width and length, so the same model bin; cascoded replicas, so the same
* drain voltage): top PMOS source 10 x 20 uA, sink 2 x 20 x 10 uA, tail 18 x 20 uA (18 rather than
* 20 because the tail sits at a larger drain voltage than its replica: 11/12 of the two sources, as the
* first cut's 11 against 12; about 410 uA at tt).
* Size: every device 5/3 of the first cut (6 -> 10, 11 -> 18, 12 -> 20 fingers) at the same current
* density, so the same bias voltages. The first cut settled a phase on the schematic's wire estimates
* (cells/wires.sp) but not once the section was drawn and extracted: its wiring puts about 190 fF on
* each output and 130 to 190 fF on each capacitor plate (estimated 20 and 3 to 22), and the section
* alone read -0.49 dB at tt and -0.66 at ss_cold (section_gain: -0.5 to +0.5). A what-if on the
* extracted netlist with every OTA device 1.5 times as wide read -0.14 dB at tt (2 times: -0.07). At
* 5/3, drawn and extracted: -0.12 dB at tt, -0.16 at ss_cold, -0.11 at ff_hot (section bench).
* Currents at tt (Iref 10 uA): tail about 410 uA, about 205 uA an input device and a PMOS source, about
* 415 uA a sink: about 820 uA in all (ota_loop: 815 uA at tt, 570 at ss_cold, 1161 at ff_hot). Slew
* into the section's own load (ota_loop): 0.066 V/ns a side at tt, 0.047 at ss_cold, 0.085 at ff_hot.
* outp - outn = +A (inp - inn).
* Input capacitance about 0.33 pF a side (input device cgg); output about 0.17 pF a side of its own.
* en low: the bias cell drives every gate line to its off rail (zero current), and small nfets park the
* outputs, cmc and the inputs (the section's summing nodes) at vss.
* Junction areas and perimeters follow the project's one-finger rule on the total width (an upper bound
* for multi-finger devices, whose inner diffusions are shared).
* Pins: inp inn outp outn cmc vbn vbcn vbp vbcp en vdd vss
.subckt ota inp inn outp outn cmc vbn vbcn vbp vbcp en vdd vss

* ---- tail and input pair ----
* tail: 18 fingers of the bias cell's PMOS source replica (W 25, L 1); lvt for headroom above a 0.45 V
* input at ss_cold (about 0.45 V across it there).
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=1 nf=18 ad=130.5 as=130.5 pd=900.58 ps=900.58
* input pair: lvt, 20 fingers of W 10, L 0.5 (W 200): gm/Id about 11 at about 205 uA, for about 0.33 pF
* of gate; L 0.5 because L 0.35 costs 4 dB of gain (output conductance at the fold). Its width scales
* with its current (the first cut's W 120 at 125 uA, where W 60 or 180 settled slower).
* Bulk tied to the common source (own n-well): no body effect on the input range.
* inp drives the fold of outn's branch so that outp rises with inp (outp - outn = +A (inp - inn)).
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58

* ---- NMOS sinks at the folds (about 415 uA a side) ----
* L 1: the sinks turn every common-mode tone on their gates into a differential one through their
* mismatch, in proportion to their relative gm mismatch (Vth mismatch over overdrive): the CMFB holds
* the outputs' common mode against a supply tone by moving cmc, and vbn carries the bias cell's own
* tone. At L 0.5 the two halves carried most of the macro's differential supply tone at fc under
* mismatch (a 5 mV gate offset on one device of section 1 in the whole macro at tt: 73 uVpp (vbn half)
* and 90 uVpp (cmc half) rms at the output, against 29 for the PMOS source, 13 for CI and 11 for the
* input pair; doc/psrr.md, 'What carries the supply tone under mismatch'). L 1 doubles the area and
* raises the overdrive (0.12 V at L 0.5, tt): 18 and 40 uVpp. They sit 0.36 V above vss at tt, about
* 0.2 V over their saturation voltage.
* fixed half: 20 fingers of the bias cell's sink replica (W 2.25, L 1), gate vbn.
XM3A foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=20 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM4A foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=20 ad=13.05 as=13.05 pd=90.58 ps=90.58
* CM half: the same 20 fingers, gate cmc (about 240 fF of gate a side on the CMFB's node).
XM3B foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=20 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM4B foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=20 ad=13.05 as=13.05 pd=90.58 ps=90.58

* ---- NMOS cascodes (about 205 uA) ----
* 20 fingers of the bias cell's cascode replica (W 5, L 1): L 1 for gm/gds about 130 (the gain), wide
* for about 0.13 V of overdrive (the low end of the swing).
XM5 outp vbcn foldp vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=200.58 ps=200.58
XM6 outn vbcn foldn vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=200.58 ps=200.58

* ---- PMOS cascodes and sources (about 205 uA) ----
* cascode: lvt, 20 fingers of W 6.665, L 1 (the bias cell's replica is two of them, W 13.33): gm/gds
* about 57. 6.665 um is the drawn finger (the first cut's W 80 / 12 = 6.667 um is off the 5 nm grid).
XM7 outp vbcp srcp vdd sky130_fd_pr__pfet_01v8_lvt w=133.3 l=1 nf=20 ad=38.657 as=38.657 pd=267.18 ps=267.18
XM8 outn vbcp srcn vdd sky130_fd_pr__pfet_01v8_lvt w=133.3 l=1 nf=20 ad=38.657 as=38.657 pd=267.18 ps=267.18
* source: lvt, 10 fingers of the bias cell's replica (W 25, L 1): about 0.17 V of overdrive, 0.32 V
* across it at tt, so the top of the swing keeps both devices saturated.
XM9 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=10 ad=72.5 as=72.5 pd=500.58 ps=500.58
XM10 srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=10 ad=72.5 as=72.5 pd=500.58 ps=500.58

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
