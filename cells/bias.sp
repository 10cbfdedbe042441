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
* zero static current. bias_ok: a replica of the multiplier with a smaller ratio (3.4 against 4)
* equilibrates at 85% of the design current; its output goes high only above that current, and only
* once the start-up has let go.
* vcm = vdd/2 and vrefin = 0.28 vdd from one res_high_po string (10 uA), decoupled to vss only: the
* string's own source resistance and the MIM make a pole that holds a 10.7 MHz supply tone off both
* taps, and a unit-gain buffer of each tap drives the reference itself, since the sections draw a DC
* current from both (bias_start: vcm 28.6, 22.6, 28.0 dB and vrefin 47.5, 47.5, 42.4 dB below the tone
* on vdd at tt, ss_cold, ff_hot). A fast charge path (a second string with the same ratios, about
* 100 uA, joined to the taps and to the references by nfets) is on for a timed pulse after en rises (an
* RC timer reset by power-down: 0.29, 0.36, 0.25 us), so both are within 0.5% of their final values
* 0.31, 0.38, 0.44 us after en (bias_start, the latest of three en rises); it draws nothing in
* power-down and nothing once the pulse is over. Power-down: nfets hold the taps and the references at
* vss, and the buffers' tails are off with the bias lines.
* Supply current at tt: core 20, vbn 10, vbp 20, vbcn 10, vbcp 10, bias_ok 10, divider 10, the two
* reference buffers 80: 170 uA (bias_start: 176 uA at tt, 123 at ss_cold, 255 at ff_hot).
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
* running side; its diode then settles it (vbp needs no kick: its 20 uA replica slews its 8.5 pF).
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
* sink replica: one finger of the OTA's sink (W 45 / 20, L 0.5).
XMRNS nb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
* 0.8 pF to vss beside the OTAs' sink gates.
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- vbp: cascoded replica of the OTA's PMOS source (20 uA; PMOS source = 10, tail = 18 of it) ----
* 20 uA so that the diode's gm (about 0.2 mS) settles the OTA gates on vbp (about 8.3 pF) in tens of ns.
* sink: two fingers of the vbn replica (same devices, same cascode).
XMRPN nb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMRPNC vbp vbcn nb4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode replica: two fingers of the OTA's PMOS cascode (W 133.3 / 20, L 1).
XMRPC vbp vbcp pb4 vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=3.866 as=3.866 pd=27.24 ps=27.24
* source replica: one finger of the OTA's PMOS source (W 250 / 10, L 1).
XMRPS pb4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 0.2 pF to vdd; the OTAs' PMOS sources add their own gate-source capacitance to vdd.
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- power-down switches (on while en is low) ----
* gate lines to their off rails: small devices, each discharges its MIM in a few ns.
XMDPC vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBCP vbcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNA na enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBCN vbcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- bias_ok: replica multiplier with ratio 3.4 (5 uA branches) ----
* Its diode is fed a half copy of Iref; its 3.4x device, degenerated by 2R, would sink 85% of that half
* copy at equilibrium: node okd goes high only when Iref is above 85% of its design value.
XMPK1 nk vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNK1 nk nk vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPK2 okd vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
* Each reference is now a unit-gain five-transistor buffer of its tap: closed-loop output resistance
* about 1/gm (3 kOhm), so a few uA move it by some mV; a 5 pF and a 1.8 pF reservoir at the outputs
* take each phase's charge packets, and the buffers' bandwidth (about 10 MHz into them) leaves the
* taps' RC to hold the supply tone off. Tails from the OTA bias lines, so both draw nothing in
* power-down (vbn at vss, vbp at vdd).
* vcm: lvt nfet pair (its gate at 0.81 V at ss_cold and 1.62 V leaves the tail about 0.3 V), W 8 L 0.5
* in 2 fingers for about 0.35 mS at 20 uA; pfet mirror W 4 L 1; tail 4 fingers of the vbn replica
* (W 2.25, L 0.5: 40 uA at tt).
XMBC1 bcd vcmd bct vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC2 vcm vcm bct vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC3 bcd bcd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC4 vcm bcd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBCT bct vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
* vrefin: lvt pfet pair (its gate at 0.45 V at ss_cold), W 8 L 0.5 in 2 fingers; nfet mirror W 2 L 1;
* tail 2 fingers of the vbp replica (W 25, L 1: 40 uA at tt). The mirror's diode sits above the output,
* so vrefin settles 19, 31 and 77 mV above its tap at ss_cold, tt and ff_hot (bias_start): it only sets
* the summing nodes' level, the OTA's input common mode. A W 8 mirror (lvt or not) took the offset
* under 15 mV but settled the references 0.56 to 0.63 us after en at ss_cold, against ref_settle's 0.5.
XMBR1 brd vrefd brt brt sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR2 vrefin vrefin brt brt sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR3 brd brd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR4 vrefin brd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBRT brt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* the reservoirs: the sections' switched load sees these, as it saw the taps' caps before
XCVCO vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCVRO vrefin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* power-down: both references held at vss (W 1: vcm is under 6 mV 30 ns after en falls, bias_start).
XMDVC vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDVR vrefin enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- fast charge: a second string of the same ratios at about a tenth of the resistance ----
* w 3.5 um at half the lengths of the slow string: about 17 kOhm from vdd, about 100 uA at tt
* while on, about 4 kOhm behind vcm, so the references charge with 21 ns at tt, 30 at ss_cold (bias_start).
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
* tap switches, single nfets (they carry only the charging current). vcm sits at mid-rail: lvt, W 16
* for about 1.2 kOhm at 0.81 V of 1.62 V (ss_cold); vrefin (0.45 to 0.55 V): a regular nfet, W 1.5,
* enough for its 1.8 pF and small, since W 4 took 0.3 to 0.6% off vrefin at the end of the pulse. No
* pfet: an lvt pfet (L 0.35) off leaks about 240 nA a um with 1 V across it at ff_hot; with a W 4 one
* beside the nfet, vcm sat 2% high at ff_hot (bias_start).
XMTC fa fc vcmd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTR fb fc vrefd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the same taps onto the buffers' outputs, so that the reservoirs charge with the taps (the buffers'
* tails start only with the bias lines); at the end of the pulse the buffers take over
XMTCO fa fc vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTRO fb fc vrefin vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
