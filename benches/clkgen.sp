clkgen bench: order and glitch errors, every non-overlap gap, early lead, edge skew, supply current running and in power-down
* clkgen alone, each phase line loaded by the switch cells that it drives in two sections, instanced
* from the section's own netlist: per section the three capacitor arrays (subcircuit array of
* cells/section.sp, wired to the lines exactly as subcircuit section wires them) and the CMFB (cell cmfb),
* plus the top-level wire estimate (top_wires of cells/wires.sp, 40 fF a line). So the count follows the
* cells; read from cells/section.sp and cells/cmfb.sp, per phase k and per section it is:
*   p_k : 8 tgate_sig nfets (6 in array k integrating, 2 in array k-2 dumping), 2 tgate_ref nfets and
*         2 nsw (array k-1 holding), 4 CMFB charge nfets (set k) and 4 CMFB connect nfets (set k-1);
*   pb_k: the 8 tgate_sig and 2 tgate_ref pfets, 2 CMFB charge and 2 connect pfets;
*   e_k : 6 nsw (array k integrating); eb_k: none (wire only);
*   t_k : 2 nsw and the input-plate tgate_sig nfet (array k-1 holding), 2 nsw (array k-2 dumping);
*   tb_k: that tgate_sig's pfet; r_k: 2 nsw (array k-2 dumping, reset); rb_k: none (wire only).
* The switches' other terminals sit at the levels they see in the section: summing nodes at vrefin
* (0.5 V), outputs, inputs and vcm at 0.9 V, the CMFB's cmc and vbn plates at 0.7 V; the loads' pfet
* wells are on vddl, a source of their own at {vdd}, so that i(Vdd) is clkgen's current alone. The
* phase-0 lines pass through 0 V meters; cl_*_ff is the charge that one full swing of each moves into
* its load, over the swing (effective capacitance of the loads).
* Timeline (edge m at 5.1 ns + m T/2, m even = rising clk): en rises at 60 ns, bias_ok at 80 ns, the
* ring starts on edge 4; rst (as seq drives it, 0.6 ns after a rising edge) falls after edge 6; en falls
* 8 ns after edge 22 (rst high with it), bias_ok 10 ns later; power-down with clk running; en rises
* 5 ns after edge 74, bias_ok 5 ns after edge 76 (rst high, as seq holds it), so the ring must start
* again on edge 77 (a falling clk edge).
* Checks (errors, a count): on every edge 4 to 21 and 77 to 83 every one of the 24 lines against the
* phase table: a line that must not change stays beyond 20 / 80 % of vdd for the whole half period,
* a line that changes crosses mid-rail once, within 8 ns, and stays on its side (0.4 ns after its
* crossing on); e_k does not rise before p_k and pb_k have switched on; t_k / r_k (and tb, rb) do
* not switch on before e_k; no two phases have a line on at once (sampled over both running spans);
* every line (and clkg) at its off rail before edge 4, through power-down and before edge 77.
* Figures, over every phase change of both running spans (edges 5 to 21 and 78 to 83), each line at
* vdd/2: gap_pp_ns = least time from the later of p_j fall and pb_j rise to the earlier of p_j+1 rise
* and pb_j+1 fall; gap_ee_ns = e_j fall to e_j+1 rise; gap_te_ns = the latest of t_j, tb_j (or r_j,
* rb_j) off to e_j+1 rise; nonoverlap_ns = least time from the last of all eight lines of phase j
* off to the first of phase j+1 on; early_ns = least lead of e_j fall before the earlier of p_j fall
* and pb_j rise; t_after_e_ns = least time from e_j rise to the first of t_j, tb_j (r_j, rb_j) on;
* skew_ps = largest |mean delay from a rising clk edge - mean delay from a falling one| (clk at vdd/2
* at the pin) over the rise and fall of p, pb, e and t of each phase, edges 10 to 21; edge_ns = the
* longest 20-80 % time of p0 and p0b (edge 10 on, edge 11 off); idd_ua = mean supply current over
* edges 10 to 22 (rst low, four turns of the ring); pd_ua = mean supply current over 1 us from
* 0.2 us after en falls.
* Time step: at most 0.5 ns, with trtol = 1 so that the edges are resolved by the truncation-error
* control (skew_ps read 9.6 ps at tt with a 50 ps step limit and default trtol, 8.3 ps this way, in a
* third of the time; with 0.5 ns and the default trtol it read 46 ps).

.param T=46.729n tr=200p t0=5n
.param te={t0+11*T+8n}
.option trtol=1
Vdd vsup 0 {vdd}
Rsup vsup vdd 1
Vclk clks 0 PULSE(0 {vdd} {t0} {tr} {tr} {T/2-tr} {T})
Rclk clks clk 50
Ven ens 0 PWL(0 0 60n 0 60.2n {vdd} {te} {vdd} {te+0.2n} 0 {t0+37*T+5n} 0 {t0+37*T+5.2n} {vdd})
Ren ens en 50
Vbok boks 0 PWL(0 0 80n 0 80.2n {vdd} {te+10n} {vdd} {te+10.2n} 0 {t0+38*T+5n} 0 {t0+38*T+5.2n} {vdd})
Rbok boks bias_ok 50
Vrst rsts 0 PWL(0 {vdd} {t0+3*T+0.6n} {vdd} {t0+3*T+0.8n} 0 {te} 0 {te+0.2n} {vdd})
Rrst rsts rst 50

X1 clk en bias_ok rst vdd 0 clkg p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b
+ r0 r0b r1 r1b r2 r2b clkgen
* seq's clock pins and wire on clkg
Cg clkg 0 20f

* ---- the loads ----
Vl vddl 0 {vdd}
Vcm vcm 0 0.9
Vrf vrefin 0 0.5
Vbn vbn 0 0.7
* 0 V meters on the phase-0 lines (clkgen side first)
Vap0 p0 lp0 0
Vap0b p0b lp0b 0
Vae0 e0 le0 0
Vae0b e0b le0b 0
Vat0 t0 lt0 0
Vat0b t0b lt0b 0
Var0 r0 lr0 0
Var0b r0b lr0b 0
* section 1: arrays A, B, C (pins sp sn op on up un vcm vrefin pi pib ei ph phb th thb pd pdb td rd)
XA1 vrefin vrefin vcm vcm vcm vcm vcm vrefin lp0 lp0b le0 p1 p1b t1 t1b p2 p2b t2 r2 vddl 0 array
XB1 vrefin vrefin vcm vcm vcm vcm vcm vrefin p1 p1b e1 p2 p2b t2 t2b lp0 lp0b lt0 lr0 vddl 0 array
XC1 vrefin vrefin vcm vcm vcm vcm vcm vrefin p2 p2b e2 lp0 lp0b lt0 lt0b p1 p1b t1 r1 vddl 0 array
XM1 vcm vcm vbn vcm vbn lp0 lp0b p1 p1b p2 p2b vddl 0 cmfb
* section 2
XA2 vrefin vrefin vcm vcm vcm vcm vcm vrefin lp0 lp0b le0 p1 p1b t1 t1b p2 p2b t2 r2 vddl 0 array
XB2 vrefin vrefin vcm vcm vcm vcm vcm vrefin p1 p1b e1 p2 p2b t2 t2b lp0 lp0b lt0 lr0 vddl 0 array
XC2 vrefin vrefin vcm vcm vcm vcm vcm vrefin p2 p2b e2 lp0 lp0b lt0 lt0b p1 p1b t1 r1 vddl 0 array
XM2 vcm vcm vbn vcm vbn lp0 lp0b p1 p1b p2 p2b vddl 0 cmfb
* top-level wires from clkgen to the two sections (40 fF a line)
XW vcm vcm vcm vcm vcm vcm vcm vrefin lp0 lp0b p1 p1b p2 p2b le0 le0b e1 e1b e2 e2b lt0 lt0b t1 t1b t2 t2b
+ lr0 lr0b r1 r1b r2 r2b top_wires
.include $ROOT/cells/wires.sp
.include $ROOT/cells/section.sp

