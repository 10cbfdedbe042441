* cmfb: switched-capacitor common-mode feedback of the section's OTA (hand-written).
* Sense caps Cs (about 72 fF) from each output to cmc carry the output common mode to cmc. Three
* refresh sets per side, one for each phase of the three-phase clock: set k is charged between vcm and
* vbn (the bias level: cmc = vbn gives the OTA its designed sink current) during phase k, is laid across
* its side's sense cap (between that output and cmc) during phase k+1, and floats during phase k+2.
* So in every phase exactly one refresh set is connected and the OTA sees the same load in all three
* phases (an unequal load would repeat every third sample and land at fs/3). In steady state
* cmc = (outp + outn)/2 - vcm + vbn. No static current: only capacitors and switches. In the gaps
* between phases every switch is open and only the sense caps remain (refresh caps out).
* Switches: the output- and vcm-side plates sit near mid-rail, so they are lvt transmission gates; the
* cmc- and vbn-side plates sit near vbn (0.6 to 0.8 V), so single lvt nfets. Charge switches are minimum
* size (a whole phase, 23 ns, to settle 53 fF). Connect switches are four times that: the connected
* refresh cap sits in parallel with the sense cap inside the CM loop, and with minimum switches its
* RC (about 2.5 ns at ss_cold) made a slow doublet: a CM disturbance then decayed in about 7 ns and,
* through the OTA's unequal halves at full differential swing, left 0.4% of differential error at
* 20 ns at ss_cold; with W 2 / 4 (and 72 fF sense caps) about 0.2%.
* MIM top plate (first pin) on the quiet side: cmc for the sense caps, the cmc/vbn plate for refresh caps.
* Pins: outp outn cmc vcm vbn p0 p0b p1 p1b p2 p2b vdd vss
.subckt cmfb outp outn cmc vcm vbn p0 p0b p1 p1b p2 p2b vdd vss

* ---- sense caps ----
* 6 x 6 um (about 72 fF): with the OTA's cmc gates (about 145 fF) and one refresh cap on cmc, about
* 40% of the output common mode reaches cmc (CM loop gain); larger loads the outputs more (7 x 7 um
* settled 0.2 ns slower).
XCSP cmc outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSN cmc outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ---- refresh set 0: charged in phase 0, connected in phase 1 ----
* refresh caps: 5 x 5 um (about 53 fF, one unit), half the sense cap: corrects the stored level over a
* few phases without a large kick at each connection.
XCR0P bp0 tp0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCR0N bn0 tn0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* charge switches (p0): output-side plate to vcm (tgate: nfet 0.5/0.15, pfet 1/0.35), other plate to vbn
XMC0PN tp0 p0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC0PP tp0 p0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC0PB bp0 p0 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC0NN tn0 p0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC0NP tn0 p0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC0NB bn0 p0 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* connect switches (p1): output-side plate to its output (tgate: nfet 2/0.15, pfet 4/0.35), other plate
* to cmc (nfet 2/0.15). The pfet is drawn as 2 fingers of 2 um (layout/section.py, cmfb_rows: its row no
* taller than the nfet's), so nf=2; junctions of the folded device: the plate side (drain) the two outer
* columns (0.34 um), the output side (source) the inner one (0.29 um). The same in every refresh set.
XMA0PN tp0 p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA0PP tp0 p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA0PB bp0 p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA0NN tn0 p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA0NP tn0 p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA0NB bn0 p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- refresh set 1: charged in phase 1, connected in phase 2 (sizes as set 0) ----
XCR1P bp1 tp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCR1N bn1 tn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMC1PN tp1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1PP tp1 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1PB bp1 p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1NN tn1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1NP tn1 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1NB bn1 p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1PN tp1 p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1PP tp1 p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA1PB bp1 p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1NN tn1 p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1NP tn1 p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA1NB bn1 p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- refresh set 2: charged in phase 2, connected in phase 0 (sizes as set 0) ----
XCR2P bp2 tp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCR2N bn2 tn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMC2PN tp2 p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2PP tp2 p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2PB bp2 p2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2NN tn2 p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2NP tn2 p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2NB bn2 p2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2PN tp2 p0 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2PP tp2 p0b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA2PB bp2 p0 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2NN tn2 p0 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2NP tn2 p0b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.36 as=0.58 pd=9.36 ps=4.58
XMA2NB bn2 p0 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb
