# decks.tcl -- ngspice decks of the comparator benches (sourced by run_bench.tcl and the tests).
#
# Every deck instantiates the DUT subcircuit `comparator` (ports VDDH VDDL VSS INP INN REFP REFN
# CKH IBIAS OUT OUTB E1 E2) as X1 and reads its internal nets by name (x1.pp x1.pn x1.on
# x1.op: the schematic's net names, which the layout labels too).  Bench elements are ideal:
#   supplies VDDH/VDDL of the corner; IBIAS comparator::params ibias (20 uA) from VDDH (counted in
#           VDDH power);
#   inputs  INP/INN = VCM +- vid/2 (VD: the differential input), REFP/REFN = VCM +- vr/2 through
#           the ladder-tap Thevenin resistance rtap (docs/spec.md section 6: 0.5 kohm);
#   clock   CKH 0..VDDH, 20 ps edges, period 800 ps (1.25 GS/s), rising edge 50 % at 110 ps,
#           high (evaluate) for 400 ps;
#   loads   OUT/OUTB 5 fF each (encoder input and wiring, estimate).
# Result lines are "echo"ed as  RESULT <quantity> <condition> <value>  (collected by run_bench).
# Second methods (issue 28): lines  CHECK <quantity> <condition> <value>  are the same figure got
# another way in the same run (DC operating point, DC sweep slope), collected by run_bench into
# second.txt; a deck given a wave name `w` also writes its waves (ngspice wrdata, one time column,
# vector names in the first line) to w*.wave, which run_bench.tcl reduces in Tcl (::crun::wv_*),
# without the deck's meas lines, for the same figures.
source [file join [file dirname [file normalize [info script]]] .. comparator.tcl]
namespace eval cbench {
    # the slice's bias current into IBIAS (comparator::params ibias), from VDDH in every deck
    variable ibias [dict get [comparator::params_x] ibias]
    variable period 800e-12
    variable t_edge 110e-12      ;# 50 % of the first rising clock edge
    variable lsb 0.05
}

# corner dict (spec/corners.tcl resolve) -> .lib lines; mc 1: the corner's _mismatch sections
# (the kit has one per corner: mos_ss_mismatch, hbt_wcs_mismatch, res_wcs_mismatch ... carry the
# corner's parameters plus the per-instance mismatch; no cap_cmim in the slice, no cornerCAP.lib)
proc cbench::libs {c {mc 0}} {
    set m [expr {$mc ? "_mismatch" : ""}]
    set mos [dict get $c mos]; set hbt [dict get $c hbt]; set res [dict get $c res]
    return ".lib cornerMOSlv.lib mos_$mos$m\n.lib cornerHBT.lib hbt_$hbt$m\n.lib cornerRES.lib res_$res$m\n"
}

# Common deck head. opts: vcm vr rtap vid (dc differential input) inwave (PWL for VD or "")
# wrdata header: one scale column and the vectors' names (read by ::crun::wv_read)
proc cbench::wr {file args} {
    return "set wr_singlescale\nset wr_vecnames\nwrdata $file [join $args]\n"
}