.control
save v(clk) v(vsup) i(Vdd) v(clkg) v(p0) v(p0b) v(p1) v(p1b) v(p2) v(p2b) v(e0) v(e0b) v(e1) v(e1b)
+ v(e2) v(e2b) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b) v(r0) v(r0b) v(r1) v(r1b) v(r2) v(r2b)
+ i(Vap0) i(Vap0b) i(Vae0) i(Vae0b) i(Vat0) i(Vat0b) i(Var0) i(Var0b)
tran 20p 1969n 0 0.5n
* every meas below has its window inside the run, and each crossing is looked for only once a max/min
* over its window showed that it exists; their lines go to meas.log in the run folder
let vs = 0
meas tran vs avg v(vsup) from=1e-9 to=50e-9 > meas.log
let vh = vs/2
let vlo = 0.2*vs
let vhi = 0.8*vs
let tper = 46.729e-9
let th = tper/2
let tcr = 0
let tcf = 0
meas tran tcr when v(clk)=$&vh rise=1 >> meas.log
meas tran tcf when v(clk)=$&vh fall=1 >> meas.log
* en falls at te (8 ns after edge 22)
let te = 5e-9 + 11*tper + 8e-9
set pols = ( t c )
* true-polarity copy of each line: xNAMEt = v(NAME), xNAMEc = vdd - v(NAMEb)
set kinds = ( p e t r )
foreach ik 1 2 3 4
  set kd = $kinds[$ik]
  foreach k 0 1 2
    let x{$kd}{$k}t = v({$kd}{$k})
    let x{$kd}{$k}c = vs - v({$kd}{$k}b)
  end
end
* on{k}: 1 while any line of phase k is past mid-rail towards on
foreach k 0 1 2
  let on{$k} = 0*v(clk)
  foreach ik 1 2 3 4
    set kd = $kinds[$ik]
    let on{$k} = on{$k} + (x{$kd}{$k}t gt vh) + (x{$kd}{$k}c gt vh)
  end
  let on{$k} = on{$k} gt 0.5
end
let ovl = on0*on1 + on1*on2 + on2*on0
let errors = 0
let gapall = 1
let gappp = 1
let gapee = 1
let gapte = 1
let earlymin = 1
let tafter = 1
* skew sums: sk{kind}{pol}{n = on, f = off}{phase}{r, f = clk edge type}
set skl = ( pt pc et tt )
foreach il 1 2 3 4
  set lname = $skl[$il]
  foreach dir n f
    foreach k 0 1 2
      let sk{$lname}{$dir}{$k}r = 0
      let sk{$lname}{$dir}{$k}f = 0
    end
  end
end
* ---- quiet before the ring starts (edge 4) and before it starts again (edge 77) ----
foreach seg 1 2
  if $seg = 1
    let ta = 5e-9
    let tb = tcr + 2*tper - 0.2e-9
  else
    let ta = tcr + 37*tper + 6e-9
    let tb = tcf + 38*tper - 0.2e-9
  end
  foreach ik 1 2 3 4
    set kd = $kinds[$ik]
    foreach k 0 1 2
      foreach pol t c
        let mx = 0
        meas tran mx max x{$kd}{$k}{$pol} from=$&ta to=$&tb >> meas.log
        if mx > vlo
          let errors = errors + 1
          echo "check failed: {$kd}{$k}{$pol} not at its off rail before the ring starts (span $seg)"
        end
      end
    end
  end
end
* ---- two phases on at once, over both running spans ----
let mx = 0
meas tran mx max ovl from=$&tcr to=$&te >> meas.log
if mx > 0.5
  let errors = errors + 1
  echo "check failed: two phases on at once (first span)"
end
let ta = tcr + 37*tper
let tb = tcr + 41.9*tper
meas tran mx max ovl from=$&ta to=$&tb >> meas.log
if mx > 0.5
  let errors = errors + 1
  echo "check failed: two phases on at once (after power-down)"
