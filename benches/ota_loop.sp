ota_loop: OTA loop gain of the section's own cells, each phase configuration, with slew, supply current and settling
* The network is the section's own: ota, cmfb, the three `array` instances (switches, cap9/cap4 units), with
* the wiring of the extracted section as lumped loads (section_wires, and array_wires on each array's
* plates: cells/wires.sp), wired as cells/section.sp wires them (Xota sn sp outp outn;
* arrays A, B, C on lines 0, 1, 2). The phase lines are held at DC, one copy of the network for each
* configuration, each copy with its own bias cell:
*   Xi  integrate: phase 0, rst low (p0, e0, t0 high): A integrates (C, CD in feedback, CI tracks the
*       input), C holds (its CI dumps into the summing nodes, input plates joined), B dumps (C's output
*       plate to vcm, its summing plate to the other side's summing node); CMFB refresh set 2 across the
*       sense caps, set 0 charging.
*   Xr  reset: phase 0, rst high (p0, e0, r0 high, t0 low): as Xi, but C's CI does not dump and B's C goes
*       to vrefin instead of across to the other summing node (less capacitance on the summing nodes).
*   Xg  the gap between phases: every line low; no switch conducts, only the sense caps of the CMFB remain
*       (refresh caps out). The differential loop is open there (no feedback capacitor is connected),
*       so only the common-mode loop is judged in this copy.
* The next stage's load on each output: the three arrays of a second section on the same lines (in
* phase 0 its array A's CI tracks this section's output; the others add their open switches), whose
* summing nodes and outputs are held at vrefin and vcm by ideal sources (that section's OTA, the
* environment), plus 0.5 pF a side. The input of the section is held at vcm (an AC ground: in phase 0
* the input meets only the tracking CI, which does not touch the summing nodes).
* Plates that no conducting switch reaches in a configuration are held at their reference level
* (summing-side plates at vrefin, output- and input-side plates at vcm, refresh plates at vcm and vbn)
* through 1 GOhm (bench only), where the circuit leaves them after their last connection.
*
* Loops broken between the OTA's outputs (ox, driver side) and the rest (oy: arrays, CMFB, next stage,
* wire loads) by Middlebrook double injection (a 0 V source in series, a current source into the load
* side): T = (Tv Ti - 1) / (Tv + Ti + 2), differential with antisymmetric and common mode with symmetric
* injection. Both loops are closed at DC in this bench only:
* - 1 GOhm from each summing node to a copy of the output that feeds it (sp from outp, sn from outn)
*   shifted by vrefin - vcm, so that the summing node rests at vrefin when the output rests at vcm;
* - from cmc to the level that the switched-capacitor CMFB holds it at in steady state
*   ((outp + outn)/2 - vcm + vbn), through 1 MH: above 1 GOhm from 160 Hz up (the sweep starts at
*   1 kHz) and a short at DC, so that no leakage of the open CMFB switches sets cmc.
* Operating point (design review R5): vod_mv (ox differential) and vocm_err_mv (ox common mode minus vcm)
* of each copy, the worst of each, and their magnitudes abs_vod_mv, abs_vocm_err_mv for the rows;
* sum_err_*_mv, the summing nodes' common mode against vrefin (the leakage into them through 1 GOhm).
* Only if every copy is within 10 mV of vcm and 1 mV of offset does the bench run the loop analyses and
* the transient and print their figures; otherwise it prints only the operating point.
* Loop figures: pm_deg (the worse of integrate and reset), cm_pm_deg (the worst of the three), each
* copy's, ugf_mhz and cm_ugf_mhz (integrate), dc_gain_db (the OTA's own differential gain, ox over
* the summing nodes, at 1 kHz, far below its output pole; the lower of integrate and reset).
* idd_ua: the OTA's own supply current (its vdd pin) at the operating point of the integrate copy.
* Transient on the integrate copy (loop closed through the 0 V probes): a charge of 0.3 V x 13 units
* (C + CD; cunit_ff, one MIM unit's capacitance at this corner, from an AC run on a lone unit) is pushed
* into sp and drawn out of sn in 0.25 ns (as the dumping capacitors deliver theirs at a phase start), so
* outp steps down and outn up by 0.3 V a side. step_mv: the differential step. step_slope_v_ns: the
* largest dV/dt of each output towards its final value from 0.5 ns after the injection ends (the
* injection first kicks the outputs the other way through C + CD, and its charge then spreads over the
* summing-node capacitors; that passive part is over by then), the slower side.
* slew_v_ns: the OTA's output slew per side from a second step with three times the charge, which
* steers the whole tail: each side's mean slope from 20% to 60% of its own excursion, the slower of
* the rising and the falling side (slew_rise_v_ns, slew_fall_v_ns), with each side's excursion
* (swing_fall_mv, swing_rise_mv).
* settle_ns: from the start of the injection to the last time the differential output is outside
* 0.2% of its step around its final value (the mean of the last 2 ns of a 48 ns record after the step,
* which must not move by more than a tenth of that band over its last 5 ns).

Vs vdd 0 {vdd}
Ven en 0 {vdd}

* ---- one section around its OTA, with the next stage's load (bench environment around the cells) ----
* pins: driver-side outputs ox*, load-side outputs oy*, the OTA's supply pin vdda, phase lines
.subckt sect oxp oxn oyp oyn vdda
+ p0 p0b p1 p1b p2 p2b e0 e1 e2 t0 t0b t1 t1b t2 t2b r0 r1 r2 en vdd vss
Xb en vdd vss vbn vbcn vbp vbcp vcm vrefin bias_ok bias
* the section's cells, wired as in cells/section.sp
Xota sn sp oxp oxn cmc vbn vbcn vbp vbcp en vdda vss ota
Xcm oyp oyn cmc vcm vbn p0 p0b p1 p1b p2 p2b vdd vss cmfb
XA sp sn oyp oyn inp inn vcm vrefin p0 p0b e0 p1 p1b t1 t1b p2 p2b t2 r2 vdd vss array
XB sp sn oyp oyn inp inn vcm vrefin p1 p1b e1 p2 p2b t2 t2b p0 p0b t0 r0 vdd vss array
XC sp sn oyp oyn inp inn vcm vrefin p2 p2b e2 p0 p0b t0 t0b p1 p1b t1 r1 vdd vss array
Xw sp sn oyp oyn cmc section_wires
* the plates' extracted loads (cells/wires.sp), on each array's inner nets
XwA xa.cs_p xa.co_p xa.ds_p xa.do_p xa.is_p xa.ii_p xa.cs_n xa.co_n xa.ds_n xa.do_n xa.is_n xa.ii_n vss array_wires
XwB xb.cs_p xb.co_p xb.ds_p xb.do_p xb.is_p xb.ii_p xb.cs_n xb.co_n xb.ds_n xb.do_n xb.is_n xb.ii_n vss array_wires
XwC xc.cs_p xc.co_p xc.ds_p xc.do_p xc.is_p xc.ii_p xc.cs_n xc.co_n xc.ds_n xc.do_n xc.is_n xc.ii_n vss array_wires
* the section's input held at vcm (environment)
Eip inp vss vcm vss 1
Ein inn vss vcm vss 1
* next stage: the arrays of a second section on the same lines, its summing nodes and outputs held
Es2 s2 vss vrefin vss 1
Eo2 o2 vss vcm vss 1
X2A s2 s2 o2 o2 oyp oyn vcm vrefin p0 p0b e0 p1 p1b t1 t1b p2 p2b t2 r2 vdd vss array
X2B s2 s2 o2 o2 oyp oyn vcm vrefin p1 p1b e1 p2 p2b t2 t2b p0 p0b t0 r0 vdd vss array
X2C s2 s2 o2 o2 oyp oyn vcm vrefin p2 p2b e2 p0 p0b t0 t0b p1 p1b t1 r1 vdd vss array
Xw2A x2a.cs_p x2a.co_p x2a.ds_p x2a.do_p x2a.is_p x2a.ii_p x2a.cs_n x2a.co_n x2a.ds_n x2a.do_n x2a.is_n x2a.ii_n vss array_wires
Xw2B x2b.cs_p x2b.co_p x2b.ds_p x2b.do_p x2b.is_p x2b.ii_p x2b.cs_n x2b.co_n x2b.ds_n x2b.do_n x2b.is_n x2b.ii_n vss array_wires
Xw2C x2c.cs_p x2c.co_p x2c.ds_p x2c.do_p x2c.is_p x2c.ii_p x2c.cs_n x2c.co_n x2c.ds_n x2c.do_n x2c.is_n x2c.ii_n vss array_wires
* external load of the next stage (environment)
Clp oyp vss 0.5p
Cln oyn vss 0.5p
* DC closure of the differential loop (1 GOhm, bench only): summing node held at its output - vcm + vrefin
Bfp hp vss V = v(oyp) - v(vcm) + v(vrefin)
Rfp hp sp 1G
Bfn hn vss V = v(oyn) - v(vcm) + v(vrefin)
Rfn hn sn 1G
* DC closure of the CM loop (bench only): cmc to its steady-state level through 1 MH
Bfc hc vss V = (v(oyp) + v(oyn))/2 - v(vcm) + v(vbn)
Lfc hc cmc 1e6
* first guesses of the operating point, so that Newton converges without gmin stepping: outputs at vcm,
* summing nodes at vrefin; the bias lines as lines in vdd through their .op values at ss_cold and ff_hot
* (this bench; within 20 mV of tt's)
.nodeset v(oxp)={vdd/2} v(oxn)={vdd/2} v(oyp)={vdd/2} v(oyn)={vdd/2} v(sp)={0.28*vdd} v(sn)={0.28*vdd}
.nodeset v(vcm)={vdd/2} v(vrefin)={0.28*vdd} v(cmc)=0.76 v(vbn)=0.76 v(xb.na)=0.68 v(vbcp)={vdd-1.13}
.nodeset v(xb.vpc)={1.617*vdd-1.878} v(vbp)={1.797*vdd-2.084} v(vbcn)={0.622*vdd+0.043}
.ends sect

* ---- level holders for plates that float in a configuration (1 GOhm, bench only) ----
.subckt hold_c cs_p co_p cs_n co_n vcm vrefin
Rcsp cs_p vrefin 1G
Rcop co_p vcm 1G
Rcsn cs_n vrefin 1G
Rcon co_n vcm 1G
.ends hold_c
.subckt hold_cd ds_p do_p ds_n do_n vcm vrefin
Rdsp ds_p vrefin 1G
Rdop do_p vcm 1G
Rdsn ds_n vrefin 1G
Rdon do_n vcm 1G
.ends hold_cd
.subckt hold_ci is_p ii_p is_n ii_n vcm vrefin
Risp is_p vrefin 1G
Riip ii_p vcm 1G
Risn is_n vrefin 1G
Riin ii_n vcm 1G
.ends hold_ci
* the joined input plates of a dumping CI
.subckt hold_ii ii_p ii_n vcm
Riip ii_p vcm 1G
Riin ii_n vcm 1G
.ends hold_ii
* a CMFB refresh set: output-side plates at vcm, cmc-side plates at vbn
.subckt hold_ref tp bp tn bn vcm vbn
Rtp tp vcm 1G
Rbp bp vbn 1G
Rtn tn vcm 1G
Rbn bn vbn 1G
.ends hold_ref

* ---- integrate: phase 0, rst low ----
Xi oxip oxin oyip oyin vddai vdd 0 0 vdd 0 vdd vdd 0 0 vdd 0 0 vdd 0 vdd 0 0 0 en vdd 0 sect
Vai vdd vddai 0
Vzip oyip oxip dc 0 ac 0
Vzin oyin oxin dc 0 ac 0
Izip 0 oyip dc 0 ac 0
Izin 0 oyin dc 0 ac 0
* floating in phase 0: B's CD and CI, C's C and its joined CI input plates; CMFB refresh set 1
Xhi1 xi.xb.ds_p xi.xb.do_p xi.xb.ds_n xi.xb.do_n xi.vcm xi.vrefin hold_cd
Xhi2 xi.xb.is_p xi.xb.ii_p xi.xb.is_n xi.xb.ii_n xi.vcm xi.vrefin hold_ci
Xhi3 xi.xc.cs_p xi.xc.co_p xi.xc.cs_n xi.xc.co_n xi.vcm xi.vrefin hold_c
Xhi4 xi.xc.ii_p xi.xc.ii_n xi.vcm hold_ii
Xhi5 xi.x2b.ds_p xi.x2b.do_p xi.x2b.ds_n xi.x2b.do_n xi.vcm xi.vrefin hold_cd
Xhi6 xi.x2b.is_p xi.x2b.ii_p xi.x2b.is_n xi.x2b.ii_n xi.vcm xi.vrefin hold_ci
Xhi7 xi.x2c.cs_p xi.x2c.co_p xi.x2c.cs_n xi.x2c.co_n xi.vcm xi.vrefin hold_c
Xhi8 xi.x2c.ii_p xi.x2c.ii_n xi.vcm hold_ii
Xhi9 xi.xcm.tp1 xi.xcm.bp1 xi.xcm.tn1 xi.xcm.bn1 xi.vcm xi.vbn hold_ref
* the step of the transient: a charge into sp, drawn out of sn (0 outside the transient)
* (its amplitude is set in the control block from the unit's capacitance)
Iinj xi.sn xi.sp dc 0 pulse(0 1m 2n 50p 50p 150p 1)

* ---- reset: phase 0, rst high ----
Xr oxrp oxrn oyrp oyrn vddar vdd 0 0 vdd 0 vdd vdd 0 0 0 vdd 0 vdd 0 vdd vdd 0 0 en vdd 0 sect
Var vdd vddar 0
Vzrp oyrp oxrp dc 0 ac 0
Vzrn oyrn oxrn dc 0 ac 0
Izrp 0 oyrp dc 0 ac 0
Izrn 0 oyrn dc 0 ac 0
* floating in phase 0 with rst high: B's CD and CI, C's C and CI; CMFB refresh set 1
Xhr1 xr.xb.ds_p xr.xb.do_p xr.xb.ds_n xr.xb.do_n xr.vcm xr.vrefin hold_cd
Xhr2 xr.xb.is_p xr.xb.ii_p xr.xb.is_n xr.xb.ii_n xr.vcm xr.vrefin hold_ci
Xhr3 xr.xc.cs_p xr.xc.co_p xr.xc.cs_n xr.xc.co_n xr.vcm xr.vrefin hold_c
Xhr4 xr.xc.is_p xr.xc.ii_p xr.xc.is_n xr.xc.ii_n xr.vcm xr.vrefin hold_ci
Xhr5 xr.x2b.ds_p xr.x2b.do_p xr.x2b.ds_n xr.x2b.do_n xr.vcm xr.vrefin hold_cd
Xhr6 xr.x2b.is_p xr.x2b.ii_p xr.x2b.is_n xr.x2b.ii_n xr.vcm xr.vrefin hold_ci
Xhr7 xr.x2c.cs_p xr.x2c.co_p xr.x2c.cs_n xr.x2c.co_n xr.vcm xr.vrefin hold_c
Xhr8 xr.x2c.is_p xr.x2c.ii_p xr.x2c.is_n xr.x2c.ii_n xr.vcm xr.vrefin hold_ci
Xhr9 xr.xcm.tp1 xr.xcm.bp1 xr.xcm.tn1 xr.xcm.bn1 xr.vcm xr.vbn hold_ref

* ---- the gap: every line low ----
Xg oxgp oxgn oygp oygn vddag 0 vdd 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd 0 vdd 0 0 0 en vdd 0 sect
Vag vdd vddag 0
Vzgp oygp oxgp dc 0 ac 0
Vzgn oygn oxgn dc 0 ac 0
Izgp 0 oygp dc 0 ac 0
Izgn 0 oygn dc 0 ac 0
* every plate floats, and every CMFB refresh set
Xhg1 xg.xa.cs_p xg.xa.co_p xg.xa.cs_n xg.xa.co_n xg.vcm xg.vrefin hold_c
Xhg2 xg.xa.ds_p xg.xa.do_p xg.xa.ds_n xg.xa.do_n xg.vcm xg.vrefin hold_cd
Xhg3 xg.xa.is_p xg.xa.ii_p xg.xa.is_n xg.xa.ii_n xg.vcm xg.vrefin hold_ci
Xhg4 xg.xb.cs_p xg.xb.co_p xg.xb.cs_n xg.xb.co_n xg.vcm xg.vrefin hold_c
Xhg5 xg.xb.ds_p xg.xb.do_p xg.xb.ds_n xg.xb.do_n xg.vcm xg.vrefin hold_cd
Xhg6 xg.xb.is_p xg.xb.ii_p xg.xb.is_n xg.xb.ii_n xg.vcm xg.vrefin hold_ci
Xhg7 xg.xc.cs_p xg.xc.co_p xg.xc.cs_n xg.xc.co_n xg.vcm xg.vrefin hold_c
Xhg8 xg.xc.ds_p xg.xc.do_p xg.xc.ds_n xg.xc.do_n xg.vcm xg.vrefin hold_cd
Xhg9 xg.xc.is_p xg.xc.ii_p xg.xc.is_n xg.xc.ii_n xg.vcm xg.vrefin hold_ci
Xhg10 xg.x2a.cs_p xg.x2a.co_p xg.x2a.cs_n xg.x2a.co_n xg.vcm xg.vrefin hold_c
Xhg11 xg.x2a.ds_p xg.x2a.do_p xg.x2a.ds_n xg.x2a.do_n xg.vcm xg.vrefin hold_cd
Xhg12 xg.x2a.is_p xg.x2a.ii_p xg.x2a.is_n xg.x2a.ii_n xg.vcm xg.vrefin hold_ci
Xhg13 xg.x2b.cs_p xg.x2b.co_p xg.x2b.cs_n xg.x2b.co_n xg.vcm xg.vrefin hold_c
Xhg14 xg.x2b.ds_p xg.x2b.do_p xg.x2b.ds_n xg.x2b.do_n xg.vcm xg.vrefin hold_cd
Xhg15 xg.x2b.is_p xg.x2b.ii_p xg.x2b.is_n xg.x2b.ii_n xg.vcm xg.vrefin hold_ci
Xhg16 xg.x2c.cs_p xg.x2c.co_p xg.x2c.cs_n xg.x2c.co_n xg.vcm xg.vrefin hold_c
Xhg17 xg.x2c.ds_p xg.x2c.do_p xg.x2c.ds_n xg.x2c.do_n xg.vcm xg.vrefin hold_cd
Xhg18 xg.x2c.is_p xg.x2c.ii_p xg.x2c.is_n xg.x2c.ii_n xg.vcm xg.vrefin hold_ci
Xhg19 xg.xcm.tp0 xg.xcm.bp0 xg.xcm.tn0 xg.xcm.bn0 xg.vcm xg.vbn hold_ref
Xhg20 xg.xcm.tp1 xg.xcm.bp1 xg.xcm.tn1 xg.xcm.bn1 xg.vcm xg.vbn hold_ref
Xhg21 xg.xcm.tp2 xg.xcm.bp2 xg.xcm.tn2 xg.xcm.bn2 xg.vcm xg.vbn hold_ref

.include $ROOT/cells/wires.sp
.include $ROOT/cells/section.sp

* one MIM unit alone, driven in the first AC run: its capacitance at this corner sets the step's charge
Vcu cu 0 dc 0 ac 0
Xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.save all
.control
op
* ---- operating point (R5) ----
let vocm_err_integ_mv = ((v(oxip) + v(oxin))/2 - v(xi.vcm)) * 1000
let vocm_err_reset_mv = ((v(oxrp) + v(oxrn))/2 - v(xr.vcm)) * 1000
let vocm_err_gap_mv = ((v(oxgp) + v(oxgn))/2 - v(xg.vcm)) * 1000
let vod_integ_mv = (v(oxip) - v(oxin)) * 1000
let vod_reset_mv = (v(oxrp) - v(oxrn)) * 1000
let vod_gap_mv = (v(oxgp) - v(oxgn)) * 1000
let vocm_err_mv = vocm_err_integ_mv
if abs(vocm_err_reset_mv) gt abs(vocm_err_mv)
  let vocm_err_mv = vocm_err_reset_mv
end
if abs(vocm_err_gap_mv) gt abs(vocm_err_mv)
  let vocm_err_mv = vocm_err_gap_mv
end
let vod_mv = vod_integ_mv
if abs(vod_reset_mv) gt abs(vod_mv)
  let vod_mv = vod_reset_mv
end
if abs(vod_gap_mv) gt abs(vod_mv)
  let vod_mv = vod_gap_mv
end
let abs_vocm_err_mv = abs(vocm_err_mv)
* the summing nodes' common mode against vrefin: the leakage into them times the 1 GOhm closures
let sum_err_integ_mv = ((v(xi.sp) + v(xi.sn))/2 - v(xi.vrefin)) * 1000
let sum_err_reset_mv = ((v(xr.sp) + v(xr.sn))/2 - v(xr.vrefin)) * 1000
let sum_err_gap_mv = ((v(xg.sp) + v(xg.sn))/2 - v(xg.vrefin)) * 1000
print sum_err_integ_mv sum_err_reset_mv sum_err_gap_mv
let abs_vod_mv = abs(vod_mv)
let idd_ua = i(vai) * 1e6
print vocm_err_integ_mv vocm_err_reset_mv vocm_err_gap_mv vod_integ_mv vod_reset_mv vod_gap_mv
print vocm_err_mv vod_mv abs_vocm_err_mv abs_vod_mv
let opok = 1
if abs_vocm_err_mv ge 10
  let opok = 0
end
if abs_vod_mv ge 1
  let opok = 0
end
if opok eq 0
  echo "operating point off (common mode 10 mV or offset 1 mV): no loop, slew or current figures"
else
  print idd_ua
  * ---- differential: voltage injection, then current injection ----
  alter vzip ac = 1
  alter vzin ac = -1
  alter vzrp ac = 1
  alter vzrn ac = -1
  alter vzgp ac = 1
  alter vzgn ac = -1
  alter vcu ac = 1
  ac dec 20 1k 10g
  alter vcu ac = 0
  alter vzip ac = 0
  alter vzin ac = 0
  alter vzrp ac = 0
  alter vzrn ac = 0
  alter vzgp ac = 0
  alter vzgn ac = 0
  alter izip ac = 1
  alter izin ac = -1
  alter izrp ac = 1
  alter izrn ac = -1
  alter izgp ac = 1
  alter izgn ac = -1
  ac dec 20 1k 10g
  * ---- common mode: voltage injection, then current injection ----
  alter izip ac = 0
  alter izin ac = 0
  alter izrp ac = 0
  alter izrn ac = 0
  alter izgp ac = 0
  alter izgn ac = 0
  alter vzip ac = 1
  alter vzin ac = 1
  alter vzrp ac = 1
  alter vzrn ac = 1
  alter vzgp ac = 1
  alter vzgn ac = 1
  ac dec 20 1k 10g
  alter vzip ac = 0
  alter vzin ac = 0
  alter vzrp ac = 0
  alter vzrn ac = 0
  alter vzgp ac = 0
  alter vzgn ac = 0
  alter izip ac = 1
  alter izin ac = 1
  alter izrp ac = 1
  alter izrn ac = 1
  alter izgp ac = 1
  alter izgn ac = 1
  ac dec 20 1k 10g
  * ac1: DM V, ac2: DM I, ac3: CM V, ac4: CM I (current plot: ac4)
  * Tv = -(driver side)/(load side); Ti = (current into the driver)/(current into the load)
  let tvi = -(ac1.v(oxip) - ac1.v(oxin)) / (ac1.v(oyip) - ac1.v(oyin))
  let idi = ac2.i(vzip) - ac2.i(vzin)
  let tii = idi / (2 - idi)
  let ti = (tvi * tii - 1) / (tvi + tii + 2)
  let tvr = -(ac1.v(oxrp) - ac1.v(oxrn)) / (ac1.v(oyrp) - ac1.v(oyrn))
  let idr = ac2.i(vzrp) - ac2.i(vzrn)
  let tir = idr / (2 - idr)
  let tr = (tvr * tir - 1) / (tvr + tir + 2)
  let cvi = -(ac3.v(oxip) + ac3.v(oxin)) / (ac3.v(oyip) + ac3.v(oyin))
  let ici = ac4.i(vzip) + ac4.i(vzin)
  let cii = ici / (2 - ici)
  let ci = (cvi * cii - 1) / (cvi + cii + 2)
  let cvr = -(ac3.v(oxrp) + ac3.v(oxrn)) / (ac3.v(oyrp) + ac3.v(oyrn))
  let icr = ac4.i(vzrp) + ac4.i(vzrn)
  let cir = icr / (2 - icr)
  let cr = (cvr * cir - 1) / (cvr + cir + 2)
  let cvg = -(ac3.v(oxgp) + ac3.v(oxgn)) / (ac3.v(oygp) + ac3.v(oygn))
  let icg = ac4.i(vzgp) + ac4.i(vzgn)
  let cig = icg / (2 - icg)
  let cg = (cvg * cig - 1) / (cvg + cig + 2)
  let gaini = (ac1.v(oxip) - ac1.v(oxin)) / (ac1.v(xi.sp) - ac1.v(xi.sn))
  let gainr = (ac1.v(oxrp) - ac1.v(oxrn)) / (ac1.v(xr.sp) - ac1.v(xr.sn))
  let mi = mag(ti)
  let mr = mag(tr)
  let cmi = mag(ci)
  let cmr = mag(cr)
  let cmg = mag(cg)
  let phi = cph(ti) * 180 / pi
  let phr = cph(tr) * 180 / pi
  let cphi = cph(ci) * 180 / pi
  let cphr = cph(cr) * 180 / pi
  let cphg = cph(cg) * 180 / pi
  let agi = db(gaini)
  let agr = db(gainr)
  meas ac ugf_integ_hz when mi = 1 fall = 1
  meas ac ugf_reset_hz when mr = 1 fall = 1
  meas ac cm_ugf_integ_hz when cmi = 1 fall = 1
  meas ac cm_ugf_reset_hz when cmr = 1 fall = 1
  meas ac cm_ugf_gap_hz when cmg = 1 fall = 1
  meas ac ph_integ_deg find phi at = $&ugf_integ_hz
  meas ac ph_reset_deg find phr at = $&ugf_reset_hz
  meas ac cm_ph_integ_deg find cphi at = $&cm_ugf_integ_hz
  meas ac cm_ph_reset_deg find cphr at = $&cm_ugf_reset_hz
  meas ac cm_ph_gap_deg find cphg at = $&cm_ugf_gap_hz
  meas ac dc_gain_integ_db find agi at = 1k
  meas ac dc_gain_reset_db find agr at = 1k
  let pm_integ_deg = 180 + ph_integ_deg
  let pm_reset_deg = 180 + ph_reset_deg
  let cm_pm_integ_deg = 180 + cm_ph_integ_deg
  let cm_pm_reset_deg = 180 + cm_ph_reset_deg
  let cm_pm_gap_deg = 180 + cm_ph_gap_deg
  let pm_deg = pm_integ_deg
  if pm_reset_deg lt pm_deg
    let pm_deg = pm_reset_deg
  end
  let cm_pm_deg = cm_pm_integ_deg
  if cm_pm_reset_deg lt cm_pm_deg
    let cm_pm_deg = cm_pm_reset_deg
  end
  if cm_pm_gap_deg lt cm_pm_deg
    let cm_pm_deg = cm_pm_gap_deg
  end
  let dc_gain_db = dc_gain_integ_db
  if dc_gain_reset_db lt dc_gain_db
    let dc_gain_db = dc_gain_reset_db
  end
  let ugf_mhz = ugf_integ_hz / 1e6
  let ugf_reset_mhz = ugf_reset_hz / 1e6
  let cm_ugf_mhz = cm_ugf_integ_hz / 1e6
  let cm_ugf_reset_mhz = cm_ugf_reset_hz / 1e6
  let cm_ugf_gap_mhz = cm_ugf_gap_hz / 1e6
  print pm_deg cm_pm_deg pm_integ_deg pm_reset_deg cm_pm_integ_deg cm_pm_reset_deg cm_pm_gap_deg
  print ugf_mhz ugf_reset_mhz cm_ugf_mhz cm_ugf_reset_mhz cm_ugf_gap_mhz dc_gain_db dc_gain_integ_db dc_gain_reset_db
  * ---- step in the integrating phase: slew and settling ----
  * charge of 0.3 V a side on C + CD (13 units) at this corner, delivered over 200 ps
  let ccu = mag(ac1.i(vcu)) / (2 * pi * ac1.frequency)
  meas ac cunit_f find ccu at = 1meg
  let cunit_ff = cunit_f * 1e15
  print cunit_ff
  let iinj = 0.3 * 13 * cunit_f / 200p
  * the large step's current, kept as a variable: this plot's vectors are out of reach after the tran
  let iinj3 = 3 * iinj
  set iinj3v = "$&iinj3"
  alter @iinj[pulse] = [ 0 $&iinj 2n 50p 50p 150p 1 ]
  tran 50p 50n
  let vdi = v(oxip) - v(oxin)
  meas tran vd_before avg vdi from = 1n to = 2n
  meas tran vd_final avg vdi from = 48n to = 50n
  meas tran vd_tail_max max vdi from = 45n to = 50n
  meas tran vd_tail_min min vdi from = 45n to = 50n
  let step_mv = (vd_final - vd_before) * 1000
  let band = abs(vd_final - vd_before) * 0.002
  let tail_mv = (vd_tail_max - vd_tail_min) * 1000
  print step_mv tail_mv
  let dvp = deriv(v(oxip))
  let dvn = deriv(v(oxin))
  meas tran step_fall_vps min dvp from = 2.75n to = 48n
  meas tran step_rise_vps max dvn from = 2.75n to = 48n
  let step_slope_v_ns = -step_fall_vps / 1e9
  if step_rise_vps / 1e9 lt step_slope_v_ns
    let step_slope_v_ns = step_rise_vps / 1e9
  end
  print step_slope_v_ns
  let verr = abs(vdi - vd_final) / band
  meas tran t_settle when verr = 1 cross = last from = 2n to = 50n
  let settle_ns = (t_settle - 2n) * 1e9
  if tail_mv * 1e-3 gt band / 10
    echo "the step's final value still moves: no settling figure"
  else
    print settle_ns
  end
  * ---- large step: slew ----
  * three times the charge (0.9 V a side if the loop were linear) steers the whole tail to one side,
  * so each output ramps at the OTA's own current into its load; the slew of a side is its mean slope
  * from 20% to 60% of its own excursion (from its value 0.5 ns after the injection ends to its mean
  * over the last 5 ns of a 30 ns record), a part of the ramp clear of the passive kick and of the
  * rails
  alter @iinj[pulse] = [ 0 $iinj3v 2n 50p 50p 150p 1 ]
  tran 50p 30n
  meas tran vp_a find v(oxip) at = 2.75n
  meas tran vn_a find v(oxin) at = 2.75n
  meas tran vp_b avg v(oxip) from = 25n to = 30n
  meas tran vn_b avg v(oxin) from = 25n to = 30n
  let vp20 = vp_a + 0.2 * (vp_b - vp_a)
  let vp60 = vp_a + 0.6 * (vp_b - vp_a)
  let vn20 = vn_a + 0.2 * (vn_b - vn_a)
  let vn60 = vn_a + 0.6 * (vn_b - vn_a)
  meas tran tp20 when v(oxip) = $&vp20 fall = 1 td = 2.75n
  meas tran tp60 when v(oxip) = $&vp60 fall = 1 td = 2.75n
  meas tran tn20 when v(oxin) = $&vn20 rise = 1 td = 2.75n
  meas tran tn60 when v(oxin) = $&vn60 rise = 1 td = 2.75n
  let slew_fall_v_ns = 0.4 * (vp_a - vp_b) / (tp60 - tp20) / 1e9
  let slew_rise_v_ns = 0.4 * (vn_b - vn_a) / (tn60 - tn20) / 1e9
  let swing_fall_mv = (vp_a - vp_b) * 1000
  let swing_rise_mv = (vn_b - vn_a) * 1000
  let slew_v_ns = slew_fall_v_ns
  if slew_rise_v_ns lt slew_v_ns
    let slew_v_ns = slew_rise_v_ns
  end
  print slew_v_ns slew_fall_v_ns slew_rise_v_ns swing_fall_mv swing_rise_mv
end
.endc
.end
