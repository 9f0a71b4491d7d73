# flow/datasheet.tcl -- readers of the datasheets (issue 14, item 5: limits from one source).
#
#   source flow/datasheet.tcl
#   datasheet::read_limits FILE ?SI?     a .limits file  -> {quantity min max si ?variant?} ...
#   datasheet::yaml_limits FILE          a CACE YAML     -> {quantity min max si variant param} ...
#   datasheet::yaml_params FILE          its parameters: name, mc, specs, conditions (defaults applied)
#   datasheet::read_yaml FILE            the YAML itself as a tagged tree (see yaml_parse)
#
# min and max are SI numbers (doubles), or "-" for an open side; si is the SI value of one unit of
# the file (what the numbers were multiplied by). Every reader fails loudly (Tcl error naming the
# file and line) on anything it does not understand; none of them guesses.
#
# .limits files, two formats (one per file; a file that mixes them is an error):
#   checker  <quantity> <min> <max> ?<count>?     (flow/checker.tcl; count: an integer, or
#                                                   <bench>:<count> as comparator.limits writes it)
#   variant  <variant|*> <quantity> <min> <max>   (mirror.limits, tgate*.limits; a variant's own
#                                                   line wins over the '*' line: limits_for)
#   min/max: a plain decimal (the checker's rule) or "-". "#" starts a comment anywhere.
#   Units: the numbers are SI unless the file says otherwise in one directive line
#       # units: <quantity>=<unit> ...            e.g.  # units: ratio_err=% c_cross=fF
#   A quantity it names is read in that unit (unit_si); any other quantity in the unit whose SI
#   value the caller gives (SI argument, default 1: the ledger's `use` si).
#
# CACE YAML (format 5.2, the subset the generators here write): block mappings by indentation
# (spaces only), "key: value" scalars (plain, 'single' or "double" quoted), flow sequences
# [a, b, c] of scalars, full-line comments. Block sequences ("- "), block scalars (| >), anchors,
# aliases, tags, flow mappings, multi-document files, a comment after a value, duplicate keys:
# errors. Spec entries: every parameter's spec.<quantity> with `unit:` and minimum/maximum
# `value:` (a number, or `any` = open); a spec entry key other than display, description, unit,
# minimum, typical, maximum is an error, as is a limit block with a key other than `value`.
#
# Units (unit_si): an SI prefix (f p n u µ m k M G T) on V A s Hz W F ohm Ω m; %, ppm; LSB, V/V,
# A/A, dB and "" are counted as 1 (dimensionless); a/b and ^2 or ² compose them (fF/um^2).
#
# Corner conditions of a YAML (corner_problems, ci_missing; spec/corners.tcl is THE corner set):
#   a condition whose values are <mos|hbt|res|cap>_<name>        -> that corner domain
#   (<name>_mismatch only in a Monte Carlo parameter: collate: iterations, or an iterations list;
#    there, only <name>_mismatch: the plain section draws no mismatch)
#   temperature                                                  -> temp
#   a condition with unit V whose display/description names VDDH or VDDL (one of them)
#                                                                -> supply vddh / vddl (volts)
#   iterations, mode                                             -> not a corner (seed, bench mode)
#   anything else                                                -> an error
source [file join [file dirname [info script]] checker.tcl]
namespace eval ::datasheet {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    # conditions that are not corners: the Monte Carlo seed, the comparator bench's mode switch
    variable noncorner {iterations mode}
}

proc ::datasheet::slurp {f} {
    if {![file exists $f]} { error "datasheet: file '$f' does not exist" }
    set fh [open $f r]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    return $t
}

# ---------------------------------------------------------------- numbers and units
# 1 if x is a plain finite decimal: flow/checker.tcl's rule (no nan/inf/hex, no overflow)
proc ::datasheet::isnum {x} { ::checker::isnum $x }
proc ::datasheet::num {x} { scan $x %g n; return [expr {double($n)}] }

