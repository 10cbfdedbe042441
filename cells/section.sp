* section: one resonator of tyrian, by the modified double-sampling pseudo-2-path technique (hand-written).
*
* One fully differential OTA and three capacitor arrays A, B, C. Array X(k) integrates in phase k and the
* arrays rotate A, B, C, A ... on both edges of the 21.4 MHz clock (Ts = 23.36 ns a phase), so that
*     (C + CD) v(n) = -C v(n-2) + CI u(n-1)
*     H(z) = CI/(C+CD) z^-1 / (1 + C/(C+CD) z^-2),  poles at z = +-j r, r^2 = C/(C+CD)
* and the centre is fs/4 = 10.7 MHz by the clock alone; peak gain CI/CD = 1, r^2 = 9/13 (thesis "Design of
* CMOS Wide-band Switched-Capacitor Bandpass Filters", section 3.4, equations 3.3 to 3.5).
*
* Phase table of array X (its own phase n; arrays A, B, C have n = 0, 1, 2):
*   integrate (n)  : C and CD in feedback from their reference state (summing plate at vrefin, output plate
*                    at vcm); CI tracks the input (summing plate to vrefin, opened early: e_n).
*   hold (n+1)     : C holds v(n) (both plates float); CD is reset to the references; CI dumps into the
*                    summing node with its input plates joined, so only differential charge moves (t_n+1).
*   dump (n+2)     : C's output plate to vcm and its summing plate to the OTHER side's summing node
*                    (cross-coupled: the minus sign of -C v(n-2)) (t_n+2); while rst is high the summing
*                    plate goes to vrefin instead (r_n+2), which resets C, and no charge is transferred.
* Summing nodes sit at vrefin (about 0.5 V, the OTA's input common mode), so every summing-side switch is one
* low-threshold nfet (nsw); plates that meet mid-rail signals use lvt transmission gates (tgate_sig,
* tgate_ref). Summing plates are the MIM top plates (least parasitic); bottom plates face driven nodes.
* Side p: summing node sp = OTA inn, output outp; side n: sn = OTA inp, output outn.
* Wire loads of the inner nets are estimates in cells/wires.sp (subcircuit section_wires), instanced here
* and dropped once the section is drawn and extracted.
*
* Pins: inp inn (input), outp outn (output, valid at the end of every phase), the 24 phase lines of clkgen,
* vcm vrefin (references), vbn vbcn vbp vbcp (bias), en, vdd vss.
.subckt section inp inn outp outn
+ p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b r0 r0b r1 r1b r2 r2b
+ vcm vrefin vbn vbcn vbp vbcp en vdd vss
* the amplifier: feedback from outp to its inverting input sp, from outn to sn
Xota sn sp outp outn cmc vbn vbcn vbp vbcp en vdd vss ota
Xcmfb outp outn cmc vcm vbn p0 p0b p1 p1b p2 p2b vdd vss cmfb
* array A integrates in phase 0, holds in 1, dumps in 2; B: 1, 2, 0; C: 2, 0, 1
XA sp sn outp outn inp inn vcm vrefin p0 p0b e0 p1 p1b t1 t1b p2 p2b t2 r2 vdd vss array
XB sp sn outp outn inp inn vcm vrefin p1 p1b e1 p2 p2b t2 t2b p0 p0b t0 r0 vdd vss array
XC sp sn outp outn inp inn vcm vrefin p2 p2b e2 p0 p0b t0 t0b p1 p1b t1 r1 vdd vss array
.ends section

* array: one of the three rotating arrays, both sides. Phase lines: pi/pib/ei integrate (ei early),
* ph/phb hold with th/thb its transfer copy, pd/pdb dump with td (transfer) and rd (reset).
.subckt array sp sn op on up un vcm vrefin pi pib ei ph phb th thb pd pdb td rd vdd vss
* ---- capacitors: 5 x 5 um MIM units (53 fF; mismatch 2.8%/sqrt(um2) of area, 0.56% a unit, 0.19% for
*      C of 9 units); C 9 units, CD 4, CI 4 a side:
*      CD/C = 0.444 (24 dB of attenuation at fc +- 5 MHz in the ideal cascade), CI = CD (0 dB at fc)
XCp cs_p co_p cap9
XDp ds_p do_p cap4
XIp is_p ii_p cap4
XCn cs_n co_n cap9
XDn ds_n do_n cap4
XIn is_n ii_n cap4
* ---- integrate: C and CD in feedback (summing side early), CI tracks the input
XS1p cs_p sp ei vss nsw
XS2p ds_p sp ei vss nsw
XS3p co_p op pi pib vdd vss tgate_sig
XS4p do_p op pi pib vdd vss tgate_sig
XS5p ii_p up pi pib vdd vss tgate_sig
XS6p is_p vrefin ei vss nsw
XS1n cs_n sn ei vss nsw
XS2n ds_n sn ei vss nsw
XS3n co_n on pi pib vdd vss tgate_sig
XS4n do_n on pi pib vdd vss tgate_sig
XS5n ii_n un pi pib vdd vss tgate_sig
XS6n is_n vrefin ei vss nsw
* ---- hold: CD reset to the references; CI dumps into the summing node, input plates joined
XS7p ds_p vrefin ph vss nsw
XS8p do_p vcm ph phb vdd vss tgate_ref
XS9p is_p sp th vss nsw
XS7n ds_n vrefin ph vss nsw
XS8n do_n vcm ph phb vdd vss tgate_ref
XS9n is_n sn th vss nsw
* (drawn as two halves of 5 fingers in parallel, one in each side's switch column, so both sides' columns are alike)
XS10 ii_p ii_n th thb vdd vss tgate_sig
* ---- dump: C's output plate to vcm, its summing plate to the other side's summing node (or, in reset,
*      to vrefin)
XS11p co_p vcm pd pdb vdd vss tgate_sig
XS12p cs_p sn td vss nsw
XS13p cs_p vrefin rd vss nsw
XS11n co_n vcm pd pdb vdd vss tgate_sig
XS12n cs_n sp td vss nsw
XS13n cs_n vrefin rd vss nsw
.ends array

* cap9, cap4: 9 and 4 identical MIM units in parallel, each its own instance (its own mismatch draw);
* top plate (c0) first, on the summing side.
.subckt cap9 top bot
XU1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU2 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU3 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU4 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU5 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU6 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU7 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU8 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU9 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cap9

.subckt cap4 top bot
XU1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU2 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU3 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XU4 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cap4
