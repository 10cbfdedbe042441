* clkgen: three-phase clock generator of tyrian-resonator (hand-written).
* clk (21.4 MHz) is gated by en and bias_ok at the first gate; a mod-3 one-hot ring of dual-edge
* flip-flops advances on BOTH clk edges (one phase = half a clk period = Ts); non-overlap by feedback
* from the driven phase lines (p and pb of the other two phases); e_k by delaying only the p_k path
* behind q_k, so e_k falls first; t_k / r_k are made from the e_k line itself (t = e and not rs,
* r = e and rs), so they rise only after e_k has risen and fall right after it, before p_k; rs is a
* per-phase copy of rst, sampled during the previous phase and held through phase k.
* While en or bias_ok is low the ring sits at 000 (all p, e, t, r low; the per-phase rst copies read
* "reset"); the first clk edge after release starts phase 0 (d0 = NOR(q0, q1), d1 = q0, d2 = q1 also
* brings 000 and every two-hot state to one-hot within 2 edges).
*
* Power-down: every gate whose output rests low while ok is low (power-down and power-up) takes its
* pull-up from vddd, a rail behind an hvt header that okb turns off (and a clamp to vss that okb turns
* on); gates whose output rests high stay on
* vdd. Along every chain the resting levels alternate, so each vddd gate has its input held high by a vdd
* gate and its pull-down on: p, e, t, r are held at vss by their own drivers' nfets, pb, eb, tb, rb at vdd
* by their drivers' pfets, and no off regular pfet of L 0.15 sees vdd across it (at ff and 85 C such a
* pfet leaks about 57 nA/um against 0.05 nA/um for the regular nfet and 0.09 nA/um for the hvt pfet,
* from a DC run of single devices at ff, 1.98 V, 85 C). The n-wells of the vddd gates stay on vdd.
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8, l = 0.15 unless said; ad = as = 0.29*W, pd = ps = 2W+0.58
* (one finger). The gates below are private to this cell (prefix clkgen_); every instance is its own
* set of devices (no m=).
*
* Pin loads (two sections and the top-level wire, benches/clkgen.sp, which instantiates the switch
* cells themselves): per phase p 8 tgate_sig + 2 tgate_ref + 2 nsw nfets and 8 CMFB nfets a section,
* pb the 10 matching pfets and 4 CMFB pfets, e 6 nsw, t 4 nsw + 1 tgate_sig nfet, tb 1 tgate_sig pfet,
* r 2 nsw, eb and rb wire only (40 fF a line, cells/wires.sp).

.subckt clkgen clk en bias_ok rst vdd vss clkg
+ p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b r0 r0b r1 r1b r2 r2b

* ---- power-down header: vddd feeds the pull-ups of every gate that rests low with ok low ----
* hvt, L 0.15: its on-current is the p rise of the next phase (the largest edge on vddd); four
* separate 20 um devices, off (gate at vdd) in power-down
XH1 vddd okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH2 vddd okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH3 vddd okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH4 vddd okb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* clamp: holds vddd at vss while okb is high, so no node of the cell floats in power-down. Left floating,
* vddd sat where the header's leakage met the gates' and the solver took about 40 Newton iterations a
* timepoint there (doc/failures.md, 29). The off header now has vdd across it: 0.09 nA/um, 7 nA in all
* at ff and 85 C; the vddd pull-ups have 0 V across them. Minimum width: it only discharges vddd (about
* 1 pF) once the header is off, and it fights the header for the few ps that okb spends mid-rail.
XHD vddd okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- clock entry: the first gate is clk NAND en NAND bias_ok; two balanced stages to b ----
XGA clk en bias_ok a vdd vss vdd clkgen_nand3 wn=1.5 wp=2.0   $ 3-stack NMOS vs one PMOS: equal rise/fall into b's gate
XGB a b vddd vss vdd clkgen_inv wn=1 wp=2.4                    $ balanced inverter (PMOS 2.4x), drives the splitter
XOK en bias_ok okb vdd vss vdd clkgen_nand2 wn=0.42 wp=0.42    $ power-down / power-on reset; also the header's gate
XOI okb ok vddd vss vdd clkgen_inv wn=0.84 wp=1.68             $ ok (on vddd: it rises once the rail is up) resets the ring

* ---- splitter: ck (two stages) and ckb (one slower stage) cross at the same time ----
XS1 b ckb vdd vss vdd clkgen_inv wn=0.5 wp=1.7                 $ one stage at high fanout (~30 fF): as slow as two
XS2 b c2 vdd vss vdd clkgen_inv wn=0.42 wp=1                   $ first of two stages to ck
XS3 c2 ck vddd vss vdd clkgen_inv wn=1.5 wp=3.6                $ drives the ring's 18 TG gates on ck
XSX1 ck ckb vdd vss vdd clkgen_inv wn=0.42 wp=0.42             $ weak cross-coupled pair pulls ck/ckb crossings together
XSX2 ckb ck vddd vss vdd clkgen_inv wn=0.42 wp=0.42            $ (same, other direction)

