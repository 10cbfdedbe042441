bias_start: start-up of the bias cell loaded by its two OTAs, from zero current, four cases
* The bias cell feeds two OTA cells (their tail, PMOS sources, sinks and cascodes are the load on the
* bias lines). The current judged, i(vmeas), is the supply current of the first OTA: its tail and PMOS
* sources, 46 copies of the bias cell's PMOS source replica (the OTAs' inputs sit at vrefin; cmc is tied
* to vbcn so that the outputs rest low and every PMOS source stays saturated).
* One transient, four cases, each timed from its own event (bench data formats, bias_start):
*   ramp : vdd ramps 0 -> corner value in 10 us with en high (en follows vdd); event: vdd reaches its
*          corner value (10.1 us).
*   reen : en low for 30 ns, then high again; event: the mid-crossing of en's rise.
*   en   : en low for 2 us (power-down, zero current), then an en step with vdd up; event: en's rise.
*   pd1u : en low for 1 us, then high again; event: en's rise.
* i_design, the designed current at this corner, comes from an .op of this same deck with .nodeset at
* the running state of the beta multiplier (its PMOS gate about 0.75 V below vdd, its NMOS diode about
* 0.65 V), with vdd at its corner value and en high: the design's own operating point, not the trace's
* final value (design review R6). The deck stops with an error if that .op is not running.
* The same .op gives the supply rejection of the PMOS bias lines at 10.7 MHz: an AC volt on the supply
* source, vbp_psr_db = -20 log10(|v(vdd) - v(vbp)| / |v(vdd)|) (and vbcp_psr_db likewise); the
* references are held against vss, so vcm_psr_db = -20 log10(|v(vcm)| / |v(vdd)|) (and vrefin_psr_db).
* The .op also gives the references' final values (vcm_v, vrefin_v: the running state with the fast
* charge off). ref_settle_<case>_us: from the case's event to the later of vcm and vrefin entering, for
* the last time before the end of the case's window, 0.5% of its .op value; 99 if either is outside at
* the end of the window. ref_settle_us is the latest over the three en rises (en, reen, pd1u); the ramp's
* (references trailing a 10 us supply ramp through their RC) is printed beside it.
* pd_ref_mv: the higher of vcm and vrefin from 0.1 us after en falls to the end of the 2 us power-down.
* bias_ok_<case>_us: from the case's event (en, reen, pd1u) to bias_ok above vdd/2; 99 if it never gets
* there within the window; bias_ok_us is the latest of the three (design review W9).
* The sections' load on the references (both sections, as the whole macro has them): their net DC draw,
* about 3.5 uA a section from each reference at tt (doc/failures.md, 35), as a resistor from each
* reference to vss that draws 7 uA at its tt value (so nothing in power-down), in the .op, the AC and the
* transient; and, in the loop's AC only, the capacitance they switch onto each reference every phase (vcm:
* CD's and C's output plates and a CMFB refresh pair, about 1.5 pF a section; vrefin: CD's and CI's
* summing plates, about 0.85 pF a section) as its mean resistance at 42.8 MHz (7.8 and 13.7 kOhm for two
* sections) through a blocking capacitor.
* The buffers' loops (design review W1): an AC on each tap, v(xb.vcmd) and v(xb.vrefd), through a bench
* capacitor (present only in that AC); a unit-gain follower closed from its output to its input gives
* H = v(ref)/v(tap) = T/(1 + T), so its loop gain is T = H/(1 - H) with its reservoir and its load, twice:
* with the sections' DC draw alone (loop_a.dat) and with their switched capacitance too (loop_b.dat).
* The post reads the phase margin and the unity-gain frequency of each at its unity gain, and prints the
* lower margin. Far below the unity gain this T is not the loop gain: the follower's input common mode
* moves with its signal, so H is 1 + 1/CMRR rather than 1 - 1/T where T exceeds the first stage's
* common-mode rejection (H read 1.0016 at 10 Hz at ss_cold); at the unity gain that error is a part in
* a thousand.
* vcm_err_pct: |vcm / (vdd/2) - 1| in % at the .op (with the sections' DC draw); vcm_off_mv and
* vrefin_off_mv: each reference against its tap.
* Bench environment: supply through 1 Ohm, en from a source with 200 ps edges through 50 Ohm.

Vs vs0 0 dc {vdd} ac 1 pwl(0 0 0.1u 0 10.1u {vdd})
Vmt vs0 vsrc 0
Rs vsrc vdd 1
* en control: 1 = high (follows vdd), 0 = low; edges 200 ps
Vc enc 0 dc 1 pwl(0 1 12u 1 12.0002u 0 12.0302u 0 12.0304u 1 14u 1 14.0002u 0 16u 0 16.0002u 1
+ 18u 1 18.0002u 0 19u 0 19.0002u 1)
Be ens 0 V = v(vdd) * v(enc)
Re ens en 50
Vmb vdd vddb 0
Xb en vddb 0 vbn vbcn vbp vbcp vcm vrefin bias_ok bias
Vmeas vdd vdd1 0
Xo1 vrefin vrefin o1p o1n vbcn vbn vbcn vbp vbcp en vdd1 0 ota
Xo2 vrefin vrefin o2p o2n vbcn vbn vbcn vbp vbcp en vdd 0 ota
* the sections' net DC draw (7 uA from each reference at its tt value)
Rdc_vcm vcm 0 128k
Rdc_vrefin vrefin 0 71k
* their switched capacitance as a mean resistance, set only for the loop's second AC (1e12 otherwise)
Rsw_vcm vcm nsw_vcm 1e12
Csw_vcm nsw_vcm 0 100n
Rsw_vrefin vrefin nsw_vrefin 1e12
Csw_vrefin nsw_vrefin 0 100n
* the loop's stimulus on each tap, through capacitors that are 20 pF only in the loop's AC
Vloop sloop 0 dc 0 ac 0
Cinj_vcm sloop xb.vcmd 1e-18
Cinj_vrefin sloop xb.vrefd 1e-18
Co1p o1p 0 0.5p
Co1n o1n 0 0.5p
Co2p o2p 0 0.5p
Co2n o2n 0 0.5p

* the running state for every .op (the op of each AC too): the beta multiplier's two nodes, and the
* fast-charge timer run out (its pulse off) with the start-up let go; without the timer's nodes an .op
* after an alter fell back to a transient op that left the pulse on (the buffers' loops open)
.nodeset v(xb.vpc)={vdd-0.75} v(xb.na)=0.65 v(xb.tm)={vdd} v(xb.tmb)=0 v(xb.fx)={vdd} v(xb.fc)=0
+ v(xb.fdb)={vdd} v(xb.fcd)=0 v(xb.st)=0
.save time i(vmeas) i(vmb) i(vmt) v(vdd) v(en) v(bias_ok) v(vbp) v(vbcp) v(o1p) v(vcm) v(vrefin)
.save v(xb.vcmd) v(xb.vrefd)

.control
* ---- designed current and supply rejection at the running operating point ----
op
let i_design = i(vmeas)
if i_design lt 100e-6
  echo "Error: the .op did not find the running state (i_design below 100 uA)"
  let broken = nosuchvector
end
let i_design_ua = i_design * 1e6
let vcm_v = v(vcm)
let vrefin_v = v(vrefin)
if vcm_v lt 0.3 * v(vdd)
  echo "Error: vcm is not up at the .op"
  let broken = nosuchvector
end
if vrefin_v lt 0.15 * v(vdd)
  echo "Error: vrefin is not up at the .op"
  let broken = nosuchvector
end
let vcm_err_pct = abs(vcm_v / (v(vdd) / 2) - 1) * 100
let vcm_off_mv = (v(vcm) - v(xb.vcmd)) * 1000
let vrefin_off_mv = (v(vrefin) - v(xb.vrefd)) * 1000
print vcm_v vrefin_v vcm_err_pct vcm_off_mv vrefin_off_mv
ac lin 1 10.7meg 10.7meg
let vbp_psr_db = -db((v(vdd) - v(vbp)) / v(vdd))
let vbcp_psr_db = -db((v(vdd) - v(vbcp)) / v(vdd))
let vcm_psr_db = -db(v(vcm) / v(vdd))
let vrefin_psr_db = -db(v(vrefin) / v(vdd))
print vbp_psr_db vbcp_psr_db vcm_psr_db vrefin_psr_db
* ---- the buffers' loops: the stimulus on the taps, the supply quiet ----
alter @vs[acmag] = 0
alter @vloop[acmag] = 1
alter @cinj_vcm[capacitance] = 20e-12
alter @cinj_vrefin[capacitance] = 20e-12
set wr_singlescale
set wr_vecnames
* (a) the reservoirs and the sections' DC draw
ac dec 40 10 10g
let h_vcm = v(vcm) / v(xb.vcmd)
let h_vrefin = v(vrefin) / v(xb.vrefd)
let t_vcm = h_vcm / (1 - h_vcm)
let t_vrefin = h_vrefin / (1 - h_vrefin)
let tdb_vcm = db(t_vcm)
let tph_vcm = cph(t_vcm) * 180 / pi
let tdb_vrefin = db(t_vrefin)
let tph_vrefin = cph(t_vrefin) * 180 / pi
wrdata loop_a.dat tdb_vcm tph_vcm tdb_vrefin tph_vrefin
* (b) and the sections' switched capacitance
alter @rsw_vcm[resistance] = 7.8e3
alter @rsw_vrefin[resistance] = 13.7e3
ac dec 40 10 10g
let h_vcm = v(vcm) / v(xb.vcmd)
let h_vrefin = v(vrefin) / v(xb.vrefd)
let t_vcm = h_vcm / (1 - h_vcm)
let t_vrefin = h_vrefin / (1 - h_vrefin)
let tdb_vcm = db(t_vcm)
let tph_vcm = cph(t_vcm) * 180 / pi
let tdb_vrefin = db(t_vrefin)
let tph_vrefin = cph(t_vrefin) * 180 / pi
wrdata loop_b.dat tdb_vcm tph_vcm tdb_vrefin tph_vrefin
* back to the circuit of the .op for the transient
alter @rsw_vcm[resistance] = 1e12
alter @rsw_vrefin[resistance] = 1e12
alter @cinj_vcm[capacitance] = 1e-18
alter @cinj_vrefin[capacitance] = 1e-18
alter @vloop[acmag] = 0
* ---- the four cases ----
tran 1n 21u
wrdata wave.dat i(vmeas)
let id = op1.i_design
echo "i_design $&id" > plan.txt
echo "tol 0.05" >> plan.txt
echo "n_case 4" >> plan.txt
echo "case_1_name en" >> plan.txt
echo "case_1_t 16.0001e-6" >> plan.txt
echo "case_1_end 18e-6" >> plan.txt
echo "case_2_name ramp" >> plan.txt
echo "case_2_t 10.1e-6" >> plan.txt
echo "case_2_end 12e-6" >> plan.txt
echo "case_3_name reen" >> plan.txt
echo "case_3_t 12.0303e-6" >> plan.txt
echo "case_3_end 14e-6" >> plan.txt
echo "case_4_name pd1u" >> plan.txt
echo "case_4_t 19.0001e-6" >> plan.txt
echo "case_4_end 21e-6" >> plan.txt
* bias_ok: time from the en, re-enable and pd1u events to bias_ok above vdd/2 (99 if it never gets there
* within the case's window)
let hi = v(bias_ok) gt v(vdd) / 2
let w_en = hi and (time gt 16.0001e-6) and (time lt 18e-6)
let bias_ok_en_us = (vecmin(time + 1 - w_en) - 16.0001e-6) * 1e6
if bias_ok_en_us gt 99
  let bias_ok_en_us = 99
end
let w_re = hi and (time gt 12.0303e-6) and (time lt 14e-6)
let bias_ok_reen_us = (vecmin(time + 1 - w_re) - 12.0303e-6) * 1e6
if bias_ok_reen_us gt 99
  let bias_ok_reen_us = 99
end
let w_p1 = hi and (time gt 19.0001e-6) and (time lt 21e-6)
let bias_ok_pd1u_us = (vecmin(time + 1 - w_p1) - 19.0001e-6) * 1e6
if bias_ok_pd1u_us gt 99
  let bias_ok_pd1u_us = 99
end
* the references' settling, each case from its event to the end of its window, against the .op values: the
* last point outside 0.5% (t_lo), then the first point inside after it (t_in); 0 if never outside, 99 if
* the last point of the window is outside
let vf_vcm = op1.vcm_v
let vf_vrefin = op1.vrefin_v
let ref_tol = 0.005
let tev_en = 16.0001e-6
let tend_en = 18e-6
let tev_ramp = 10.1e-6
let tend_ramp = 12e-6
let tev_reen = 12.0303e-6
let tend_reen = 14e-6
let tev_pd1u = 19.0001e-6
let tend_pd1u = 21e-6
foreach c ramp en reen pd1u
  let tev = tev_$c
  let tend = tend_$c
  let win = (time ge tev) and (time le tend)
  let t_last = vecmax(time * win)
  let s_case = 0
  foreach r vcm vrefin
    let out = (abs(v($r) - vf_$r) gt ref_tol * vf_$r) and win
    let t_lo = vecmax(time * out)
    let s_ref = 0
    if t_lo ge tev
      let t_in = vecmin(time + 1 - ((time gt t_lo) and win))
      let s_ref = (t_in - tev) * 1e6
    end
    if t_lo ge t_last
      let s_ref = 99
    end
    if s_ref gt s_case
      let s_case = s_ref
    end
  end
  let ref_settle_{$c}_us = s_case
end
let ref_settle_us = max(ref_settle_en_us, max(ref_settle_reen_us, ref_settle_pd1u_us))
let bias_ok_us = max(bias_ok_en_us, max(bias_ok_reen_us, bias_ok_pd1u_us))
* supply currents from the transient: the bias cell running (end of the en case); in power-down (the
* last 0.5 us of the 2 us with en low) the whole bench (bias cell and both OTAs), the bias cell, one OTA;
* park_mv: the highest output of the first OTA there (parked at vss)
meas tran bias_run_a avg i(vmb) from = 17.5u to = 18u
meas tran pd_all_a avg i(vmt) from = 15.5u to = 15.99u
meas tran pd_bias_a avg i(vmb) from = 15.5u to = 15.99u
meas tran pd_ota_a avg i(vmeas) from = 15.5u to = 15.99u
meas tran park_v max v(o1p) from = 15.5u to = 15.99u
* the references in power-down, from 0.1 us after en falls to the end of the 2 us
meas tran pd_vcm_v max v(vcm) from = 14.1u to = 15.99u
meas tran pd_vrefin_v max v(vrefin) from = 14.1u to = 15.99u
let bias_ua = bias_run_a * 1e6
let pd_ua = pd_all_a * 1e6
let pd_bias_ua = pd_bias_a * 1e6
let pd_ota_ua = pd_ota_a * 1e6
let park_mv = park_v * 1000
let pd_ref_mv = max(pd_vcm_v, pd_vrefin_v) * 1000
let i_design_ua = op1.i_design_ua
print i_design_ua bias_ok_en_us bias_ok_reen_us bias_ok_pd1u_us bias_ok_us bias_ua pd_ua pd_bias_ua pd_ota_ua park_mv
print pd_ref_mv ref_settle_en_us ref_settle_ramp_us ref_settle_reen_us ref_settle_pd1u_us ref_settle_us
.endc
.end
