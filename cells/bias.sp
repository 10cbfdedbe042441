* bias: constant-gm reference of the macro (hand-written).
* A beta multiplier on res_high_po sets Iref = 10 uA at tt (gm of the core nfet fixed by the resistor:
* 7 uA at ss_cold, 14 uA at ff_hot). Cascoded replica branches turn it into the OTA bias lines: vbn and
* vbp are taken at the top of a cascoded replica of the OTA's own sink and PMOS source (same finger
* width, length and drain voltage, so the same model bin and no drain-voltage error): the OTA's sinks
* and sources copy the reference closely enough that the output common mode sits within a few mV of
* vcm with cmc at vbn. vbn, vbcn are decoupled to vss, vbp, vbcp to vdd on MIM, so a supply tone rides
* on the PMOS gates with the PMOS sources (design review R4).
* Start-up: node st is charged to vdd while en is low (and by its MIM to vdd on a supply ramp); st turns
* on an injector that pulls the core's PMOS gate towards its NMOS diode; once the NMOS gate rises, a
* weak nfet discharges st and the injector lets go. No current flows in it once running. While st is
* high, kicks slew the heavily loaded cascode lines (and vbn) towards their running side.
* Power-down (en low): every gate line is switched to its off rail, the divider is cut at the top;
* zero static current. bias_ok: a replica of the multiplier with a smaller ratio (3.4 against 4), whose
* pull-up is 1.4 times its half copy, trips at about half the design current (40 to 62% over the corners
* and crossings, a DC sweep of the detector's devices); its output goes high only above that current, and
* only once the start-up has let go. Far from the design current, mismatch cannot hold it low, and the
* pull-up then has about twice the pull-down's current, so it switches within tens of ns.
* vcm = vdd/2 and vrefin = 0.28 vdd from one res_high_po string (10 uA), decoupled to vss only: the
* string's own source resistance and the MIM make a pole that holds a 10.7 MHz supply tone off both
* taps, and a two-stage unit-gain buffer of each tap drives the reference itself, since the sections draw
* a DC current from both. A fast charge path (two more strings with the same ratios, about 100 and
* 200 uA, one joined to the taps and one to the references by nfets) is on for a timed pulse after en
* rises (an RC timer reset by power-down: 0.29, 0.36, 0.25 us at tt, ss_cold, ff_hot), while the
* buffers' output stages are held neutral and vbp's replica runs four times over (the boost), so that
* vbp, on which the buffers run, has settled well before the pulse ends; it draws nothing in power-down
* and nothing once the pulse is over. Power-down: nfets hold the taps and the references at vss, and
* every pfet source of the buffers is cut by a switch. Figures: bias_start, with the sections' DC draw on
* both references (doc/bias.md): the references within 0.5% of their values 0.35, 0.41, 0.30 us after
* en at tt, ss_cold, ff_hot (0.34, 0.41, 0.31 at 1.62 V; 0.22 to 0.51 at the crossings, over 0.5 only
* at ff_rchigh at 1.62 V), the OTAs' current within 5% after 0.11, 0.39, 0.10 us (`signoff sim
* benches/crossings.toml bias_start --corner ss_cold,tt,ff_hot,ss_hot,ff_lowv,ff_cold,ss_rclow,ff_rchigh
* -j 2 --samples 0`, 2026-12-25 11:01 UTC).
* Supply current at tt: core 20, vbn 10, vbp 20, vbcn 10, vbcp 10, bias_ok 14, divider 10, the two
* reference buffers 120 (20 in each first stage, 40 in each output stage): about 210 uA (bias_start:
* bias_ua), over the plan's 100 uA for the bias cell. During the pulse only: the fast strings about 300
* and vbp's boost 60 more.
* Pins: en vdd vss vbn vbcn vbp vbcp vcm vrefin bias_ok
.subckt bias en vdd vss vbn vbcn vbp vbcp vcm vrefin bias_ok

* ---- enable inverter ----
* small logic inverter; drives only switch gates. Its pfet is L 0.35: off with vdd across it while en
* is high, an L 0.15 pfet leaks about 57 nA a um at ff_hot (.op, 1.98 V across it).
XMI1P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- beta-multiplier core (10 uA a branch) ----
* PMOS mirror, lvt for headroom at ss_cold (1.62 V); L 2 um for output resistance (supply rejection).
XMPA na vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diode 1x: W/L 5 at 10 uA, moderate inversion (gm/Id about 15), so the ratio K sets a clean dVgs.
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS 4x as four separate units of the 1x device (K = 4, matched units).
XMNB1 vpc na ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB2 vpc na ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB3 vpc na ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB4 vpc na ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R sets Iref: I R = dVgs(K = 4), about 67 mV at 10 uA: about 6.6 kOhm (l 12.9 um at w 0.69 um).
XRB ns vss vss sky130_fd_pr__res_high_po w=0.69 l=12.9
* core PMOS gate decoupled to vdd (0.13 pF): it must follow a supply tone.
XCPC vpc vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---- start-up ----
* st held at vdd by its MIM to vdd on a supply ramp, and precharged while en is low (re-armed by pd).
XCST st vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* precharge: on while en is low; 1 um discharges the 53 fF in well under the 30 ns of a short pd.
XMSPRE st en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge: weak (long) so that the injector lets go only once the core nfet gate is well up.
XMSDIS st na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* injector: pulls the PMOS gate line into the NMOS diode (both turn on), in series with an en switch so
* it draws nothing in power-down.
XMSINJ vpc st sx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEN sx en na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up kicks on the bias lines (only while st is high and en is high) ----
* The two OTAs put about 2.5 pF of gate on vbcp and vbcn and 1 pF on vbn: a 10 uA branch alone would
* take about 0.3 us to slew a cascode line. While the start-up is active, each is driven towards its
* running side; its diode then settles it (vbp is not kicked: the boost below slews and settles it).
* vbcp pulled down: kick nfet (gate st) in series with an en switch so it is off in power-down; W 1
* moves the line's 5 pF in tens of ns.
XMKC1 vbcp st kc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC2 kc en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbn, vbcn pulled up: nfet followers from st (they stop about a threshold below st, near the running
* vbcn), fed through a pfet that is on only while en is high; W 1 for vbn (1.8 pF), W 2 for vbcn (3 pF).
XMKE ke enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN ke st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKCN ke st vbcn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbcn: NMOS cascode gate (10 uA) ----
* copy of the core PMOS.
XMP1 vbcn vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak diode (W/L 1/3.5): vbcn about 1.16 V at tt, leaves about 0.38 V across the OTA's sinks.
XMN1 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.45 pF to vss beside the OTAs' cascode gates.
XCBCN vbcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- vbcp: PMOS cascode gate (10 uA) ----
* copy of the core NMOS diode.
XMN3 vbcp na vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak lvt diode (W/L 1/1.3): vbcp about vdd - 1.08 V at tt, about 0.32 V across the OTA's PMOS sources.
XMP3 vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 pF to vdd: holds vdd - vbcp against a 10.7 MHz supply tone (about 32 dB, R4).
XCBCP vbcp vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ---- vbn: cascoded replica of the OTA sink (10 uA; each OTA sink = 2 x 20 of it) ----
* copy of the core PMOS.
XMRNP vbn vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode replica: one finger of the OTA's nfet cascode (W 100 / 20, L 1).
XMRNC vbn vbcn nb2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink replica: one finger of the OTA's sink (W 45 / 20, L 1).
XMRNS nb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
* 0.8 pF to vss beside the OTAs' sink gates.
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- vbp: cascoded replica of the OTA's PMOS source (20 uA; PMOS source = 10, tail = 18 of it) ----
* 20 uA so that the diode's gm (about 0.2 mS) settles the OTA gates on vbp (about 8.3 pF) in tens of ns.
* sink: two fingers of the vbn replica (same devices, same cascode).
XMRPN nb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMRPNC vbp vbcn nb4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode replica: two fingers of the OTA's PMOS cascode (W 133.3 / 20, L 1).
XMRPC vbp vbcp pb4 vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=3.866 as=3.866 pd=27.24 ps=27.24
* source replica: one finger of the OTA's PMOS source (W 250 / 10, L 1).
XMRPS pb4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 0.2 pF to vdd; the OTAs' PMOS sources add their own gate-source capacitance to vdd.
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- vbp boost: three more copies of vbp's replica, joined to vbp during the fast-charge pulse ----
* vbp carries about 10 pF of gate (both OTAs' tails and PMOS sources, the buffers' sources). Its 20 uA
* replica alone slewed it down from vdd at about 2.8 V/us and then settled it with a time constant of
* about 40 ns (that capacitance over the diode's gm): at ss_cold vbp was still 15 mV (about 17% of the
* OTAs' current) from its value when the pulse ended at 0.36 us, the buffers' output stages on vbp were
* not neutral, and the references stood 1.3 to 3.5% high and rose to 2.3 to 5.9% after the pulse
* (doc/failures.md, 54). During the pulse (fx low), three more copies of the whole replica run in
* parallel with it (60 uA at tt): four times the current slews vbp four times as fast, and four times
* the width at four times the current holds it at its own level with a quarter of the time constant
* (vbp within about 3 mV of its value 0.2 us after en at ss_cold, against 0.45 us before). Outside the
* pulse both ends are open: no current.
* PMOS side: three fingers of the source replica (W 25 L 1 each, as XMRPS) and six of its cascode (W 6.67
* L 1 each, as XMRPC's two): the replica's current density, so its level; opened by a pfet in the
* cascode's drain (its drop moves no current), gate fx, W 10 L 0.35 like the buffers' switches (off, its
* gate and source at vdd, vbp about 1 V below: L 0.35 leaks far less than L 0.15).
XMBPS pbb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=1 nf=3 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMBPC pbc vbcp pbb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBPW vbp fx pbc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS side: six fingers of the sink replica (W 2.25 L 1 each, as XMRPN) under a small cascode on vbcn
* (W 10 L 0.5 in two fingers, not three copies of XMRPNC, W 30 L 1): when the branch stops, its
* cascode's gate takes a sixth of the charge from vbcn (three copies of XMRPNC took vbcn 10 mV down at
* the end of the pulse at ss_cold, and vbp 3.4 mV up with it; without a cascode the sink, its drain at
* vbp, ran 6 mV of vbp below the replica's level). Opened by a pfet in the cascode's drain, gate fx like
* the PMOS side's, so that both ends open on one edge of fx (vbp then steps about 5 mV up at ss_cold and
* 3 mV down at tt as the replica alone takes over). The sink side on fc, an inverter after fx, left the
* sink pulling vbp down alone for a few ns (6 mV low 40 ns after the pulse at ss_cold); on fcb, an
* inverter of fc, the bench's .op at ff_cold fell back to a transient op that left the pulse on
* (doc/failures.md, 55). lvt, W 20 L 0.35: its gate-source voltage is vbp's, 0.83 V at ss_cold, where a
* regular pfet W 20 L 0.15 could not carry the 60 uA and left vbp 86 mV high through the pulse; off, its
* gate at vdd sits 0.6 V or more above its source.
XMBNW nbc fx vbp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBNC nbc vbcn nbb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBNS nbb vbn vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 nf=6 ad=3.915 as=3.915 pd=27.58 ps=27.58

* ---- power-down switches (on while en is low) ----
* gate lines to their off rails: small devices, each discharges its MIM in a few ns.
XMDPC vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBCP vbcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNA na enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBCN vbcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- bias_ok: replica multiplier with ratio 3.4 (5 uA branches), pull-up 1.4 times its half copy ----
* Its diode is fed a half copy of Iref; its 3.4x device, degenerated by 2R, sinks about 85% of that half
* copy at the design current, and less than in proportion below it (the degeneration). With a pull-up of
* the same size (W 5) the detector tripped at 85 to 91% of the design current, so that the mismatch of
* a draw could hold bias_ok low for a microsecond or for good (doc/failures.md, 42). The pull-up is W 7 (1.4 times the half copy): okd goes
* high once Iref is above about half its design value: 48% at tt, 62% at ss_cold, 40% at ff_hot, 41 to
* 59% at the crossings (DC sweep of these devices with Iref forced through the core's PMOS diode).
XMPK1 nk vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNK1 nk nk vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPK2 okd vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 3.4 x the half diode (W 5): 17 um.
XMNK2 okd nk nks vss sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
* 2R: two core resistors in series.
XRK1 nks nkm vss sky130_fd_pr__res_high_po w=0.69 l=12.9
XRK2 nkm vss vss sky130_fd_pr__res_high_po w=0.69 l=12.9
* okd held low in power-down and at power-up (MIM to vss keeps it there while all is off).
XMDOK okd enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDNK nk enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 10 x 10 um (about 0.2 pF): the 5 uA pull-up needs about 40 ns to raise it, longer than the start-up's
* transient in which the PMOS side leads the NMOS side.
XCOK okd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* okd -> inverter -> NOR -> bias_ok.
XMO1P okb okd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1N okb okd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three-input NOR (okb, enb, st): low in power-down and while the start-up is still active.
* pfets W 3 each (three in series), nfets minimum.
XMO2P1 ono okb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO2P2 onp enb ono vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO2P3 bias_ok st onp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO2N1 bias_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2N2 bias_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2N3 bias_ok st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- vcm and vrefin divider: 25 : 11 : 14 by length (about 185 kOhm, 10 uA at tt) ----
* w 0.69 um: half the mismatch of w 0.35 (Pelgrom on w l) for twice the length, so the end of the fast
* charge leaves a smaller step under mismatch; lengths trimmed for the heads' share to the ratios of a
* w 0.35 string of 92 : 40 : 51 um (.op of the strings alone: within 0.03% of it at every corner).
* top switch: off in power-down, so the string and both references fall to vss; L 0.35 (W 20 for a
* 3.5 mV drop at tt) because an L 0.15 pfet leaks about 57 nA a um with vdd across it at ff_hot.
XMDIV dt enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRD1 dt vcmd vss sky130_fd_pr__res_high_po w=0.69 l=193.57
XRD2 vcmd vrefd vss sky130_fd_pr__res_high_po w=0.69 l=84.72
XRD3 vrefd vss vss sky130_fd_pr__res_high_po w=0.69 l=107.68
* vcmd: 5 pF to vss (50 x 50 um) against the string's 46 kOhm: the pole that holds the supply tone off it
* (4 pF gave 26.4 dB at ff_hot in an .ac of a w 0.35 string alone, 5 pF 28.3); vrefd sits one more RC
* down the string, so 1.8 pF to vss keeps it quieter still.
XCVC vcmd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCVR vrefd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* power-down: the string's taps held at vss (W 1: under 6 mV 30 ns after en falls, bias_start).
XMDVCD vcmd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVRD vrefd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reference buffers: vcm and vrefin follow the string's taps ----
* The sections draw a net DC current from their references: each switch that opens leaves its channel
* charge on the plates, which the next phase hands to vcm or vrefin (about 3.5 uA from each reference
* for one extracted section at tt). Against the string's 46 kOhm that took vcm from 0.91 to 0.75 V and
* vrefin from 0.51 to 0.42 V within 2 us, and the outputs' common mode with them (doc/failures.md, 35).
* Each reference is a unit-gain two-stage buffer of its tap: its loop gain divides the open-loop output
* resistance, so the sections' few uA move it by under a mV; a 5 pF and a 1.8 pF reservoir at the
* outputs take each phase's charge packets, and the buffers' bandwidth (4 to 6 MHz) leaves the taps' RC
* and the reservoirs to hold the supply tone off. Both draw nothing in power-down.
* Loop gain, phase margin and offset at the .op with the reservoirs and the sections' load (bias_start:
* an AC on each tap through a bench capacitor gives the follower's loop gain T = H/(1 - H), H =
* v(ref)/v(tap); the sections' net DC draw and their switched capacitance as an equivalent resistance
* are the bench's). The first buffers, a single stage each (pair L 0.5, a plain W 4 L 1 pfet mirror on
* vcm's, a plain W 2 L 1 nfet mirror on vrefin's), had 21 and 15 dB of loop gain at tt and none at ff,
* 1.62 V, 85 C, where vcm's mirror diode took 1.36 V of the 1.62 V and vcm sat 46 mV under its tap; and a
* single stage, however much gain, leaves about 1/gm of its pair (2.6 kOhm) at its output, so the
* sections' 7 uA took vcm 17 mV (about 2%) down (doc/failures.md, 43).
* Each buffer is now two stages: a pfet input pair on a tail from vbp, an nfet mirror, and an nfet
* common-source output on a pfet current source from vbp, with Miller compensation (MIM with a
* res_high_po in series) from the output to the first stage's output. Every device's gate-source
* voltage rides on its own rail: the nfets' on vss, the pfets' on vbp, which follows vdd (decoupled to
* it), so a supply tone moves neither stage's current (vcm 26 to 36 dB below the tone on vdd). The same
* circuit and sizes for both; vrefin's smaller reservoir puts its output pole higher.
* Pair: lvt pfet W 48 L 1 in 12 fingers a side (10 uA a side): wide, for a low gate-source voltage, so
* that the tail keeps its headroom over vcm's 0.81 V at 1.62 V (it reaches the edge of saturation at
* ss, 1.62 V, -40 C); L 1 for gain. Bulk at its own source (its own well).
* Tail: one finger of the vbp replica (W 25, L 1: 20 uA at tt) under a series switch (regular pfet
* W 10 L 0.35, gate enb) that cuts it in power-down, where an lvt pfet with its gate at vdd still leaks
* (doc/failures.md, 44).
* Mirror: lvt nfet W 4 L 2 (10 uA): its diode sits near 0.5 V and sets the output device's gate.
* Output: lvt nfet W 16 L 2 in 4 fingers, four times the mirror at four times its current (40 uA), so
* the first stage is balanced at the operating point (no systematic offset); pfet source 2 fingers of
* the vbp replica (W 50 L 1: 40 uA at tt) under a series switch (W 20 L 0.35, gate enb). It sources up
* to 40 uA into the reference; the sections draw about 3.5 uA a section from each at tt.
* Compensation: 4 pF (45 x 45 um) with about 5 kOhm (res_high_po w 0.69 l 10) in series, which puts
* the right-half-plane zero to the left: phase margin 73 to 78 degrees on vcm's loop and 89 to 93 on
* vrefin's at tt, ff_hot and the low-supply crossings, loop gain 48 to 57 dB (36 dB on vrefin's at ff,
* 1.62 V, 85 C), unity gain at 4 to 6 MHz (an .op and .ac of the bias cell and two OTAs at the corners).
* Power-down: the first stage's output is pulled to vss (the output device off), both pfet sources are
* cut, and the reference itself is held at vss (below).
XMBC1 bcd vcm bct bct sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMBC2 bx vcmd bct bct sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMBC3 bcd bcd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC4 bx bcd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBCT bct vbp bcs vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBCS bcs enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBC5 vcm bx vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBC6 vcm vbp bls vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBLS bls enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRBZ vcm bz vss sky130_fd_pr__res_high_po w=0.69 l=10
XCBC bz bx sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMDBC bx enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* during the fast-charge pulse (fc high) the first stage's output is joined to bq, a replica of the
* mirror's diode at its balanced current (below), which is the level that node takes at balance: the
* output device then sinks what its pfet source gives (both four times the replica, both from vbp), the
* fast charge alone sets the reference, and the compensation capacitor charges to its running voltage,
* so the loop takes over at the end of the pulse from its own operating point. Left free, that node was
* pulled up through the compensation capacitor as the fast charge raised vcm, the output device sank
* the fast string's current, and the taps reached 0.5% of their value 1.2 us after en; joined to the
* mirror's own diode instead, the stage turned into positive feedback (the diode's current follows the
* reference through the pair) and vrefin stood 12% high at the end of the pulse at ss_cold
* (doc/failures.md, 45).
XMBCF bx fc bq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vrefin: the same buffer on vrefd (0.45 to 0.55 V, far inside the pair's range).
XMBR1 brd vrefin brt brt sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMBR2 brx vrefd brt brt sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMBR3 brd brd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR4 brx brd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBRT brt vbp brs vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBRS brs enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR5 vrefin brx vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBR6 vrefin vbp brl vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBRL brl enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRBRZ vrefin brz vss sky130_fd_pr__res_high_po w=0.69 l=10
XCBR brz brx sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMDBR brx enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBRF brx fc bq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bq: the replica of a mirror diode at its balanced current, shared by both buffers (their output
* devices are alike), on only during the pulse (fx is low then): one finger of the vbp replica (W 25
* L 1: 20 uA at tt) under a switch like the tail's (W 10 L 0.35) into an lvt nfet diode W 8 L 2 in 2
* fingers of the mirrors' W 4: every finger at the width and current density of the devices it stands
* for, so that the output stage is neutral during the pulse at every corner. (A half finger, W 12.5, is
* another model bin from the W 25 fingers of the output's pfet source: the stage then sourced current
* during the pulse and left the references 1 to 3% high at its end at ss_cold.)
XMBQS bqs fx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBQP bq vbp bqs vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBQN bq bq vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the reservoirs: the sections' switched load sees these, as it saw the taps' caps before
XCVCO vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCVRO vrefin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* power-down: both references held at vss (W 1: vcm is under 6 mV 30 ns after en falls, bias_start).
XMDVC vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVR vrefin enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- fast charge: a second string of the same ratios at about a tenth of the resistance ----
* w 3.5 um at half the lengths of the slow string: about 17 kOhm from vdd, about 100 uA at tt
* while on, about 4 kOhm behind vcmd: it charges the taps (vcmd, vrefd) alone; the references have a
* string of their own (below). (With the single-stage buffers these figures were taken with it on the
* references as well; they were not taken again for the taps alone.)
* Top at vdd, a switch at the bottom only: off, the string sits at vdd and draws nothing. Lengths trimmed
* against the slow string (whose top sits 3.5 mV below vdd behind XMDIV), bottom switch included, so that
* with the pulse on vcm sits 0.24 to 0.26% and vrefin 0.18 to 0.24% above its final value at tt, ss_cold
* and ff_hot (.op of the strings alone): the tap switches' channel and overlap charge at the end of the
* pulse takes vcm down by 0.18 to 0.30% and vrefin by 0.09 to 0.37% (bias_start), so the end of the pulse
* leaves them within about 0.15% of their final values.
XRF1 vdd fa vss sky130_fd_pr__res_high_po w=3.5 l=92.35
XRF2 fa fb vss sky130_fd_pr__res_high_po w=3.5 l=40.11
XRF3 fb fz vss sky130_fd_pr__res_high_po w=3.5 l=50.89
* bottom switch: W 40 (about 19 Ohm, a small share of the string, trimmed with it); fcd follows fc
* through two inverters, so it opens as fc crosses mid-rail, where the tap nfets (gate a threshold
* above their reference) are already about off: the taps let go of a string that still holds its ratios.
XMFB fz fcd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tap switches, single nfets (they carry only the charging current). vcmd sits at mid-rail: lvt, W 16
* for about 1.2 kOhm at 0.81 V of 1.62 V (ss_cold); vrefd (0.45 to 0.55 V): a regular nfet, W 1.5,
* enough for 1.8 pF and small, since W 4 took 0.3 to 0.6% off vrefin at the end of the pulse. No
* pfet: an lvt pfet (L 0.35) off leaks about 240 nA a um with 1 V across it at ff_hot; with a W 4 one
* beside the nfet, vcm sat 2% high at ff_hot (bias_start).
XMTC fa fc vcmd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTR fb fc vrefd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* a second string for the buffers' outputs (the same lengths at w 7: half the resistance, about 200 uA
* at tt while on), so that the reservoirs charge with the taps (the buffers' tails start only with the
* bias lines) while the buffers' output stages are held neutral (XMBCF, XMBRF); at the end of the pulse
* the buffers take over. On one string with the taps, the sections' DC draw from the references (7 uA)
* pulled the string's taps about 4% down through its 4 kOhm, and the taps (behind the slow string's RC)
* then took 0.9 us to reach 0.5% (doc/failures.md, 45). On a string of its own the draw moves only the
* references at the end of the pulse, which their buffers take back; the ratio's trim against the bottom
* switch was not redone for this width (its switch is W 40 like the first string's).
XRF1B vdd fa2 vss sky130_fd_pr__res_high_po w=7 l=92.35
XRF2B fa2 fb2 vss sky130_fd_pr__res_high_po w=7 l=40.11
XRF3B fb2 fz2 vss sky130_fd_pr__res_high_po w=7 l=50.89
XMFB2 fz2 fcd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTCO fa2 fc vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTRO fb2 fc vrefin vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- fast-charge timer: a pulse from en's rise while tm is below the inverter's threshold ----
* tm charges from vss through 360 kOhm (w 0.35, l 360) into 1.5 pF once en is high: a pulse of 0.29 us
* at tt, 0.36 at ss_cold, 0.25 at ff_hot (bias_start), the same after a 30 ns power-down (W 1 resets tm
* to vss inside it). Once tm is at vdd nothing flows; with en low the charging pfet (L 0.35) is off.
XMTP tr enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT tr tm vss sky130_fd_pr__res_high_po w=0.35 l=360
XCT tm vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XMTD tm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold inverter: L 1 so that the slow crossing of tm draws little crossbar current.
XMT1P tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1N tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fx = NAND(tmb, en): low while en is high and the timer has not run out.
XMT2P1 fx tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2P2 fx en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N1 fx tmb tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N2 tn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fc (high during the pulse) drives the tap switches; fdb and fcd delay it for the bottom switch. The
* inverters whose output rests low (fc, fcd) have L 0.35 pfets: off with vdd across them outside the
* pulse, an L 0.15 pfet would leak about 57 nA a um at ff_hot.
XMT3P fc fx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3N fc fx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4P fdb fc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4N fdb fc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT5P fcd fdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5N fcd fdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