# SI value of one unit. Errors on a unit it does not know.
proc ::datasheet::unit_si {u} {
    set u0 $u
    set u [string trim $u]
    if {[string first / $u] >= 0} {
        set parts [split $u /]
        if {[llength $parts] != 2} { error "datasheet: unit '$u0': more than one '/'" }
        return [expr {[unit_si [lindex $parts 0]] / [unit_si [lindex $parts 1]]}]
    }
    if {[regexp {^(.+?)(\^2|²)$} $u -> b _]} { set f [unit_si $b]; return [expr {$f * $f}] }
    set exact {"" 1.0 % 0.01 ppm 1e-6 LSB 1.0 dB 1.0 V/V 1.0 A/A 1.0}
    if {[dict exists $exact $u]} { return [dict get $exact $u] }
    set pre {f 1e-15 p 1e-12 n 1e-9 u 1e-6 µ 1e-6 m 1e-3 "" 1.0 k 1e3 M 1e6 G 1e9 T 1e12}
    foreach base {Hz ohm Ω V A s W F m} {
        if {[string range $u end-[expr {[string length $base] - 1}] end] ne $base} continue
        set p [string range $u 0 end-[string length $base]]
        if {[dict exists $pre $p]} { return [dict get $pre $p] }
    }
    error "datasheet: unit '$u0' is not one this reader knows"
}

# a YAML scalar or a .limits field as an SI limit: "-" for open (any / -), else a number x si
proc ::datasheet::limit_si {v si where} {
    if {$v in {- any}} { return - }
    if {![isnum $v]} { error "datasheet: $where: limit '$v' is not a number, '-' or 'any'" }
    return [expr {[num $v] * $si}]
}

# a limit for a message: "-" or the number with 10 significant digits
proc ::datasheet::show {x} { if {$x eq "-"} { return - }; return [format %.10g $x] }

# Two SI limits equal: both open, or both numbers within tol (relative)
proc ::datasheet::same {a b {tol 1e-9}} {
    if {$a eq "-" || $b eq "-"} { return [expr {$a eq $b}] }
    return [expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}]
}

