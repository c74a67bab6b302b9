# Tests of benches/margin.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_margin]
file delete -force $tmp
file mkdir $tmp

proc run {script args} {
    set o [file join $::tmp stdout]
    set e [file join $::tmp stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args > $o 2> $e} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    set r [list $code]
    foreach f [list $o $e] {
        set fh [open $f]
        lappend r [read $fh]
        close $fh
    }
    return $r
}

proc put {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]
    puts -nonewline $fh $text
    close $fh
    return $p
}

proc fails {r pattern} {
    lassign $r code out err
    if {$code != 1} { return "exit code $code, want 1 (stdout: $out)" }
    if {$out ne ""} { return "stdout not empty: $out" }
    if {![string match $pattern [string trim $err]]} { return "stderr '$err' does not match '$pattern'" }
    return ok
}

proc pwlat {pts t} {
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$t <= $tb} {
            if {$tb == $ta} { return $vb }
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $pts end]
}

proc pwl {name cols} {
    set ts {}
    foreach {c pts} $cols { foreach {t v} $pts { lappend ts $t } }
    set text [format " %-15s" time]
    foreach {c pts} $cols { append text [format " %-15s" $c] }
    append text \n
    foreach t [lsort -real -unique $ts] {
        append text [format " %.8e" [expr {$t * 1e-9}]]
        foreach {c pts} $cols { append text [format "  %.8e" [pwlat $pts $t]] }
        append text \n
    }
    return [put $name $text]
}

proc lines {out pattern} { regexp -all -line -inline $pattern $out }

set POS [file join $cases margin_vos_pos.kv]
set NEG [file join $cases margin_vos_neg.kv]

# A: write-0 slower.  Write-0: q in band at 12.3, qb1 12.8, qb2 13.7 ns -> 3.70.
#    Write-1: q and qb1 at 41.4, qb2 at 41.85 ns -> 1.85.
set A_cols {
    v(q)   {0 1.8 10.5 1.8 12.5 0 40.5 0 41.5 1.8 70 1.8}
    v(qb1) {0 0 11.0 0 13.0 1.8 40.5 1.8 41.5 0 70 0}
    v(qb2) {0 0 11.0 0 14.0 1.8 40.5 1.8 42.0 0 70 0}
}
set A [pwl a.txt $A_cols]
# B: write-1 slower.  Write-0: all three at 11.1 ns -> 1.10.  Write-1: qb2
#    is in band at 41.4 ns, bounces to 0.36 V at 43 ns, re-enters at 43.5 ns
#    -> 3.50 (the last entry, not the first).
set B [pwl b.txt {
    v(q)   {0 1.8 10.2 1.8 11.2 0 40.5 0 41.5 1.8 70 1.8}
    v(qb1) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0 70 0}
    v(qb2) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0 42 0 43 0.36 44 0 70 0}
}]
# C: neither completes.  Write-0: q enters its band at 34.9 ns (edge + 24.9).
#    Write-1: qb2 sticks at 0.9 V.
set C [pwl c.txt {
    v(q)   {0 1.8 34.0 1.8 35.0 0 40.5 0 41.5 1.8 70 1.8}
    v(qb1) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0 70 0}
    v(qb2) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0.9 70 0.9}
}]
# D: write-1 completes at 41.4 ns, then q droops out of its band at 55 ns.
set D [pwl d.txt {
    v(q)   {0 1.8 10.2 1.8 11.2 0 40.5 0 41.5 1.8 55 1.8 56 1.0 70 1.0}
    v(qb1) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0 70 0}
    v(qb2) {0 0 10.2 0 11.2 1.8 40.5 1.8 41.5 0 70 0}
}]

# tests/cases/margin_vos_pos.kv: rbl1_ref 150 mV, ref_rbl0 120 mV, vos +20 mV
#   read-1 margin 150 - 20 = 130 mV (worse), read-0 120 + 20 = 140 mV
# tests/cases/margin_vos_neg.kv: same with vos -20 mV
#   read-1 170 mV, read-0 100 mV (worse)
# Both write at 10 ns (to 0) and 40 ns (to 1).  The write waves are built
# here from piecewise-linear formulas, VDDM 1.8 V: band edges 0.18 V, 1.62 V.
test margin-1 {positive offset: read-1 worse; write-0 slower} -body {
    run margin.tcl $POS $A 1.8
} -result [list 0 {read_margin_mv = 130.00
read1_margin_mv = 130.00
read0_margin_mv = 140.00
vos_mv = 20.00
t_write0_ns = 3.7000
t_write1_ns = 1.8500
write_slack_ns = 6.3000
} {}]

test margin-2 {negative offset: read-0 worse, offset kept signed} -body {
    lassign [run margin.tcl $NEG $A 1.8] code out
    list $code [lines $out {^(?:read|vos).*$}]
} -result {0 {{read_margin_mv = 100.00} {read1_margin_mv = 170.00} {read0_margin_mv = 100.00} {vos_mv = -20.00}}}

test margin-3 {write-1 slower; the last entry into the band counts} -body {
    lassign [run margin.tcl $POS $B 1.8] code out
    list $code [lines $out {^(?:t_write|write).*$}]
} -result {0 {{t_write0_ns = 1.1000} {t_write1_ns = 3.5000} {write_slack_ns = 6.5000}}}

