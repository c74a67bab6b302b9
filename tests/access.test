# Tests of benches/access.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_access]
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

# Value of a piecewise-linear {t v t v ...} at t, flat outside.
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

# pwl name {column {t_ns v ...} ...} -> wrdata-style table at every breakpoint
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

# The waves are built here from piecewise-linear formulas (1.8 V logic):
#   v(clk)  rises 10.0 -> 10.1 ns and 20.0 -> 20.1 ns (50% at 10.05, 20.05),
#           falls 15.0 -> 15.1 ns and 25.0 -> 25.1 ns
#   v(q0)   rises after the first clock edge, 50% at 10.05 + d0 through a
#           slow 2.5 ns ramp (a wrong threshold moves the crossing)
#   v(q1)   falls after the first clock edge, 50% at 10.05 + d1
#   v(q2)   high, falls at 19.05 ns (before the second clock edge), rises
#           again with 50% at 20.05 + d2
#   v(q3)   falls after the second clock edge, 50% at 20.05 + d3
#   v(q4..q7) low
proc accwave {name d0 d1 d2 d3} {
    set H 1.8
    set c0 [expr {10.05 + $d0}]
    set c1 [expr {10.05 + $d1}]
    set c2 [expr {20.05 + $d2}]
    set c3 [expr {20.05 + $d3}]
    set cols [list \
        v(clk) [list 0 0 10.0 0 10.1 $H 15.0 $H 15.1 0 20.0 0 20.1 $H 25.0 $H 25.1 0 40 0] \
        v(q0)  [list 0 0 [expr {$c0 - 1.25}] 0 [expr {$c0 + 1.25}] $H 40 $H] \
        v(q1)  [list 0 $H [expr {$c1 - 0.1}] $H [expr {$c1 + 0.1}] 0 40 0] \
        v(q2)  [list 0 $H 19.0 $H 19.1 0 [expr {$c2 - 0.1}] 0 [expr {$c2 + 0.1}] $H 40 $H] \
        v(q3)  [list 0 $H [expr {$c3 - 0.1}] $H [expr {$c3 + 0.1}] 0 40 0]]
    foreach b {4 5 6 7} { lappend cols v(q$b) {0 0 40 0} }
    return [pwl $name $cols]
}

set RW [accwave rise_worst.txt 3.20 2.10 1.50 2.90]
set FW [accwave fall_worst.txt 1.20 2.10 1.50 4.10]
set S  [put four.sched "# one read of each kind per cycle\naccess 5 18 0 rise\naccess 5 18 1 fall\n\naccess 18 28 2 rise\naccess 18 28 3 fall\n"]
set SR [put four_rev.sched "access 18 28 3 fall\naccess 18 28 2 rise\naccess 5 18 1 fall\naccess 5 18 0 rise\n"]

set rise_answer {t_access_ns = 3.2000
access_events = 4
worst_bit = 0
worst_edge = rise
t_access_rise_ns = 3.2000
t_access_fall_ns = 2.9000
}
set fall_answer {t_access_ns = 4.1000
access_events = 4
worst_bit = 3
worst_edge = fall
t_access_rise_ns = 1.5000
t_access_fall_ns = 4.1000
}

test access-1 {rise worst, listed first} -body {
    run access.tcl $RW $S 1.8
} -result [list 0 $rise_answer {}]

test access-2 {rise worst, listed last} -body {
    run access.tcl $RW $SR 1.8
} -result [list 0 $rise_answer {}]

test access-3 {fall worst, listed last; rise worst from the second cycle} -body {
    run access.tcl $FW $S 1.8
} -result [list 0 $fall_answer {}]

test access-4 {fall worst, listed first} -body {
    run access.tcl $FW $SR 1.8
} -result [list 0 $fall_answer {}]

test access-5 {single falling read measured from the rising clock edge} -body {
    lassign [run access.tcl $RW [put one.sched "access 5 18 1 fall\naccess 5 18 0 rise\n"] 1.8] code out
    list $code [regexp -line -inline {^t_access_fall_ns = .*$} $out]
} -result {0 {{t_access_fall_ns = 2.1000}}}

test access-6 {threshold is 50% of VDDL: at 2.4 V the slow q0 ramp crosses 1.2 V later} -body {
    # clk crosses 1.2 V at 10.0667 ns; q0 at 12 + 2.5*(1.2/1.8) = 13.6667 ns;
    # q1 at 12.05 + 0.2*(0.6/1.8) = 12.1167 ns
    lassign [run access.tcl $RW [put two.sched "access 5 18 0 rise\naccess 5 18 1 fall\n"] 2.4] code out
    list $code [regexp -all -line -inline {^t_access_(?:rise|fall)_ns = .*$} $out]
} -result {0 {{t_access_rise_ns = 3.6000} {t_access_fall_ns = 2.0500}}}

set n 0
foreach {what wave sched pattern} [list \
    "wrong direction" $RW [put b1 "access 5 18 0 fall\naccess 5 18 0 rise\n"] \
        {access: *b1:1: bit 0 never fell after the clock at 10.0500 ns} \
    "edge only before the clock" $RW [put b2 "access 18 28 2 fall\naccess 18 28 2 rise\n"] \
        {*b2:1: bit 2 never fell after the clock at 20.0500 ns} \
    "edge after the window" $RW [put b3 "access 5 13 0 rise\naccess 5 18 1 fall\n"] \
        {*b3:1: bit 0 never rose after the clock at 10.0500 ns} \
    "no clock edge in the window" $RW [put b4 "access 15.5 19.9 0 rise\n"] \
        {*b4:1: no rising clock edge in 15.5 .. 19.9 ns} \
    "no falling event" $RW [put b5 "access 5 18 0 rise\n"] {*no fall access event*} \
    "empty schedule" $RW [put b6 "# nothing\n\n"] {*no access lines} \
    "unknown keyword" $RW [put b7 "read 5 18 0 rise\n"] {*b7:1: unknown keyword 'read'*} \
    "too few fields" $RW [put b8 "access 5 18 0\n"] {*b8:1: want*} \
    "bit 8" $RW [put b9 "access 5 18 8 rise\n"] {*BIT must be 0..7*} \
    "bad direction" $RW [put b10 "access 5 18 0 up\n"] {*DIR must be rise or fall*} \
    "window reversed" $RW [put b11 "access 18 5 0 rise\n"] {*window ends before it starts} \
    "window beyond the wave" $RW [put b12 "access 30 45 0 rise\n"] {*b12:1: window 30.0 .. 45.0 ns:*outside the wave*} \
    "bad time" $RW [put b13 "access 5 x 0 rise\n"] {*T1_NS: not a number: 'x'} \
    "missing schedule" $RW [file join $tmp none.sched] {access: cannot open schedule*} \
    "missing wave" [file join $tmp none.txt] $S {access: cannot open wave*} \
    "garbled wave" [file join $cases bad_decreasing.txt] $S {*time decreases*} \
    "no clock column" [file join $cases wave_basic.txt] $S {*no column 'v(clk)'} \
] {
    test access-bad-[incr n] "$what fails" -body {
        fails [run access.tcl $wave $sched 1.8] $pattern
    } -result ok
}

test access-bad-vddl {garbled VDDL fails} -body {
    fails [run access.tcl $RW $S high] {*VDDL: not a number*}
} -result ok

file delete -force $tmp
cleanupTests