end
* ---- every edge of both running spans against the phase table ----
foreach seg 1 2
  if $seg = 1
    let ms = 4
    let me = 21
  else
    let ms = 77
    let me = 83
  end
  let m = ms
  while m < me + 0.5
    let mpar = m - 2*floor(m/2)
    if mpar = 0
      let tc = tcr + (m/2)*tper
      set et = r
    else
      let tc = tcf + ((m-1)/2)*tper
      set et = f
    end
    let tn = tc + th - 0.1e-9
    let kn = (m-ms) - 3*floor((m-ms)/3)
    let kp = kn - 1
    if kp < 0
      let kp = 2
    end
    if m = ms
      let kp = -1
    end
    set skn = x
    set skp = x
    foreach k 0 1 2
      if kn = $k
        set skn = $k
      end
      if kp = $k
        set skp = $k
      end
    end
    * rs of the phase that starts at edge m (rsn) and of the one that ends (rsp): rst as sampled
    let rsn = 1
    let rsp = 1
    if $seg = 1
      let rsn = 0
      let rsp = 0
      if m < 7
        let rsn = 1
      end
      if m < 8
        let rsp = 1
      end
    end
    let steady = 0
    if ($seg = 1) & (m > 9) & (m < 22)
      let steady = 1
    end
    * per edge: first on / last off of each group (p: p, pb; e; tr: t, tb, r, rb; all: every line)
    let onall = 1
    let onp = 1
    let one = 1
    let ontr = 1
    let offall = -1
    let offp = -1
    let offpmin = 1
    let offe = -1
    let offtr = -1
    let edgeok = 1
    foreach ik 1 2 3 4
      set kd = $kinds[$ik]
      foreach k 0 1 2
        let gn = 1
        let gb = 1
        if $ik = 3
          let gn = 1 - rsn
          let gb = 1 - rsp
        end
        if $ik = 4
          let gn = rsn
          let gb = rsp
        end
        let lnow = (kn = $k) * gn
        let lbef = (kp = $k) * gb
        foreach ipol 1 2
          set pol = $pols[$ipol]
          set xv = x{$kd}{$k}{$pol}
          if lnow = lbef
            if lnow > 0.5
              let mn = 0
              meas tran mn min $xv from=$&tc to=$&tn >> meas.log
              if mn < vhi
                let errors = errors + 1
                echo "check failed: edge $&m $xv dips while on"
              end
            else
              let mx = 0
              meas tran mx max $xv from=$&tc to=$&tn >> meas.log
              if mx > vlo
                let errors = errors + 1
                echo "check failed: edge $&m $xv rises while off"
              end
            end
          else
            * a crossing exists in [tc, tn] only if the line starts on the far side and gets past vh
            let v0 = 0
            let mx = 0
            let mn = 0
            meas tran v0 find $xv at=$&tc >> meas.log
            meas tran mx max $xv from=$&tc to=$&tn >> meas.log
            meas tran mn min $xv from=$&tc to=$&tn >> meas.log
            let found = 0
            if lnow > 0.5
              if (v0 < vh) & (mx > vh)
                let found = 1
              end
            else
              if (v0 > vh) & (mn < vh)
                let found = 1
              end
            end
            if found = 0
              let errors = errors + 1
              let edgeok = 0
              echo "check failed: edge $&m $xv does not switch"
            else
              let tx = 0
              if lnow > 0.5
                meas tran tx when $xv=$&vh rise=1 td=$&tc >> meas.log
              else
                meas tran tx when $xv=$&vh fall=1 td=$&tc >> meas.log
              end
              let tdel = tx - tc
              if tdel > 8e-9
                let errors = errors + 1
                echo "check failed: edge $&m $xv late"
              end
              let tx1 = tx - 0.4e-9
              let tx2 = tx + 0.4e-9
              let mb = vh
              let ma = vh
              if tx1 > tc
                if lnow > 0.5
                  meas tran mb max $xv from=$&tc to=$&tx1 >> meas.log
                else
                  meas tran mb min $xv from=$&tc to=$&tx1 >> meas.log
                end
              end
              if lnow > 0.5
                meas tran ma min $xv from=$&tx2 to=$&tn >> meas.log
                if (mb > vh) | (ma < vhi)
                  let errors = errors + 1
                  echo "check failed: edge $&m $xv glitch around its rise"
                end
              else
                meas tran ma max $xv from=$&tx2 to=$&tn >> meas.log
                if (mb < vh) | (ma > vlo)
                  let errors = errors + 1
                  echo "check failed: edge $&m $xv glitch around its fall"
                end
              end
              * group bookkeeping: on edges belong to phase kn, off edges to phase kp
              if lnow > 0.5
                if tx < onall
                  let onall = tx
                end
                if ($ik = 1) & (tx < onp)
                  let onp = tx
                end
                if ($ik = 2) & ($ipol = 1) & (tx < one)
                  let one = tx
                end
                if ($ik > 2) & (tx < ontr)
                  let ontr = tx
                end
              else
                if tx > offall
                  let offall = tx
                end
                if $ik = 1
                  if tx > offp
                    let offp = tx
                  end
                  if tx < offpmin
                    let offpmin = tx
                  end
                end
                if ($ik = 2) & ($ipol = 1) & (tx > offe)
                  let offe = tx
                end
                if ($ik > 2) & (tx > offtr)
                  let offtr = tx
                end
              end
              if steady > 0.5
                if ($ik = 1) | ((($ik = 2) | ($ik = 3)) & ($ipol = 1))
                  if lnow > 0.5
                    set vsk = sk{$kd}{$pol}n{$skn}{$et}
                  else
                    set vsk = sk{$kd}{$pol}f{$skp}{$et}
                  end
                  let $vsk = $vsk + tdel
                end
              end
            end
          end
        end
      end
    end
    * order and gaps of this phase change
    if edgeok > 0.5
      if one < onp
        let errors = errors + 1
        echo "check failed: edge $&m e on before p"
      end
      if ontr < one + 1e-12
        let errors = errors + 1
        echo "check failed: edge $&m t or r on before e"
      end
      let dd = ontr - one
      if dd < tafter
        let tafter = dd
      end
      if m > ms
        let dd = onall - offall
        if dd < gapall
          let gapall = dd
        end
        let dd = onp - offp
        if dd < gappp
          let gappp = dd
        end
        let dd = one - offe
        if dd < gapee
          let gapee = dd
        end
        let dd = one - offtr
        if dd < gapte
          let gapte = dd
        end
        let dd = offpmin - offe
        if dd < earlymin
          let earlymin = dd
        end
        echo "edge $&m type $et: pp $&gappp ee $&gapee te $&gapte all $&gapall early $&earlymin" >> meas.log
      end
    end
    let m = m + 1
  end