test margin-4a {write edges 20 ns apart less femtoseconds of interpolation are accepted} -body {
    set k [put k20 "rbl1_ref 0.150\nref_rbl0 0.120\nvos 0.020\nw0_edge 25.17009956775281\nw1_edge 45.170099567411135\n"]
    lassign [run margin.tcl $k $A 1.8] code out err
    list $code [lines $out {^read_margin.*$}] $err
} -result {0 {{read_margin_mv = 130.00}} {}}

test margin-4b {write edges 1.2 ps short of 20 ns (a sign-off sample) are accepted} -body {
    set k [put k21 "rbl1_ref 0.150\nref_rbl0 0.120\nvos 0.020\nw0_edge 22.17392872503353\nw1_edge 42.17269509604256\n"]
    lassign [run margin.tcl $k $A 1.8] code out err
    list $code [lines $out {^read_margin.*$}] $err
} -result {0 {{read_margin_mv = 130.00}} {}}

test margin-4c {write edges 50 ps short of 20 ns are refused} -body {
    set k [put k22 "rbl1_ref 0.150\nref_rbl0 0.120\nvos 0.020\nw0_edge 22.0\nw1_edge 41.95\n"]
    lassign [run margin.tcl $k $A 1.8] code out err
    list $code [string match {*at least 20 ns after*} $err]
} -result {1 1}

test margin-4 {writes that never complete count as 20 ns: slack -10} -body {
    lassign [run margin.tcl $POS $C 1.8] code out err
    list $code $err [lines $out {^(?:note|t_write|write).*$}]
} -result {0 {} {{note: write-0 not complete by edge + 20 ns, counted as 20 ns} {note: write-1 not complete by edge + 20 ns, counted as 20 ns} {t_write0_ns = 20.0000} {t_write1_ns = 20.0000} {write_slack_ns = -10.0000}}}

test margin-5 {a node that leaves its band before edge + 20 ns: not complete} -body {
    lassign [run margin.tcl $POS $D 1.8] code out
    list $code [lines $out {^(?:t_write|write).*$}]
} -result {0 {{t_write0_ns = 1.1000} {t_write1_ns = 20.0000} {write_slack_ns = -10.0000}}}

test margin-6 {bands scale with VDDM: at 0.9 V write-0 ends when q reaches 0.09 V} -body {
    # q <= 0.09 V at 10.5 + 2*(1.71/1.8) = 12.4 ns; qb1 >= 0.81 V at 11.9, qb2 at 12.35
    lassign [run margin.tcl $POS $A 0.9] code out
    list $code [lines $out {^t_write0.*$}]
} -result {0 {{t_write0_ns = 2.4000}}}

set n 0
foreach {what kv wave vddm pattern} [list \
    "wave ends before edge + 20 ns" $POS [pwl short.txt {v(q) {0 0 55 0} v(qb1) {0 0 55 0} v(qb2) {0 0 55 0}}] 1.8 \
        {margin: write-1 at 40 ns: wave ends at 55 ns, before edge + 20 ns} \
    "missing name" [put k1 "rbl1_ref 0.1\nref_rbl0 0.1\nw0_edge 10\nw1_edge 40\n"] $A 1.8 {*missing 'vos'} \
    "name twice" [put k2 "rbl1_ref 0.1\nref_rbl0 0.1\nvos 0\nvos 0.01\nw0_edge 10\nw1_edge 40\n"] $A 1.8 {*k2:4: 'vos' given twice} \
    "unit on a value" [put k3 "rbl1_ref 0.1\nref_rbl0 0.1\nvos 20mV\nw0_edge 10\nw1_edge 40\n"] $A 1.8 {*k3:3: vos: not a number: '20mV'} \
    "unknown name" [put k4 "rbl1_ref 0.1\nref_rbl0 0.1\nvos 0\nvos_abs 0\nw0_edge 10\nw1_edge 40\n"] $A 1.8 {*k4:4: unknown name 'vos_abs'*} \
    "three fields" [put k5 "rbl1_ref 0.1 V\n"] $A 1.8 {*k5:1: want `name value`} \
    "writes too close" [put k6 "rbl1_ref 0.1\nref_rbl0 0.1\nvos 0\nw0_edge 10\nw1_edge 25\n"] $A 1.8 {*at least 20 ns after*} \
    "edge before the wave" [put k7 "rbl1_ref 0.1\nref_rbl0 0.1\nvos 0\nw0_edge -5\nw1_edge 40\n"] $A 1.8 {*write-0 at -5 ns: edge is before the wave starts} \
    "missing figures file" [file join $tmp none.kv] $A 1.8 {margin: cannot open figures file*} \
    "missing wave" $POS [file join $tmp none.txt] 1.8 {margin: cannot open wave*} \
    "garbled wave" $POS [file join $cases bad_nottime.txt] 1.8 {*does not start with `time`*} \
    "missing column" $POS [file join $cases wave_basic.txt] 1.8 {*no column 'v(q)'} \
    "bad VDDM" $POS $A -1.8 {*VDDM must be positive*} \
] {
    test margin-bad-[incr n] "$what fails" -body {
        fails [run margin.tcl $kv $wave $vddm] $pattern
    } -result ok
}

test margin-bad-args {wrong argument count fails} -body {
    fails [run margin.tcl $POS $A] {usage:*}
} -result ok

file delete -force $tmp
cleanupTests