proc cbench::head {title dut c {mc 0} {opts {}}} {
    set o [dict merge {vcm 1.1 vr 0 rtap 500 vid 0 inwave "" clock 1 cl 5f} $opts]
    set vh [dict get $c vddh]; set vl [dict get $c vddl]
    set s "* comparator bench: $title ([dict get $c tag])\n"
    append s [libs $c $mc]
    append s ".include $dut\n.temp [dict get $c temp]\n"

    append s ".param vcm=[dict get $o vcm] vr=[dict get $o vr] vh=$vh vl=$vl\n"
    append s "VH vddh 0 $vh\nVL vddl 0 $vl\n"
    append s "IB vddh ibias $cbench::ibias\n"
    if {[dict get $o inwave] ne ""} {
        append s "VD d 0 dc [dict get $o vid] pwl([dict get $o inwave])\n"
    } else {
        append s "VD d 0 dc [dict get $o vid]\n"
    }
    append s "VCM cm 0 {vcm}\nEP inp cm d 0 0.5\nEN inn cm d 0 -0.5\n"
    append s "VRP trp 0 {vcm+vr/2}\nVRN trn 0 {vcm-vr/2}\n"
    append s "RTP trp refp [dict get $o rtap]\nRTN trn refn [dict get $o rtap]\n"
    if {[dict get $o clock]} {
        append s "VCK ckh 0 pulse(0 $vh 100p 20p 20p 380p 800p)\n"
    } else {
        append s "VCK ckh 0 0\n"
    }
    append s "X1 vddh vddl 0 inp inn refp refn ckh ibias out outb e1 e2 comparator\n"
    append s "CO out 0 [dict get $o cl]\nCOB outb 0 [dict get $o cl]\n"
    # the output latch is bistable and symmetric: the operating point would sit in its metastable
    # state; a 100 Mohm pull-up on OUTB (12 nA) picks a state, and a .nodeset in that state starts
    # the solver there (with the extracted stack's three latches the operating point otherwise
    # failed, "timestep too small", in single bisection steps at ss/-40 C and ff/-40 C: measured)
    append s "RPU outb vddl 100meg\n.nodeset v(out)=0 v(outb)={vl}\n"
    return $s
}