end
* ---- skew: each (phase, edge type) occurs twice in edges 10 to 21 ----
let skewmax = 0
foreach il 1 2 3 4
  set lname = $skl[$il]
  foreach dir n f
    foreach k 0 1 2
      set vr = sk{$lname}{$dir}{$k}r
      set vf = sk{$lname}{$dir}{$k}f
      let sk = abs($vr - $vf)/2
      echo "skew $lname $dir phase $k: $&sk" >> meas.log
      if sk > skewmax
        let skewmax = sk
      end
    end
  end
end
* ---- power-down: every line at its off rail, clkg quiet ----
let ta = te + 18e-9
let tb = tcr + 37*tper + 4e-9
foreach ik 1 2 3 4
  set kd = $kinds[$ik]
  foreach k 0 1 2
    foreach pol t c
      let mx = 0
      meas tran mx max x{$kd}{$k}{$pol} from=$&ta to=$&tb >> meas.log
      if mx > vlo
        let errors = errors + 1
        echo "check failed: {$kd}{$k}{$pol} not at its off rail in power-down"
      end
    end
  end
end
let mx = 0
meas tran mx max v(clkg) from=$&ta to=$&tb >> meas.log
if mx > vlo
  let errors = errors + 1
  echo "check failed: clkg toggles in power-down"