# ---------------------------------------------------------------- .limits files
# -> list of {quantity min max si} (checker format) or {quantity min max si variant} (variant format)
proc ::datasheet::read_limits {file {si 1.0}} {
    set units [dict create]
    set recs {}
    set fmt ""
    set seen [dict create]
    set n 0
    foreach raw [split [slurp $file] \n] {
        incr n
        set where "$file:$n"
        if {[regexp {^\s*#\s*units:(.*)$} $raw -> spec]} {
            foreach tok [regexp -all -inline {\S+} $spec] {
                if {![regexp {^([^=]+)=(.+)$} $tok -> q u]} { error "datasheet: $where: units directive: '$tok' is not <quantity>=<unit>" }
                if {[dict exists $units $q]} { error "datasheet: $where: units directive names '$q' twice" }
                dict set units $q [list $u [unit_si $u]]
            }
            continue
        }
        regsub {(^|\s)#.*$} $raw "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set isl [lmap x $w {expr {$x eq "-" || [isnum $x]}}]
        if {[llength $w] in {3 4} && [lindex $isl 1] && [lindex $isl 2]} {
            set f checker
            lassign $w q mn mx cnt
            if {$cnt ne "" && ![regexp {^[0-9]+$} $cnt] && ![regexp {^[A-Za-z0-9_+.-]+:[A-Za-z0-9_]+$} $cnt]} {
                error "datasheet: $where: count '$cnt' is neither an integer nor <bench>:<count>"
            }
            set key $q; set var ""
        } elseif {[llength $w] == 4 && ![lindex $isl 1] && [lindex $isl 2] && [lindex $isl 3]} {
            set f variant
            lassign $w var q mn mx
            set key "$var $q"
        } else {
            error "datasheet: $where: neither '<quantity> <min> <max> ?<count>?' nor '<variant|*> <quantity> <min> <max>': '[string trim $line]'"
        }
        if {$fmt eq ""} { set fmt $f } elseif {$fmt ne $f} { error "datasheet: $where: a $f-format line in a $fmt-format file" }
        if {[dict exists $seen $key]} { error "datasheet: $where: '$key' given twice (line [dict get $seen $key])" }
        dict set seen $key $n
        set s [expr {[dict exists $units $q] ? [lindex [dict get $units $q] 1] : double($si)}]
        set r [list $q [limit_si $mn $s $where] [limit_si $mx $s $where] $s]
        if {$f eq "variant"} { lappend r $var }
        lappend recs $r
    }
    if {![llength $recs]} { error "datasheet: $file holds no limits" }
    foreach q [dict keys $units] {
        if {![llength [lsearch -all -index 0 -exact $recs $q]]} { error "datasheet: $file: units directive names '$q', which has no limit line" }
    }
    return $recs
}

# the unit a .limits file's units directive gives a quantity ("" when it names none)
proc ::datasheet::limits_unit {file q} {
    foreach raw [split [slurp $file] \n] {
        if {[regexp {^\s*#\s*units:(.*)$} $raw -> spec]} {
            foreach tok [regexp -all -inline {\S+} $spec] {
                if {[regexp {^([^=]+)=(.+)$} $tok -> qq u] && $qq eq $q} { return $u }
            }
        }
    }
    return ""
}

# The limits of one variant: its own lines win over the '*' lines (variant format); a
# checker-format file applies to every variant. -> list of {quantity min max si}
proc ::datasheet::limits_for {recs variant} {
    set own [dict create]; set star [dict create]
    foreach r $recs {
        if {[llength $r] == 4} { dict set own [lindex $r 0] $r; continue }
        set v [lindex $r 4]
        if {$v eq $variant} { dict set own [lindex $r 0] [lrange $r 0 3] } elseif {$v eq "*"} { dict set star [lindex $r 0] [lrange $r 0 3] }
    }
    set out [dict values $own]
    dict for {q r} $star { if {![dict exists $own $q]} { lappend out $r } }
    return $out
}

# The .limits file of a CACE datasheet: bench/<variant>.limits when it exists, else
# bench/<cell>.limits (<cell> = the folder under cells/).
proc ::datasheet::limits_file {yaml} {
    set cdir [file dirname [file dirname [file normalize $yaml]]]
    set v [file rootname [file tail $yaml]]
    foreach f [list [file join $cdir bench $v.limits] [file join $cdir bench [file tail $cdir].limits]] {
        if {[file exists $f]} { return $f }
    }
    error "datasheet: no bench/$v.limits or bench/[file tail $cdir].limits for $yaml"
}

# ---------------------------------------------------------------- YAML
# Tagged tree: {map {key node ...}} | {seq {node ...}} | {str text}
proc ::datasheet::yaml_parse {text {src yaml}} {
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trimright $raw "\r"]
        if {[string trim $l] eq "" || [regexp {^\s*#} $l]} continue
        if {[string first \t $l] >= 0} { error "datasheet: $src:$n: a tab character (spaces only)" }
        regexp {^( *)(.*?) *$} $l -> ind body
        if {$body in {--- ...}} { error "datasheet: $src:$n: document markers are not supported" }
        if {[regexp {^-( |$)} $body]} { error "datasheet: $src:$n: block sequences ('- ') are not supported" }
        lappend lines [list $n [string length $ind] $body]
    }
    set i 0
    if {![llength $lines]} { error "datasheet: $src: empty document" }
    set root [yaml_map $lines i [lindex $lines 0 1] $src]
    if {$i < [llength $lines]} {
        lassign [lindex $lines $i] ln
        error "datasheet: $src:$ln: indentation does not match any open mapping"
    }
    if {[lindex $lines 0 1] != 0} { error "datasheet: $src:[lindex $lines 0 0]: the document does not start at column 0" }
    return $root
}

proc ::datasheet::yaml_map {lines iv ind src} {
    upvar 1 $iv i
    set d [dict create]
    while {$i < [llength $lines]} {
        lassign [lindex $lines $i] ln li body
        if {$li < $ind} break
        if {$li > $ind} { error "datasheet: $src:$ln: unexpected indentation" }
        if {![regexp {^([A-Za-z0-9_.+\-]+):(?: (.*))?$} $body -> key rest]} {
            error "datasheet: $src:$ln: not a '<key>: <value>' line: '$body'"
        }
        if {[dict exists $d $key]} { error "datasheet: $src:$ln: key '$key' given twice" }
        incr i
        set rest [string trim $rest]
        if {$rest eq ""} {
            if {$i >= [llength $lines] || [lindex $lines $i 1] <= $ind} {
                error "datasheet: $src:$ln: key '$key' has no value (empty values are not supported)"
            }
            dict set d $key [yaml_map $lines i [lindex $lines $i 1] $src]
        } else {
            dict set d $key [yaml_scalar $rest "$src:$ln"]
        }
    }
    return [list map $d]
}

proc ::datasheet::yaml_scalar {s where} {
    set c [string index $s 0]
    if {$c eq "\["} {
        if {![regexp {^\[(.*)\]$} $s -> inner] || [regexp {[\[\]\{\}]} $inner]} {
            error "datasheet: $where: only a flat flow sequence \[a, b\] is supported: '$s'"
        }
        set items {}
        if {[string trim $inner] ne ""} {
            foreach it [split $inner ,] {
                set it [string trim $it]
                if {$it eq ""} { error "datasheet: $where: an empty item in '$s'" }
                lappend items [yaml_scalar $it $where]
            }
        }
        return [list seq $items]
    }
    if {$c eq "'"} {
        if {![regexp {^'((?:[^']|'')*)'$} $s -> t]} { error "datasheet: $where: bad single-quoted scalar: $s" }
        return [list str [string map {'' '} $t]]
    }
    if {$c eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"$} $s -> t]} { error "datasheet: $where: bad double-quoted scalar: $s" }
        if {[regexp {\\[^"\\]} $t]} { error "datasheet: $where: escape sequences other than \\\" and \\\\ are not supported: $s" }
        return [list str [string map {\\\" \" \\\\ \\} $t]]
    }
    if {[string first $c "\{&*!|>%@`"] >= 0} { error "datasheet: $where: '$c' at the start of a value is not supported: $s" }
    if {[regexp { #} $s]} { error "datasheet: $where: a comment after a value is not supported: $s" }
    if {[regexp {: |:$} $s]} { error "datasheet: $where: ': ' inside a plain value: $s" }
    return [list str $s]
}

proc ::datasheet::read_yaml {file} { return [yaml_parse [slurp $file] $file] }

# node at a key path (error when missing or not a mapping on the way)
proc ::datasheet::yget {node args} {
    set path {}
    foreach k $args {
        if {[lindex $node 0] ne "map"} { error "datasheet: '[join $path .]' is not a mapping" }
        lappend path $k
        if {![dict exists [lindex $node 1] $k]} { error "datasheet: no '[join $path .]'" }
        set node [dict get [lindex $node 1] $k]
    }
    return $node
}
proc ::datasheet::yhas {node args} {
    foreach k $args {
        if {[lindex $node 0] ne "map" || ![dict exists [lindex $node 1] $k]} { return 0 }
        set node [dict get [lindex $node 1] $k]
    }
    return 1
}
proc ::datasheet::ykeys {node} {
    if {[lindex $node 0] ne "map"} { error "datasheet: not a mapping" }
    return [dict keys [lindex $node 1]]
}
proc ::datasheet::ystr {node {what value}} {
    if {[lindex $node 0] ne "str"} { error "datasheet: $what is not a scalar" }
    return [lindex $node 1]
}
# a condition's values: an enumerate list or the typical value (always a list)
proc ::datasheet::ycond_values {node what} {
    if {[lindex $node 0] ne "map"} { error "datasheet: condition $what is not a mapping" }
    set ks [ykeys $node]
    set unk [lmap k $ks {expr {$k in {display description unit typical enumerate minimum maximum step stepsize} ? [continue] : $k}}]
    if {[llength $unk]} { error "datasheet: condition $what: key(s) $unk not understood" }
    foreach k {minimum maximum step stepsize} {
        if {$k in $ks} { error "datasheet: condition $what: '$k' (a swept range) is not supported" }
    }
    if {"enumerate" in $ks} {
        set e [yget $node enumerate]
        if {[lindex $e 0] ne "seq"} { error "datasheet: condition $what: enumerate is not a list" }
        return [lmap x [lindex $e 1] {ystr $x "condition $what item"}]
    }
    if {"typical" in $ks} { return [list [ystr [yget $node typical] "condition $what typical"]] }
    error "datasheet: condition $what has neither enumerate nor typical"
}

# Parameters of a CACE YAML: list of dicts
#   name P  mc 0|1  specs {{quantity min max si unit} ...}  conditions {cond {values} ...}
#   (conditions: the parameter's own, plus the default_conditions typical of those it does not set)
proc ::datasheet::yaml_params {file} {
    set y [read_yaml $file]
    set defs [dict create]
    if {[yhas $y default_conditions]} {
        foreach c [ykeys [yget $y default_conditions]] {
            set cn [yget $y default_conditions $c]
            dict set defs $c [ycond_values $cn "default_conditions.$c"]
        }
    }
    set out {}
    foreach p [ykeys [yget $y parameters]] {
        set pn [yget $y parameters $p]
        set specs {}
        foreach q [ykeys [yget $pn spec]] {
            set sn [yget $pn spec $q]
            set where "$file: parameters.$p.spec.$q"
            set unk [lmap k [ykeys $sn] {expr {$k in {display description unit minimum typical maximum} ? [continue] : $k}}]
            if {[llength $unk]} { error "datasheet: $where: key(s) $unk not understood" }
            if {![yhas $sn unit]} { error "datasheet: $where: no unit" }
            set u [ystr [yget $sn unit] "$where.unit"]
            set si [unit_si $u]
            set lim {}
            foreach side {minimum maximum} {
                if {![yhas $sn $side]} { lappend lim -; continue }
                set b [yget $sn $side]
                if {[lindex $b 0] ne "map" || [ykeys $b] ne "value"} { error "datasheet: $where.$side: only 'value:' is understood" }
                lappend lim [limit_si [ystr [yget $b value] "$where.$side.value"] $si "$where.$side"]
            }
            lappend specs [list $q {*}$lim $si $u]
        }
        set conds [dict create]
        if {[yhas $pn conditions]} {
            foreach c [ykeys [yget $pn conditions]] {
                dict set conds $c [ycond_values [yget $pn conditions $c] "$p.$c"]
            }
        }
        dict for {c v} $defs { if {![dict exists $conds $c]} { dict set conds $c $v } }
        set mc 0
        if {[yhas $pn tool ngspice collate] && [ystr [yget $pn tool ngspice collate]] eq "iterations"} { set mc 1 }
        if {[dict exists $conds iterations] && [llength [dict get $conds iterations]] > 1} { set mc 1 }
        lappend out [dict create name $p mc $mc specs $specs conditions $conds]
    }
    return $out
}

# Every spec limit of a CACE YAML: list of {quantity min max si variant param}
proc ::datasheet::yaml_limits {file} {
    set v [ystr [yget [read_yaml $file] name] name]
    set out {}
    foreach p [yaml_params $file] {
        foreach s [dict get $p specs] {
            lassign $s q mn mx si
            lappend out [list $q $mn $mx $si $v [dict get $p name]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- corners
proc ::datasheet::corners {} {
    variable top
    if {![namespace exists ::matchgrid::corners]} { uplevel #0 [list source [file join $top spec corners.tcl]] }
    return [::matchgrid::corners::get]
}

# The corner domain of each condition of a YAML: dict cond -> mos|hbt|res|cap|temp|vddl|vddh|""
# ("" = not a corner). Errors on a condition it cannot place.
proc ::datasheet::condition_domains {file} {
    variable noncorner
    set y [read_yaml $file]
    set vals [dict create]
    set info [dict create]
    if {[yhas $y default_conditions]} {
        foreach c [ykeys [yget $y default_conditions]] {
            dict set info $c [yget $y default_conditions $c]
            dict lappend vals $c {*}[ycond_values [yget $y default_conditions $c] $c]
        }
    }
    foreach p [ykeys [yget $y parameters]] {
        if {![yhas $y parameters $p conditions]} continue
        foreach c [ykeys [yget $y parameters $p conditions]] {
            dict lappend vals $c {*}[ycond_values [yget $y parameters $p conditions $c] "$p.$c"]
            if {![dict exists $info $c]} { dict set info $c [yget $y parameters $p conditions $c] }
        }
    }
    set dom [dict create]
    dict for {c vs} $vals {
        if {$c in $noncorner} { dict set dom $c ""; continue }
        if {$c eq "temperature"} { dict set dom $c temp; continue }
        set pre [lsort -unique [lmap v $vs {expr {[regexp {^(mos|hbt|res|cap)_} $v -> d] ? $d : "?"}}]]
        if {[llength $pre] == 1 && $pre ne "?"} { dict set dom $c $pre; continue }
        if {[llength $pre] > 1 && "?" ni $pre} { error "datasheet: $file: condition '$c' mixes corner libraries ($pre)" }
        set n [dict get $info $c]
        set txt ""
        foreach k {display description} { if {[yhas $n $k]} { append txt " " [ystr [yget $n $k]] } }
        set unit [expr {[yhas $n unit] ? [ystr [yget $n unit]] : ""}]
        set h [regexp {VDDH} $txt]; set l [regexp {VDDL} $txt]
        if {$unit eq "V" && $h + $l == 1} { dict set dom $c [expr {$h ? "vddh" : "vddl"}]; continue }
        error "datasheet: $file: condition '$c' (values [lsort -unique $vs]) is no corner of spec/corners.tcl and not one of: temperature, a supply with unit V naming VDDH or VDDL, $noncorner"
    }
    set seen [dict create]
    dict for {c d} $dom {
        if {$d eq ""} continue
        if {[dict exists $seen $d]} { error "datasheet: $file: conditions '[dict get $seen $d]' and '$c' are both $d" }
        dict set seen $d $c
    }
    return $dom
}

# the canonical text of a condition value in a domain ("" when spec/corners.tcl does not have it)
#   mos/hbt/res/cap: the section name without _mismatch (mos_tt); temp: %g; vddl/vddh: low|nom|high
proc ::datasheet::canon {dom v mc} {
    set C [corners]
    switch -- $dom {
        mos - hbt - res - cap {
            if {![regexp "^${dom}_(.+?)(_mismatch)?\$" $v -> name mm]} { return "" }
            if {$mm ne "" && !$mc} { return "" }
            if {$name ni [dict get $C $dom]} { return "" }
            return ${dom}_$name
        }
        temp {
            if {![isnum $v]} { return "" }
            foreach t [dict get $C temp] { if {[num $t] == [num $v]} { return [format %g [num $t]] } }
            return ""
        }
        vddl - vddh {
            if {![isnum $v]} { return "" }
            foreach k {low nom high} { if {abs([num [dict get $C supply $dom $k]] - [num $v]) < 1e-9} { return $k } }
            return ""
        }
    }
    error "datasheet: unknown domain $dom"
}

# Conditions of a YAML that spec/corners.tcl does not have: list of "<param>: <cond> <value>"
# (default_conditions are checked as "default_conditions"). _mismatch only in Monte Carlo
# parameters, and a Monte Carlo parameter's mos/hbt/res/cap condition only _mismatch sections.
proc ::datasheet::corner_problems {file} {
    set dom [condition_domains $file]
    set bad {}
    set y [read_yaml $file]
    if {[yhas $y default_conditions]} {
        foreach c [ykeys [yget $y default_conditions]] {
            set d [dict get $dom $c]
            if {$d eq ""} continue
            foreach v [ycond_values [yget $y default_conditions $c] $c] {
                if {[canon $d $v 0] eq ""} { lappend bad "default_conditions: $c $v" }
            }
        }
    }
    foreach p [yaml_params $file] {
        dict for {c vs} [dict get $p conditions] {
            set d [dict get $dom $c]
            if {$d eq ""} continue
            foreach v $vs {
                if {[canon $d $v [dict get $p mc]] eq ""} { lappend bad "[dict get $p name]: $c $v"; continue }
                # a Monte Carlo on the plain section draws no mismatch: every iteration the same circuit
                if {[dict get $p mc] && $d in {mos hbt res cap} && ![string match *_mismatch $v]} {
                    lappend bad "[dict get $p name]: $c $v (a Monte Carlo parameter on a plain section draws no mismatch)"
                }
            }
        }
    }
    return [lsort -unique $bad]
}

# The ci corners (typical and the two extremes) projected on the corner domains a YAML has that
# no corner parameter carrying a quantity covers: list of "<quantity>: <point>" (empty: covered).
# A quantity's corners: the union over the non-Monte-Carlo parameters that have it of the
# cross product of their conditions' values.
proc ::datasheet::ci_missing {file} {
    set dom [condition_domains $file]
    set doms [lsort -unique [lmap {c d} $dom {expr {$d eq "" ? [continue] : $d}}]]
    set want {}
    foreach ci [dict get [corners] sets ci] {
        set pt {}
        foreach d $doms {
            set v [dict get $ci $d]
            switch -- $d {
                temp { set v [format %g [num $v]] }
                vddl - vddh {}
                default { set v ${d}_$v }
            }
            lappend pt $d $v
        }
        lappend want $pt
    }
    set have [dict create]
    foreach p [yaml_params $file] {
        if {[dict get $p mc]} continue
        set axes {}
        dict for {c vs} [dict get $p conditions] {
            set d [dict get $dom $c]
            if {$d eq ""} continue
            lappend axes $d [lmap v $vs {canon $d $v 0}]
        }
        set pts [list {}]
        foreach {d vs} [lsort -stride 2 -index 0 $axes] {
            set np {}
            foreach pt $pts { foreach v $vs { lappend np [concat $pt [list $d $v]] } }
            set pts $np
        }
        foreach s [dict get $p specs] {
            foreach pt $pts { dict set have [lindex $s 0] $pt 1 }
        }
    }
    set miss {}
    dict for {q pts} $have {
        foreach w $want { if {![dict exists $pts $w]} { lappend miss "$q: $w" } }
    }
    return $miss
}

# ---------------------------------------------------------------- checks (used by tests/datasheets.test)
# The limits of a datasheet file for one quantity: list of {min max where} in SI.
# .limits: every line of the quantity (every variant), read with si (the ledger's `use` si);
# .yaml: every spec of that name in every parameter.
proc ::datasheet::occurrences {file q {si 1.0}} {
    set out {}
    switch -- [file extension $file] {
        .limits {
            foreach r [read_limits $file $si] {
                if {[lindex $r 0] ne $q} continue
                lappend out [list [lindex $r 1] [lindex $r 2] [expr {[llength $r] > 4 ? "variant [lindex $r 4]" : "line"}]]
            }
        }
        .yaml {
            foreach r [yaml_limits $file] {
                if {[lindex $r 0] ne $q} continue
                lappend out [list [lindex $r 1] [lindex $r 2] "parameter [lindex $r 5]"]
            }
        }
        default { error "datasheet: '$file' is neither a .limits nor a .yaml datasheet" }
    }
    return $out
}

# One `use` entry {file quantity side ?si?} of a ledger row against its limit {min max} (SI):
# list of problems (empty: the datasheet carries the limit). top: the repository (files relative).
proc ::datasheet::use_problems {use limit {root ""}} {
    variable top
    if {$root eq ""} { set root $top }
    lassign $use file q side si
    if {$si eq ""} { set si 1.0 }
    set f [file join $root $file]
    if {$side ni {min max both}} { return [list "$file $q: side '$side' is not min, max or both"] }
    if {![file exists $f]} { return [list "$file: no such file"] }
    if {[file extension $f] eq ".limits"} {
        set du [limits_unit $f $q]
        if {$du ne "" && ![same [unit_si $du] $si]} { return [list "$file $q: the ledger reads it with si $si, the file's units directive says $du"] }
    }
    if {[catch {occurrences $f $q $si} occ]} { return [list "$file: $occ"] }
    if {![llength $occ]} { return [list "$file: no quantity '$q'"] }
    lassign $limit lmn lmx
    if {$lmn ne "-"} { set lmn [num $lmn] }
    if {$lmx ne "-"} { set lmx [num $lmx] }
    set bad {}
    foreach o $occ {
        lassign $o mn mx where
        if {$side in {min both} && ![same $mn $lmn]} { lappend bad "$file $q ($where): min [show $mn], the ledger's limit [show $lmn]" }
        if {$side in {max both} && ![same $mx $lmx]} { lappend bad "$file $q ($where): max [show $mx], the ledger's limit [show $lmx]" }
    }
    return $bad
}

# Every limit of a CACE YAML against the cell's .limits (limits_file, the variant's own lines over
# '*'): the same quantity name, and each side the YAML sets equal to the .limits side (SI).
# A YAML side that is open (any) is not compared. -> list of problems
proc ::datasheet::yaml_vs_limits {yaml {lfile ""}} {
    if {$lfile eq ""} { set lfile [limits_file $yaml] }
    set v [file rootname [file tail $yaml]]
    set L [dict create]
    foreach r [limits_for [read_limits $lfile] $v] { dict set L [lindex $r 0] $r }
    set bad {}
    foreach r [yaml_limits $yaml] {
        lassign $r q mn mx si var p
        if {![dict exists $L $q]} { lappend bad "$q (parameter $p): no line in [file tail $lfile]"; continue }
        lassign [dict get $L $q] - lmn lmx
        foreach side {min max} a [list $mn $mx] b [list $lmn $lmx] {
            if {$a eq "-"} continue
            if {![same $a $b]} { lappend bad "$q (parameter $p): $side [show $a] in the YAML, [expr {$b eq "-" ? "none" : [show $b]}] in [file tail $lfile]" }
        }
    }
    return $bad
}

# ---------------------------------------------------------------- for the YAML generators
# SI limit -> the number a datasheet writes in unit u ("any" when open)
proc ::datasheet::display {v u} {
    if {$v eq "-"} { return any }
    return [format %.12g [expr {$v / [unit_si $u]}]]
}

# The limits of one variant from a .limits file as a dict quantity -> {min max} (SI)
proc ::datasheet::limits_dict {lfile variant} {
    set d [dict create]
    foreach r [limits_for [read_limits $lfile] $variant] { dict set d [lindex $r 0] [lrange $r 1 2] }
    return $d
}

# A CACE spec entry (format 5.2 as written here) from a .limits dict: the sides named in `sides`
# (min, max) come from the .limits; the others are `any`. Errors when the .limits has no line for
# q or leaves a named side open. quote: 0 plain unit, 1 "double", 2 'single' quoted.
proc ::datasheet::spec_yaml {L q display desc unit sides {quote 0}} {
    if {![dict exists $L $q]} { error "datasheet: no limit line for '$q'" }
    lassign [dict get $L $q] mn mx
    set s "      $q:\n        display: $display\n"
    if {$desc ne ""} { append s "        description: $desc\n" }
    append s "        unit: [lindex [list $unit "\"$unit\"" '$unit'] $quote]\n"
    foreach {k side v} [list minimum min $mn typical typ - maximum max $mx] {
        set val any
        if {$side in $sides} {
            if {$v eq "-"} { error "datasheet: '$q' has no $side limit to write" }
            set val [display $v $unit]
        }
        append s "        $k:\n          value: $val\n"
    }
    return $s
}

# Corner values of the ci set for one domain, as the YAML conditions write them:
#   mos/hbt/res/cap: the section names in ci order (mos_tt mos_ss mos_ff); temp: sorted;
#   vddl/vddh: volts, sorted. nominal: the value of the nominal set (mismatch: with _mismatch).
proc ::datasheet::ci_values {dom} {
    set C [corners]
    set out {}
    foreach c [dict get $C sets ci] {
        set v [dict get $c $dom]
        switch -- $dom {
            temp {}
            vddl - vddh { set v [dict get $C supply $dom $v] }
            default { set v ${dom}_$v }
        }
        if {$v ni $out} { lappend out $v }
    }
    if {$dom in {temp vddl vddh}} { set out [lsort -real $out] }
    return $out
}
proc ::datasheet::nominal {dom {mismatch 0}} {
    set C [corners]
    set v [dict get $C sets nominal $dom]
    switch -- $dom {
        temp { return $v }
        vddl - vddh { return [dict get $C supply $dom $v] }
    }
    return ${dom}_$v[expr {$mismatch ? "_mismatch" : ""}]
}

# The default_conditions block of a MOS datasheet (vdd, corner, temperature, iterations) at the
# nominal corner; vdd_desc: the description line of vdd ("" for none).
proc ::datasheet::mos_default_conditions {vdd_desc} {
    set y "default_conditions:\n  vdd:\n    display: VDDL\n"
    if {$vdd_desc ne ""} { append y "    description: $vdd_desc\n" }
    append y "    unit: V\n    typical: [nominal vddl]\n"
    append y "  corner:\n    display: Corner\n    description: MOS process corner (lib section of cornerMOSlv.lib)\n    typical: [nominal mos]\n"
    append y "  temperature:\n    display: Temperature\n    unit: °C\n    typical: [nominal temp]\n"
    append y "  iterations:\n    display: Seed\n    description: Monte Carlo seed (0 outside Monte Carlo)\n    typical: 0\n\n"
    return $y
}

# The tool and conditions of a seeded Monte Carlo parameter: template tb_<v>.sch, seeds 1..n at
# the nominal MOS corner's mismatch section and temperature.
proc ::datasheet::mos_mc_tool {v variables n} {
    set y "    tool:\n      ngspice:\n        template: tb_$v.sch\n        collate: iterations\n        format: ascii\n        suffix: .data\n        variables: \[[join $variables {, }]\]\n"
    set it {}; for {set i 1} {$i <= $n} {incr i} { lappend it $i }
    append y "    conditions:\n      corner:\n        typical: [nominal mos 1]\n      temperature:\n        typical: [nominal temp]\n      iterations:\n        enumerate: \[[join $it {, }]\]\n"
    return $y
}

# Write cace/<v>.yaml (next to the generator's xschem/ output dir) for each variant of cace_text
# with `proc` (called as: proc v text); a variant needs its xschem/tb_<v>.sch.
proc ::datasheet::write_cace {here out cace_text proc} {
    foreach {v t} $cace_text {
        if {![file exists [file join $here .. xschem tb_$v.sch]]} { error "gen_sch: $v has a datasheet text but no xschem/tb_$v.sch" }
        set yf [file join $out .. cace $v.yaml]
        file mkdir [file dirname $yf]
        set fh [open $yf w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh [uplevel #0 [list $proc $v $t]]; close $fh
        puts "gen_sch: $v CACE datasheet [file normalize $yf]"
    }
}