* ---- clkg for seq: b delayed so that rst (from seq) moves after the per-phase rst latches closed ----
XC1 b g1 vdd vss vdd clkgen_inv wn=0.42 wp=1 l=0.5             $ long L: ~0.15 ns of hold margin per stage
XC2 g1 g2 vddd vss vdd clkgen_inv wn=0.42 wp=1 l=0.5           $ (same)
XC3 g2 g3 vdd vss vdd clkgen_inv wn=0.5 wp=1.2                 $ sharpen the slow edge
XC4 g3 clkg vddd vss vdd clkgen_inv wn=1 wp=2.4                $ drives ~20 fF of seq clock pins and wire

* ---- mod-3 ring: dual-edge flip-flops, reset to 000 while ok is low ----
XR0 d0 ck ckb ok q0 q0n vdd vddd vss clkgen_detff
XR1 q0 ck ckb ok q1 q1n vdd vddd vss clkgen_detff
XR2 q1 ck ckb ok q2 q2n vdd vddd vss clkgen_detff
XRD q0 q1 d0 vdd vss vdd clkgen_nor2 wn=0.42 wp=1              $ d0 = NOR(q0, q1): self-correcting next state

* ---- phase 0 (previous phase 2, next phase 1) ----
XP0 q0 q0n q2 q2n rst okb p2 p2b p1 p1b p0 p0b e0 e0b t0 t0b r0 r0b vdd vddd vss clkgen_phase
* ---- phase 1 ----
XP1 q1 q1n q0 q0n rst okb p0 p0b p2 p2b p1 p1b e1 e1b t1 t1b r1 r1b vdd vddd vss clkgen_phase
* ---- phase 2 ----
XP2 q2 q2n q1 q1n rst okb p1 p1b p0 p0b p2 p2b e2 e2b t2 t2b r2 r2b vdd vddd vss clkgen_phase
.ends clkgen