end
* ---- edge time of p0 and p0b (edge 10 on, edge 11 off), 20-80 %, each looked for only where the
*      line starts beyond 20 / 80 % and gets past the other level within 8 ns ----
let edgemax = 0
set eln = ( p0 p0b p0 p0b )
foreach w 1 2 3 4
  set lname = $eln[$w]
  if $w < 3
    let ta = tcr + 5*tper
  else
    let ta = tcf + 5*tper
  end
  let tb = ta + 8e-9
  let dirup = 0
  if ($w = 1) | ($w = 4)
    let dirup = 1
  end
  let v0 = 0
  let mx = 0
  let mn = 0
  meas tran v0 find v($lname) at=$&ta >> meas.log
  meas tran mx max v($lname) from=$&ta to=$&tb >> meas.log
  meas tran mn min v($lname) from=$&ta to=$&tb >> meas.log
  let ua = 0
  let ub = 0
  if dirup > 0.5
    if (v0 < vlo) & (mx > vhi)
      meas tran ua when v($lname)=$&vlo rise=1 td=$&ta >> meas.log
      meas tran ub when v($lname)=$&vhi rise=1 td=$&ta >> meas.log
    else
      let ub = 1
      echo "check failed: $lname edge $w not found for its edge time"
      let errors = errors + 1
    end
  else
    if (v0 > vhi) & (mn < vlo)
      meas tran ua when v($lname)=$&vhi fall=1 td=$&ta >> meas.log
      meas tran ub when v($lname)=$&vlo fall=1 td=$&ta >> meas.log
    else
      let ub = 1
      echo "check failed: $lname edge $w not found for its edge time"
      let errors = errors + 1
    end
  end
  let dd = ub - ua
  if dd > edgemax
    let edgemax = dd
  end
end
* ---- load charge of one swing of each phase-0 line (edge 10, rst low; r0, rb0 at edge 4, rst high) ----
let ta = tcr + 5*tper - 0.1e-9
let tb = ta + 8e-9
let tc7 = tcr + 2*tper - 0.1e-9
let td7 = tc7 + 8e-9
set cll = ( p0 p0b e0 e0b t0 t0b r0 r0b )
set cln = ( p pb e eb t tb r rb )
foreach il 1 2 3 4 5 6 7 8
  set lname = $cll[$il]
  set nn = $cln[$il]
  let q = 0
  if $il < 7
    meas tran q integ i(Va{$lname}) from=$&ta to=$&tb >> meas.log
  else
    meas tran q integ i(Va{$lname}) from=$&tc7 to=$&td7 >> meas.log
  end
  let cl_{$nn}_ff = abs(q)/vs*1e15
end
* ---- supply current ----
let ta = tcr + 5*tper
let tb = tcr + 11*tper
let iav = 0
meas tran iav avg i(Vdd) from=$&ta to=$&tb >> meas.log
let ta = te + 0.2e-6
let tb = te + 1.2e-6
let ipd = 0
meas tran ipd avg i(Vdd) from=$&ta to=$&tb >> meas.log
let nonoverlap_ns = gapall*1e9
let gap_pp_ns = gappp*1e9
let gap_ee_ns = gapee*1e9
let gap_te_ns = gapte*1e9
let early_ns = earlymin*1e9
let t_after_e_ns = tafter*1e9
let skew_ps = skewmax*1e12
let edge_ns = edgemax*1e9
let idd_ua = -iav*1e6
let pd_ua = -ipd*1e6
echo "cl_p_ff = $&cl_p_ff"
echo "cl_pb_ff = $&cl_pb_ff"
echo "cl_e_ff = $&cl_e_ff"
echo "cl_eb_ff = $&cl_eb_ff"
echo "cl_t_ff = $&cl_t_ff"
echo "cl_tb_ff = $&cl_tb_ff"
echo "cl_r_ff = $&cl_r_ff"
echo "cl_rb_ff = $&cl_rb_ff"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "gap_pp_ns = $&gap_pp_ns"
echo "gap_ee_ns = $&gap_ee_ns"
echo "gap_te_ns = $&gap_te_ns"
echo "early_ns = $&early_ns"
echo "t_after_e_ns = $&t_after_e_ns"
echo "skew_ps = $&skew_ps"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "pd_ua = $&pd_ua"
echo "errors = $&errors"
.endc
.end