# --- static: supply currents, node voltages, preamp gain/bandwidth, preamp systematic offset
proc cbench::deck_static {dut c {w ""}} {
    set tag [dict get $c tag]
    # static currents and node voltages at the end of the reset phase after one decision
    # (an operating point alone would leave the output latch in its metastable state)
    set s [head static $dut $c 0 {vid 0.01}]
    append s ".control\ntran 2p 880p 0 5p\n"
    append s "let ih = -i(VH)\nlet il = -i(VL)\n"
    append s "meas tran icch avg ih from=800p to=880p\nmeas tran iccl avg il from=800p to=880p\n"
    if {$w ne ""} { append s [wr $w.tran.wave i(VH) i(VL)] }
    foreach {q e} {vc x1.vc vpp x1.pp ve1 e1 ve2 e2} { append s "meas tran m$q find v($e) at=880p\n" }
    foreach {q e} {icc_vddh icch icc_vddl iccl vc mvc vpp mvpp ve1 mve1 ve2 mve2} {
        append s "echo RESULT $q $tag \$&$e\n"
    }
    append s "destroy all\nalter VD dc=0\nalter VCK dc=0\n"
    # second method of icc_vddh and icc_vddl: the DC operating point with the clock held low (the
    # latch in reset, the state the transient's average is taken in).  The output NOR latches
    # (the DUT's and, in a stack, its neighbours': RNPU<k> of middle_dut) are held in the
    # nodeset's state by their pull-ups lowered to 1 kohm for the operating point (no current
    # through them in that state): with 100 Mohm the operating point sat in the metastable state,
    # OUT = OUTB = 0.61 V, 22 uA through VDDL per slice at tt (measured)
    set pu [list RPU]
    foreach l [split [flow::slurp $dut] \n] { if {[regexp -nocase {^RNPU(\d+)\s} $l -> k]} { lappend pu "@r.x1.rnpu$k\[resistance\]" } }
    foreach r $pu { append s "alter $r = 1k\n" }
    append s "op\nlet icch_op = -i(VH)\nlet iccl_op = -i(VL)\n"
    append s "echo CHECK icc_vddh $tag \$&icch_op\necho CHECK icc_vddl $tag \$&iccl_op\ndestroy all\n"
    foreach r $pu { append s "alter $r = 100meg\n" }
    append s "alter VD ac=1\nac dec 40 1e7 1e11\nlet g = mag(v(x1.pp)-v(x1.pn))\n"
    append s "meas ac gdc find g at=1e7\nlet g3 = gdc/sqrt(2)\nmeas ac f3db when g=g3 fall=1\n"
    append s "echo RESULT gain $tag \$&gdc\necho RESULT f3db $tag \$&f3db\n"
    if {$w ne ""} { append s [wr $w.ac.wave g] }
    # reset first: a DC sweep that follows the transient without it started from a wrong state
    # and stayed there (the preamp saturated, PP = PN = 0.57 V, E1 0.59 V, slope -0.27 where the
    # AC gain is +3.17: measured on the extracted slice at tt, ngspice 45; found by the second
    # method of the gain below, issue 28); offset_pre_sys read that state until then
    append s "reset\ndc VD -0.01 0.01 0.0001\nlet dd = v(x1.pp)-v(x1.pn)\nmeas dc vos when dd=0 cross=1\n"
    append s "echo RESULT offset_pre_sys $tag \$&vos\n"
    # second method of gain: the slope of the DC transfer over +-1 mV around zero input
    append s "meas dc ddp find dd at=0.001\nmeas dc ddn find dd at=-0.001\nlet gsl = (ddp-ddn)/0.002\n"
    append s "echo CHECK gain $tag \$&gsl\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# ngspice lines: one decision read -- a transient to stop, then OUT and OUTB read at `at` into
# vq and vqb (the same read for the bisections and for the decisions that confirm them)
proc cbench::decision {stop at {ind ""}} {
    return "${ind}tran 2p $stop 0 5p\n${ind}meas tran vq find v(out) at=$at\n${ind}meas tran vqb find v(outb) at=$at\n"
}

# ngspice lines: bisection of the decision threshold (the input vid at which OUT flips) with
# short transients from reset, single decision at the first clock edge; VD altered in place
# (no reset: a Monte Carlo draw stays).  Leaves vector const.thr.  lo/hi: search window.
proc cbench::bisect {lo hi n vl} {
    set s "setplot const\nlet blo = $lo\nlet bhi = $hi\n"
    append s "repeat $n\n  setplot const\n  let bmid = (blo+bhi)/2\n  alter VD dc = \$&bmid\n"
    # OUT read just before the next edge (890 ps): a late decision still reaches OUT through the
    # set/reset latch after the latch resets; reading it earlier biases the threshold towards
    # the initial state of the output latch
    append s [decision 895p 890p "  "]
    append s "  setplot const\n  if tran1.vq > tran1.vqb\n    let bhi = bmid\n  else\n    let blo = bmid\n  end\n"
    append s "  destroy all\nend\nsetplot const\nlet thr = (blo+bhi)/2\n"
    return $s
}

# --- systematic (corner) threshold at the middle tap and at an extreme tap
proc cbench::deck_offset_sys {dut c} {
    set tag [dict get $c tag]
    set s [head offset_sys $dut $c 0]
    append s ".control\n"
    append s [bisect -0.02 0.02 12 [dict get $c vddl]]
    append s "echo RESULT offset_sys $tag \$&thr\n"
    append s "alterparam vr = 0.35\nreset\n"
    append s [bisect 0.33 0.37 12 [dict get $c vddl]]
    append s "let thr2 = thr - 0.35\necho RESULT offset_sys_tap $tag \$&thr2\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- Monte Carlo offset at corner c (the corner's mismatch library sections, temperature and
# supplies): per run the comparator threshold (bisection) and the preamp-only zero crossing (DC,
# latch in reset: clock source held low by alter).  The deck only echoes (it writes no file), so
# decks of several corners run side by side in one folder.
proc cbench::deck_offset_mc {dut c seed runs} {
    set tag [dict get $c tag]
    set s [head offset_mc $dut $c 1]
    # DC first: measured (ngspice 45 + kit mismatch libraries) a DC analysis that follows a
    # transient in the same draw sees a NEW mismatch draw (a DC before the transients and the
    # transients themselves agree, see cells/comparator/docs/design.md).
    set body "  dc VD -0.04 0.04 0.0002\n  let dd = v(x1.pp)-v(x1.pn)\n  meas dc vosp when dd=0 cross=1\n"
    append body "  echo RESULT offset_pre_mc run\$&mc_k \$&vosp\n  destroy all\n"
    append body [bisect -0.04 0.04 11 [dict get $c vddl]]
    append body "  echo RESULT offset_mc run\$&mc_k \$&thr\n"
    append s [flow::mc_control $seed $runs $body]
    append s ".end\n"
    return $s
}

# --- resolve time versus overdrive, after a full-scale opposite input in the previous cycle.
# Input: -s*0.4 V in cycle 1, +s*od from 500 ps (50 ps ramp), decision at the edge at 910 ps.
# t_res = time from that edge (50 %) until OUT and OUTB have both crossed VDDL/2 (the later).
proc cbench::deck_resolve {dut c ods {w ""}} {
    set tag [dict get $c tag]; set vl [dict get $c vddl]
    set s [head resolve $dut $c 0 {inwave "0 {-sg*0.4} 500p {-sg*0.4} 550p {sg*od}" vid 0}]
    set s [string map {".param vcm=" ".param sg=1 od=0.0125 vcm="} $s]
    append s ".control\n"
    foreach od $ods {
        foreach sg {1 -1} {
            set q [expr {$sg > 0 ? "out" : "outb"}]; set qb [expr {$sg > 0 ? "outb" : "out"}]
            append s "alterparam od = $od\nalterparam sg = $sg\nreset\ntran 2p 1.4n 0 5p\n"
            append s "meas tran ta when v($q)=[expr {$vl/2}] rise=1 from=900p\n"
            append s "meas tran tb when v($qb)=[expr {$vl/2}] fall=1 from=900p\n"
            append s "let tr = max(ta, tb) - 910p\n"
            if {$w ne ""} { append s [wr ${w}_[format %g [expr {$od*1e3}]]m_[expr {$sg > 0 ? "p" : "n"}].wave v(out) v(outb)] }
            append s "echo RESULT tres_[format %g [expr {$od*1e3}]]m_[expr {$sg > 0 ? "p" : "n"}] $tag \$&tr\n"
            append s "destroy all\n"
        }
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- regeneration: steady small input (the same in both cycles), latch differential
# sep = |v(x1.op)-v(x1.on)| after the edge at 910 ps, both polarities (their mean cancels the
# small memory of the previous decision).  At od1 (default 1 mV: 10x the latch memory, see the memory bench): times at which sep reaches
# 30 mV, 300 mV (regeneration: tau = dt/ln 10, read off the exponential growth itself) and
# VDDH/2 (the decision).  At 10*od1 the decision time again (consistency of the tau used for
# the metastability extrapolation).  reltol 1e-5: the default leaves a numerical floor near
# 10 uV at the preamp input.
proc cbench::deck_regen {dut c {od1 1e-3} {w ""}} {
    set tag [dict get $c tag]; set vh [dict get $c vddh]
    set s [head regen $dut $c 0 {vid 0}]
    append s ".options reltol=1e-5\n.control\n"
    foreach od [list $od1 [expr {$od1*10.0}]] k {a b} {
        foreach sg {1 -1} {
            set pn [expr {$sg > 0 ? "p" : "n"}]
            append s "alter VD dc = [expr {$sg * $od}]\ntran 1p 1.4n 0 2p\n"
            # signed: the decision must go the input's way (a memory of the previous decision
            # stronger than od would flip it: the measurement then fails)
            append s "let sep = [expr {$sg > 0 ? "v(x1.op)-v(x1.on)" : "v(x1.on)-v(x1.op)"}]\n"
            if {$w ne ""} { append s [wr ${w}_$k$pn.wave v(x1.op) v(x1.on)] }
            set th [list d [expr {$vh/2}]]
            if {$k eq "a"} { set th [list 30 0.03 300 0.3 d [expr {$vh/2}]] }
            foreach {nm v} $th {
                append s "meas tran t$nm when sep=$v rise=1 from=900p\nlet t$nm$k$pn = t$nm - 910p\n"
                append s "echo RESULT tl${nm}_$k$pn $tag \$&t$nm$k$pn\n"
            }
            append s "destroy all\n"
        }
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- memory (hysteresis): the decision threshold of cycle 2 after a decision of +-10 mV in cycle
# 1 (input step at 500 ps, 50 ps ramp); bisection over the cycle-2 input with alterparam+reset
# (no Monte Carlo here).  hysteresis = thr(after a low decision) - thr(after a high decision).
proc cbench::deck_memory {dut c} {
    set tag [dict get $c tag]; set vl [dict get $c vddl]
    set s [head memory $dut $c 0 {inwave "0 {-sg*0.01} 500p {-sg*0.01} 550p {x}" vid 0}]
    set s [string map {".param vcm=" ".param sg=1 x=0 vcm="} $s]
    append s ".control\n"
    foreach sg {1 -1} {
        append s "setplot const\nlet blo = -0.02\nlet bhi = 0.02\nrepeat 14\n  setplot const\n  let bmid = (blo+bhi)/2\n"
        append s "  alterparam sg = $sg\n  alterparam x = \$&bmid\n  reset\n"
        append s [decision 1.7n 1.69n "  "]
        append s "  setplot const\n  if tran1.vq > tran1.vqb\n    let bhi = bmid\n  else\n    let blo = bmid\n  end\n  destroy all\nend\n"
        append s "setplot const\nlet thr[expr {$sg > 0 ? "lo" : "hi"}] = (blo+bhi)/2\n"
    }
    # a threshold at the edge of the search window (+-20 mV) is not a measurement: no value is
    # written and the checker fails it (with a +-3 mV window, both thresholds pinned at -3 mV
    # read as hysteresis 0 and passed)
    append s "let hyst = thrlo - thrhi\necho RESULT thr_after_low $tag \$&thrlo\necho RESULT thr_after_high $tag \$&thrhi\n"
    append s "if abs(thrlo) < 0.0199 & abs(thrhi) < 0.0199\n  echo RESULT hysteresis $tag \$&hyst\nelse\n  echo RESULT hysteresis $tag\nend\nquit\n.endc\n.end\n"
    return $s
}

# --- kickback on the ladder tap (rtap) and SOA (Vce, Vbc of every npn13G2 group) over three
# cycles with the input toggling between +-full scale (worst swing) at tap vr.
proc cbench::deck_swing {dut c vr {vcm 1.1} {w ""}} {
    set tag [dict get $c tag]
    set iw "0 -0.4 500p -0.4 550p 0.4 1300p 0.4 1350p -0.4 2100p -0.4 2150p 0.4"
    set s [head swing $dut $c 0 [list vr $vr vcm $vcm inwave $iw]]
    set cond "$tag/vr[format %g $vr]/cm$vcm"
    append s ".control\ntran 2p 2.5n 0 5p\n"
    # npn groups: P1A C=PN B=INP E=E1, P1B C=PP B=REFP E=E1, P2A C=PP B=INN E=E2, P2B C=PN B=REFN E=E2
    set i 0
    foreach {g cn bn en} {P1A x1.pn inp e1 P1B x1.pp refp e1 P2A x1.pp inn e2 P2B x1.pn refn e2} {
        append s "let vce$i = v($cn)-v($en)\nlet vcb$i = v($cn)-v($bn)\n"
        append s "meas tran mce$i max vce$i from=100p\nmeas tran mcb$i max vcb$i from=100p\nmeas tran mfw$i min vcb$i from=100p\n"
        incr i
    }
    append s "let vcemax = max(max(mce0,mce1),max(mce2,mce3))\n"
    append s "let vcbmax = max(max(mcb0,mcb1),max(mcb2,mcb3))\n"
    append s "let vbcfwd = -min(min(mfw0,mfw1),min(mfw2,mfw3))\n"
    append s "echo RESULT vce_max $cond \$&vcemax\necho RESULT vcb_max $cond \$&vcbmax\necho RESULT vbc_fwd $cond \$&vbcfwd\n"
    # kickback: deviation of the tap node from its source (the drop across rtap), relative to
    # its value just before the edge at 910 ps; the decision window is 900..1290 ps (the input
    # is held); the input step at 1300..1350 ps couples through the reference devices'
    # base-emitter capacitance (input_couple, reported apart); residual: at the next edge
    append s "let kp = v(refp) - v(trp)\nlet kn = v(refn) - v(trn)\nlet kd = kp - kn\n"
    if {$w ne ""} { append s [wr $w.wave v(x1.pp) v(x1.pn) v(e1) v(e2) v(inp) v(inn) v(refp) v(trp) v(refn) v(trn)] }
    append s "meas tran kp0 find kp at=890p\nmeas tran kd0 find kd at=890p\n"
    append s "meas tran kpmax max kp from=900p to=1290p\nmeas tran kpmin min kp from=900p to=1290p\n"
    append s "meas tran kdmax max kd from=900p to=1290p\nmeas tran kdmin min kd from=900p to=1290p\n"
    append s "meas tran kimax max kp from=1290p to=1690p\nmeas tran kimin min kp from=1290p to=1690p\n"
    append s "meas tran kp1 find kp at=1690p\n"
    append s "let kpk = max(kpmax-kp0, kp0-kpmin)\nlet kdk = max(kdmax-kd0, kd0-kdmin)\n"
    append s "let kin = max(kimax-kp0, kp0-kimin)\nlet kres = abs(kp1-kp0)\n"
    append s "echo RESULT kick_peak $cond \$&kpk\necho RESULT kick_diff_peak $cond \$&kdk\n"
    append s "echo RESULT input_couple $cond \$&kin\necho RESULT kick_residual $cond \$&kres\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- neighbour kickback: in a differential ladder the tap at VCM+0.175 V feeds REFP of the
# comparator with vr = +0.35 V (A, the DUT X1) and REFN of the one with vr = -0.35 V (B, X2), and
# the tap at VCM-0.175 V the other two bases: A and B share both taps (0.5 kohm each).  A's
# threshold is found by bisection near vid = 0.35 V while B decides with 0.7 V overdrive at the
# same edge and kicks the shared taps; kick_shift = A's threshold with B minus without B.
proc cbench::deck_neighbour {dut c} {
    set tag [dict get $c tag]
    set s [head neighbour $dut $c 0 {vr 0.35}]
    append s [partner]
    append s ".control\n"
    append s [bisect 0.33 0.37 12 [dict get $c vddl]]
    append s "let thrab = thr - 0.35\necho RESULT thr_tap_pair $tag \$&thrab\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# the neighbour bench's tap partner B (X2: REFP and REFN swapped, its own loads and bias)
proc cbench::partner {} {
    set s "X2 vddh vddl 0 inp inn refn refp ckh ibias outb2 out2 e1b e2b comparator\nCO2 out2 0 5f\nCOB2 outb2 0 5f\nRPU2 outb2 vddl 100meg\n.nodeset v(outb2)={vl} v(out2)=0\n"
    append s "IB2 vddh ibias $cbench::ibias\n"
    return $s
}

# --- second method of the thresholds that a bisection finds (issue 28): single decisions at given
# inputs, in the bench's own setup, each echoed as  DECIDE <kind> <x> <v(out)> <v(outb)>  (OUT
# above OUTB: the comparator decided that the input is above its threshold).  kind and x:
#   osys  the offset_sys bench at the middle tap, input x (the first decision from reset)
#   tap   the offset_sys bench at the extreme tap vr = 0.35 V, input 0.35 V + x
#   pair  the neighbour bench (the tap partner deciding at the same edge), input 0.35 V + x
#   low / high  the memory bench: cycle-2 input x after a low (-10 mV) / high (+10 mV) decision
# A threshold thr is confirmed when the decision at thr - d is low and at thr + d high.
proc cbench::deck_decide {dut c kind xs} {
    set tag [dict get $c tag]
    switch -- $kind {
        osys { set s [head decide $dut $c 0]; set x0 0.0 }
        tap  { set s [head decide $dut $c 0 {vr 0.35}]; set x0 0.35 }
        pair { set s "[head decide $dut $c 0 {vr 0.35}][partner]"; set x0 0.35 }
        low - high {
            set s [head decide $dut $c 0 {inwave "0 {-sg*0.01} 500p {-sg*0.01} 550p {x}" vid 0}]
            set s [string map {".param vcm=" ".param sg=1 x=0 vcm="} $s]
        }
        default { error "deck_decide: unknown kind '$kind'" }
    }
    append s ".control\n"
    foreach x $xs {
        if {$kind in {low high}} {
            append s "alterparam sg = [expr {$kind eq "low" ? 1 : -1}]\nalterparam x = $x\nreset\n"
            append s [decision 1.7n 1.69n]
        } else {
            append s "alter VD dc = [expr {$x0 + $x}]\n"
            append s [decision 895p 890p]
        }
        append s "echo DECIDE $kind $x \$&vq \$&vqb\ndestroy all\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- power: input toggling +-LSB/4 every cycle (the latch and the output flip every cycle),
# average supply currents and the clock source's charge over cycles 2..4.
proc cbench::deck_power {dut c {w ""}} {
    set tag [dict get $c tag]
    set iw "0 0.0125 500p 0.0125 550p -0.0125 1300p -0.0125 1350p 0.0125 2100p 0.0125 2150p -0.0125 2900p -0.0125 2950p 0.0125"
    set s [head power $dut $c 0 [list inwave $iw]]
    append s ".control\ntran 2p 3.3n 0 5p\n"
    # clock: the ideal source returns the charge it delivers; a driver on VDDH draws only the
    # charging part from its supply: average of the positive part of the source current
    append s "let ih = -i(VH)\nlet il = -i(VL)\nlet ik = (abs(i(VCK))-i(VCK))/2\n"
    if {$w ne ""} { append s [wr $w.wave i(VH) i(VL) i(VCK)] }
    append s "meas tran ihav avg ih from=900p to=3300p\nmeas tran ilav avg il from=900p to=3300p\nmeas tran ikav avg ik from=900p to=3300p\n"
    append s "let ph = ihav*[dict get $c vddh]\nlet pl = ilav*[dict get $c vddl]\nlet pk = ikav*[dict get $c vddh]\n"
    append s "echo RESULT power_vddh $tag \$&ph\necho RESULT power_vddl $tag \$&pl\necho RESULT power_clock $tag \$&pk\n"
    append s "let ptot = ph + pl + pk\necho RESULT power_total $tag \$&ptot\n"
    append s "quit\n.endc\n.end\n"
    return $s
}

# --- the extracted stack as the DUT: the netlist of N slices (comparator::stack_ports order, the
# middle slice's nets under their plain names) becomes a subcircuit `comparator` with the middle
# slice's ports; inside it the neighbours get what an array gives them: their own ladder taps one
# LSB below (slice k < middle) or above (k > middle) the DUT's (ideal sources on the bench's vcm
# and vr parameters), 5 fF output loads, the same 100 Mohm pull-up that picks an output state
# (see head) and their own bias current into the shared IBIAS strap; their emitter test points
# stay open.  The supplies and the clock are straps shared by all slices: a power figure of this
# DUT is the stack's (the power bench runs on the bare slice's extraction).  Writes `out`.
proc cbench::middle_dut {stack n out} {
    variable lsb
    set lines [flow::spice_lines $stack]
    set mid [expr {($n - 1) / 2}]
    set hdr [lsearch -regexp $lines {^\.subckt\s}]
    if {$hdr < 0} { error "middle_dut: no .subckt in $stack" }
    set ports [lrange [lindex $lines $hdr] 2 end]
    set want [comparator::stack_ports $n]
    if {$ports ne $want} { error "middle_dut: $stack ports '$ports', expected '$want'" }
    set extra "* neighbours of the middle slice (cells/comparator/bench/decks.tcl middle_dut)\n"
    set i 0
    for {set k 0} {$k < $n} {incr k} {
        if {$k == $mid} continue
        set d [expr {($k - $mid) * $lsb}]
        set s [comparator::slice_suffix $k $n]
        append extra "VNRP$k REFP$s VSS {vcm+(vr+$d)/2}\nVNRN$k REFN$s VSS {vcm-(vr+$d)/2}\n"
        append extra "CNO$k OUT$s VSS 5f\nCNOB$k OUTB$s VSS 5f\nRNPU$k OUTB$s VDDL 100meg\n.nodeset v(OUT$s)=0 v(OUTB$s)={vl}\n"
        # the IBIAS strap feeds every slice's mirror: each neighbour brings its own bias current
        append extra "INB$k VDDH IBIAS $cbench::ibias\n"
    }
    set lines [lreplace $lines $hdr $hdr ".subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2"]
    set e [lsearch -regexp $lines {^\.ends}]
    set lines [linsert $lines $e {*}[split [string trimright $extra \n] \n]]
    flow::spit $out [join $lines \n]
    return $out
}
