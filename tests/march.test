# march.test -- benches/march.tcl: outcome of the self-test

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_march]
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

set PASS [file join $cases march_pass.txt]
set FAIL [file join $cases march_fail.txt]

# DONE 1.8 V and FAIL 0 V at the last point, VDDL 1.8 V
test march-1 {pass: DONE high, FAIL low} -body {
    run march.tcl $PASS 1.8
} -result [list 0 {march_pass = 1
done_v = 1.8000
fail_v = 0.0000
first_fail_address = 0
} {}]

# Columns in another order than in the pass case; FA2 1.79 V, FA1 1.75 V, FA0 0.02 V is
# address 6 (3 with the bits reversed)
test march-2 {fail: FAIL high, first failing address from the named columns} -body {
    run march.tcl $FAIL 1.8
} -result [list 0 {march_pass = 0
done_v = 1.8000
fail_v = 1.8000
first_fail_address = 6
} {}]

test march-3 {DONE at half of VDDL is undecided, not a pass} -body {
    run march.tcl [file join $cases march_undecided.txt] 1.8
} -result [list 0 {note: DONE or FAIL undecided at the end
march_pass = 0
done_v = 0.9000
fail_v = 0.0000
first_fail_address = 0
} {}]

test march-4 {levels scale with VDDL: DONE at 1.8 V of 3.6 V is undecided} -body {
    lassign [run march.tcl $PASS 3.6] code out
    list $code [lindex [split $out \n] 1]
} -result {0 {march_pass = 0}}

test march-5 {only the last point counts: FAIL that rose and fell is a pass} -body {
    set w [put late.txt " time v(done) v(fail) v(fa2) v(fa1) v(fa0)
 0 0 0 0 0 0
 1e-6 0 1.8 0 0 0
 1.68e-6 1.8 0.05 0 0 0
"]
    lassign [run march.tcl $w 1.8] code out
    list $code [lindex [split $out \n] 0]
} -result {0 {march_pass = 1}}

set n 0
foreach {what wave vddl pattern} [list \
    "missing wave" [file join $tmp none.txt] 1.8 {march: cannot open wave*} \
    "garbled VDDL" $PASS 1.8V {march: VDDL: not a number: '1.8V'} \
    "zero VDDL" $PASS 0 {march: VDDL must be positive*} \
    "missing column" [put nofa1.txt " time v(done) v(fail) v(fa2) v(fa0)\n 0 0 0 0 0\n 1e-6 1.8 0 0 0\n"] 1.8 {*no column 'v(fa1)'} \
    "garbled row" [put garbled.txt " time v(done) v(fail) v(fa2) v(fa1) v(fa0)\n 0 0 0 0 0 0\n 1e-6 1.8 nan 0 0 0\n"] 1.8 {*not a number: 'nan'} \
    "empty wave" [file join $cases bad_empty.txt] 1.8 {*empty file*} \
] {
    test march-bad-[incr n] "$what fails" -body {
        fails [run march.tcl $wave $vddl] $pattern
    } -result ok
}

test march-bad-args {wrong argument count fails} -body {
    fails [run march.tcl $PASS] {usage:*}
} -result ok

file delete -force $tmp
cleanupTests