* ---------------------------------------------------------------------------------------------
* One phase: q (this phase's ring bit) and qn; qm, qmn (the previous phase's bit: it clocks the
* rst copy); pa, pab, pc, pcb (the other two phases' p lines, for non-overlap); the eight outputs.
* Rails: vdd for gates that rest high with ok low, vddd for those that rest low (cell header).
.subckt clkgen_phase q qn qm qmn rst okb pa pab pc pcb p pb e eb t tb r rb vdd vddd vss
* p falls late: q -> two long inverters -> sharpener, so e falls before p
XD1 q d1 vdd vss vdd clkgen_inv wn=0.42 wp=1 l=1.2             $ long L sets the e-to-p lead
XD2 d1 d2 vddd vss vdd clkgen_inv wn=0.42 wp=1 l=1.2           $ (same)
XD3 d2 qdb vdd vss vdd clkgen_inv wn=0.42 wp=1                 $ sharpen before the NOR3
* non-overlap: phase a is off once pa is low AND pab is high, both sensed after their drivers
XF1 pa fa1 vdd vss vdd clkgen_inv wn=0.42 wp=1 l=0.8           $ long L adds gap that tracks the driver
XF2 fa1 pab fa vddd vss vdd clkgen_nand2 wn=0.42 wp=0.6 lw=0.7 $ fa high while pa high or pab low; long L nfets delay the release
XF3 pc fc1 vdd vss vdd clkgen_inv wn=0.42 wp=1 l=0.8           $ (same for the other phase)
XF4 fc1 pcb fc vddd vss vdd clkgen_nand2 wn=0.42 wp=0.6 lw=0.7 $ (same)
XN3 qdb fa fc x vddd vss vdd clkgen_nor3 wn=0.6 wp=2.4         $ x = q and no other phase on
* p: two stages from x; pb: three stages at lower fanout, equal delay
XPA x y1 vdd vss vdd clkgen_inv wn=1 wp=2.5                    $ FO ~5 into the p driver
XPB y1 p vddd vss vdd clkgen_inv wn=5 wp=12                    $ p driver: about 0.36 pF of switch gates and wire
XQA x z1 vdd vss vdd clkgen_inv wn=0.42 wp=1                   $ FO ~4 chain
XQB z1 z2 vddd vss vdd clkgen_inv wn=1.5 wp=3.6                $ FO ~4
XQC z2 pb vdd vss vdd clkgen_inv wn=7 wp=14                    $ pb driver: about 0.52 pF
* e = q and p (rises after pb falls, falls with q); eb from the complementary gate, same stage count
XE1 qn pb ge vddd vss vdd clkgen_nor2 wn=0.42 wp=1.2           $ e polarity
XE2 ge ge2 vdd vss vdd clkgen_inv wn=0.5 wp=1.2                $ FO ~4
XE3 ge2 e vddd vss vdd clkgen_inv wn=1.5 wp=3.6                $ e driver: about 0.09 pF and the t/r gates
XE4 q p geb vdd vss vdd clkgen_nand2 wn=0.6 wp=0.6             $ eb polarity
XE5 geb geb2 vddd vss vdd clkgen_inv wn=0.42 wp=1              $ FO ~3
XE6 geb2 eb vdd vss vdd clkgen_inv wn=0.8 wp=2                 $ eb driver: wire only (40 fF)
* rst copy: transparent while the previous phase's bit is high, so it holds through this phase;
* reads "reset" (rs = 1) while ok is low
XL1 rst sr qm qmn vdd vss clkgen_tg wn=0.42 wp=0.42            $ sampling switch
XL2 sr okb rsb vddd vss vdd clkgen_nor2 wn=0.42 wp=1           $ storage gate, forced to rs = 1 by okb
XL3 rsb rs vdd vss vdd clkgen_inv wn=0.84 wp=2                 $ drives 2 gates and the keeper switch
XL4 rs sr qmn qm vdd vss clkgen_tg wn=0.42 wp=0.42             $ keeper switch (on while qm low)
* t = e and not rs; r = e and rs: from the e line, so t and r rise after e (by structure) and fall
* right after e falls; tb, rb one stage later from the same gate
XT1 e rsb gtn vdd vss vdd clkgen_nand2 wn=1 wp=1               $ low while t is on
XT2 gtn t vddd vss vdd clkgen_inv wn=2 wp=5                    $ t driver: about 0.10 pF
XT3 gtn gtb1 vddd vss vdd clkgen_inv wn=0.5 wp=1.2             $ FO ~4
XT4 gtb1 tb vdd vss vdd clkgen_inv wn=2 wp=5                   $ tb driver: about 0.12 pF
XU1 e rs grn vdd vss vdd clkgen_nand2 wn=0.8 wp=0.8            $ low while r is on
XU2 grn r vddd vss vdd clkgen_inv wn=1 wp=2.5                  $ r driver: about 0.06 pF
XU3 grn grb1 vddd vss vdd clkgen_inv wn=0.42 wp=1              $ FO ~3
XU4 grb1 rb vdd vss vdd clkgen_inv wn=0.8 wp=2                 $ rb driver: wire only (40 fF)
.ends clkgen_phase

* ---------------------------------------------------------------------------------------------
* Dual-edge flip-flop: a latch transparent while clk is low (lo) and one while clk is high (hi), both
* from d; the output switch pair takes lo while clk is high and hi while clk is low, so q takes d at
* each edge. The latch gates are NANDs with ok: ok low forces both to store 0 (q = 0).
* vdd: pull-ups of the gates that rest high with ok low; vddd: of those that rest low.
.subckt clkgen_detff d ck ckb ok q qn vdd vddd vss
XLI d sl ckb ck vdd vss clkgen_tg wn=0.42 wp=0.42              $ lo: input switch, on while clk low
XLN sl ok mlb vdd vss vdd clkgen_nand2 wn=0.84 wp=0.84         $ lo: storage gate, drives the output switch
XLF mlb fl vddd vss vdd clkgen_inv wn=0.42 wp=0.42             $ lo: keeper inverter (weak)
XLK fl sl ck ckb vdd vss clkgen_tg wn=0.42 wp=0.42             $ lo: keeper switch, on while clk high
XHI d sh ck ckb vdd vss clkgen_tg wn=0.42 wp=0.42              $ hi: input switch, on while clk high
XHN sh ok mhb vdd vss vdd clkgen_nand2 wn=0.84 wp=0.84         $ hi: storage gate
XHF mhb fh vddd vss vdd clkgen_inv wn=0.42 wp=0.42             $ hi: keeper inverter
XHK fh sh ckb ck vdd vss clkgen_tg wn=0.42 wp=0.42             $ hi: keeper switch, on while clk low
XMA mlb m ck ckb vdd vss clkgen_tg wn=1 wp=1                   $ output switch (clk high: lo), the edge path
XMB mhb m ckb ck vdd vss clkgen_tg wn=1 wp=1                   $ output switch (clk low: hi), mirror of XMA
XQ m q vddd vss vdd clkgen_inv wn=1 wp=2.4                     $ q drives ~15 fF of ring and phase logic
XQN q qn vdd vss vdd clkgen_inv wn=0.84 wp=2                   $ complement for e and the rst copy switch
.ends clkgen_detff

* ---------------------------------------------------------------------------------------------
* Gates. wn, wp: widths (um); l: length (um). Series devices share the stated width.
* Pins after the logic: vp (pull-up rail), vss, vw (n-well of the pfets, always vdd).
.subckt clkgen_inv a y vp vss vw wn=0.42 wp=1 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vp vw sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* lw: length of the series nfets (delays the falling output)
.subckt clkgen_nand2 a b y vp vss vw wn=0.84 wp=0.84 lw=0.15
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l={lw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lw} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vp vss vw wn=1.2 wp=0.84
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 y c vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vp vss vw wn=0.42 wp=1
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 n1 a vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b n1 vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vp vss vw wn=0.6 wp=2.4
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 n1 a vp vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 n2 b n1 vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 y c n2 vw sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor3

* transmission gate: on while gn is high (gp low); the pfet's n-well on vdd
.subckt clkgen_tg a b gn gp vdd vss wn=0.42 wp=0.42
XMN a gn b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP a gp b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_tg
