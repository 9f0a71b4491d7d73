# spec/analysis.tcl -- hand analysis on top of the measured numbers in build/spec/results.txt.
# Writes build/spec/derived.txt ("name value unit  # formula"). Every input is a measured number
# from results.txt or a stated design choice below (marked choice); outputs marked est are estimates.
set here [file dirname [file normalize [info script]]]
set out [expr {$argc ? [lindex $argv 0] : [file join [file dirname $here] build spec]}]
set f [open [file join $out results.txt]]
foreach line [split [read $f] \n] { if {[llength $line] >= 2} { set R([lindex $line 0]) [lindex $line 1] } }
close $f
proc r {name} { global R; if {![info exists R($name)]} { error "analysis: missing measured number $name" }; return $R($name) }
# the largest / smallest measured number whose name matches pat; a value that is not a finite
# number stops the analysis (a comparison with nan is false and would drop it silently)
proc maxof {pat} { return [extremeof $pat max] }
proc minof {pat} { return [extremeof $pat min] }
proc extremeof {pat f} {
    global R
    set m ""
    foreach n [lsort [array names R $pat]] {
        set v $R($n)
        if {![string is double -strict $v] || [catch {expr {abs($v) < 1e300}} ok] || !$ok} { error "analysis: $n is '$v', not a number" }
        if {$m eq "" || ($f eq "max" ? $v > $m : $v < $m)} { set m $v }
    }
    if {$m eq ""} { error "analysis: no measured number matches $pat" }
    return $m
}
set D {}
# complementary error function (Numerical Recipes erfcc, relative error < 1.2e-7)
proc tcl::mathfunc::erfc {x} {
    set z [expr {abs($x)}]; set t [expr {1.0/(1.0+0.5*$z)}]
    set r [expr {$t*exp(-$z*$z-1.26551223+$t*(1.00002368+$t*(0.37409196+$t*(0.09678418+$t*(-0.18628806+$t*(0.27886807+$t*(-1.13520398+$t*(1.48851587+$t*(-0.82215223+$t*0.17087277)))))))))}]
    return [expr {$x >= 0 ? $r : 2.0-$r}]
}
proc d {name value unit note} { global D; lappend D [list $name $value $unit $note] }
set nom tt_typ_typ_T27_Lnom_Hnom
set k 1.380649e-23
# --- design choices (first cut) ---
set LSB 0.05 ; set fs_ch 1.25e9 ; set nch 4 ; set ncmp 15
set Tregen [expr {0.5/$fs_ch}]          ;# latch evaluates for half a channel period (choice)
set Chold 150e-15                       ;# total hold capacitance per S/H node (choice, see spec.md)
# --- kT/C ---
d ktc.vn.150f.T85 [expr {sqrt($k*358.15/$Chold)}] V "sqrt(kT/C), C=150 fF, 85 C"
# --- comparator offset budget ---
set s_pre [r hbt.vos.quad4.$nom.sigma]
set s_pair [r hbt.vos.pair4.$nom.sigma]
set gain [minof pre.gain.*]
set s_latch_raw [r mos.vos.nmos.w4l0p13.$nom.sigma]
set s_latch [expr {$s_latch_raw/$gain}]
set s_load [expr {0.0259*[r res.rppd.mm.x2.$nom.sigma]*0.5}]
set s_cmp [expr {sqrt($s_pre**2 + $s_latch**2 + $s_load**2)}]
d cmp.vos.sigma.quad4 $s_cmp V "sqrt(quad4^2 + (latch nmos 4/0.13 / min preamp gain)^2 + VT*sigma_R(load, 2x2 rppd, halved for 2x area)^2)"
d cmp.vos.sigma.latch_in_referred $s_latch V "latch pair sigma / min preamp gain"
set s_cmp2 [expr {sqrt($s_pair**2 + $s_latch**2 + $s_load**2)}]
d cmp.vos.sigma.pair4 $s_cmp2 V "same with a simple pair of 4 (reference applied outside the pair)"
# --- static DNL/INL from comparator offset (per transition) ---
foreach {tag s} [list quad4 $s_cmp pair4 $s_cmp2] {
    set sd [expr {sqrt(2)*$s/$LSB}]
    set z [expr {0.5/$sd}]
    set pf [expr {erfc($z/sqrt(2))}]
    set ntr [expr {$nch*($ncmp-1)}]
    d dnl.sigma.$tag $sd LSB "sqrt(2)*sigma_cmp/LSB"
    d dnl.p_exceed_half_lsb.$tag $pf - "P(|DNL|>0.5 LSB) per transition, gaussian"
    d dnl.yield.$tag [expr {(1-$pf)**$ntr}] - "all $ntr transitions of 4 channels within 0.5 LSB"
    set zi [expr {0.5/($s/$LSB)}]
    d inl.yield.$tag [expr {(1-erfc($zi/sqrt(2)))**($nch*$ncmp)}] - "all thresholds within 0.5 LSB (offset only)"
}
# --- ladder: base current load vs segment resistance ---
set beta_min [minof hbt.beta.*ic50u]
set itail 200e-6
set itap [expr {2*$itail/$beta_min}]
set nseg 16
set err_max [expr {0.1*$LSB}]
set rseg_max [expr {$err_max/($itap*$nseg*$nseg/8.0)}]
d ladder.itap_worst $itap A "2 reference-pair bases per tap, Itail/beta_min (beta min over corners at 50 uA)"
d ladder.rseg_max $rseg_max ohm "mid-tap error <= 0.1 LSB: Rseg <= 0.1LSB/(Itap*N^2/8), N=16 (uncompensated worst case)"
set sheet_max [maxof res.rppd.sheet.*.mean]
d ladder.current [expr {0.4/($nseg*$rseg_max)}] A "0.4 V across 16 segments at Rseg_max (one ladder per channel)"
set mm [r res.rppd.mm.x210.$nom.sigma]
d ladder.tap_err_sigma [expr {$mm/sqrt(2)*sqrt($nseg)/2*0.4/$nseg}] V "rppd 2x10 um segment mismatch: sigma_tap ~ sigma_R/sqrt2*sqrt(N)/2*Vseg (est)"
# --- metastability ---
set tau_w [maxof latch.tau.*]
source [file join $here corners.tcl]
set vl [matchgrid::corners::field supply vddl low]
set pm [expr {($vl/2.0)/($gain*$LSB)*exp(-$Tregen/$tau_w)}]
d latch.tau_worst $tau_w s "max over mos corners x temps x vddl"
d meta.p_per_decision $pm - "(VDDL_low/2)/(A_pre*LSB)*exp(-T/tau_worst), T = half channel period"
d latch.tau_required [expr {$Tregen/log(($vl/2.0)/($gain*$LSB)/1e-6)}] s "tau for P(meta) <= 1e-6 per decision with the same T and gain"
set tau_t [r latch.tau.tt_typ_typ_T27_Lnom_Hnom]
d meta.p_per_decision_tt [expr {($vl/2.0)/($gain*$LSB)*exp(-$Tregen/$tau_t)}] - "same at tt 27 C (VDDL nominal tau)"
# --- Vce ---
d vce.max_any [maxof pre.vce_in.*] V "largest npn13G2 Vce in the preamp over the corners run (vce_worst set, VDDH +5 %)"
d vce.tail_min [minof pre.vce_tail.*] V "smallest tail Vce (saturation risk at cold)"
# --- power (estimate) ---
set icc [maxof pre.icc.*]
d power.preamp_bench_per_pair [expr {$icc*[matchgrid::corners::field supply vddh high]}] W "measured bench: 200 uA tail + 200 uA mirror reference, VDDH high"
set itail_design 100e-6   ;# choice: 100 uA per pair, mirror reference shared per channel
set p_pre [expr {$nch*$ncmp*2*$itail_design*[matchgrid::corners::field supply vddh high]}]
d power.preamps.quad [format %.4f $p_pre] W "60 comparators x 2 pairs x 100 uA x VDDH_high (design choice, est)"
set ilad [expr {0.4/($nseg*$rseg_max)}]
set p_ladder [expr {$nch*$ilad*1.5}]
d power.ladders $p_ladder W "4 ladders, current at Rseg_max, from VDDH (est)"
# latch: C*V^2*f with 2x(5 fF load + 10 fF internal) per comparator (est)
set p_latch [expr {$nch*$ncmp*2*15e-15*1.32**2*$fs_ch}]
d power.latches $p_latch W "60 x 2 x 15 fF x VDDL_high^2 x 1.25 GHz (est)"
# digital (encoder, decoder, mux, clocking, S/H drive): 20 fF per gate-equivalent node, 400 nodes, a=0.5 (est)
set p_dig [expr {400*20e-15*1.32**2*$fs_ch*0.5 + $nch*2*2*(3*32e-15)*1.32**2*$fs_ch}]
d power.digital_clock $p_dig W "encoder/decoder/mux/clock + S/H gate drive (est)"
set ptot [expr {$p_pre+$p_ladder+$p_latch+$p_dig}]
d power.total $ptot W "sum (est)"
d fom.walden [expr {$ptot/(2**3.7*5e9)}] J/step "P/(2^ENOB*fs), ENOB 3.7 assumed (est)"
d fom.walden.seed [expr {0.270/(2**4*10e9)}] J/step "seed paper: 270 mW, 10 GS/s, ENOB taken as 4 (paper gives none)"
# area (estimate): npn13G2 cell ~ 2.5 x 3 um incl. spacing; rppd ~ 10 um^2 each; MOS latch ~ 60 um^2
set a_cmp [expr {16*7.5e-12 + 6*10e-12 + 60e-12 + 200e-12}]
d area.comparator $a_cmp m2 "16 npn + 6 rppd + latch + routing 200 um^2 (est)"
set a_tot [expr {$nch*$ncmp*$a_cmp*1.0 + $nch*(3000e-12) + 20000e-12}]
d area.total $a_tot m2 "60 comparators + 4 x 3000 um^2 (S/H, ladder, encoder) + 20000 um^2 clock/mux/bias (est), x1 (no pads)"

set f [open [file join $out derived.txt] w]
foreach x $D { lassign $x n v u note; puts $f [format "%-40s %-14s %-9s # %s" $n [expr {[string is double -strict $v] ? [format %.4g $v] : $v}] $u $note] }
close $f
puts "analysis: [llength $D] derived numbers in [file join $out derived.txt]"
