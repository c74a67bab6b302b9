# Tests of benches/reads.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_reads]
file delete -force $tmp
file mkdir $tmp

# run script args -> {exit-code stdout stderr}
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

# put name text -> path of a scratch input file holding text
proc put {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]
    puts -nonewline $fh $text
    close $fh
    return $p
}

# fails with a message: exit 1, nothing on stdout, message on stderr
proc fails {r pattern} {
    lassign $r code out err
    if {$code != 1} { return "exit code $code, want 1 (stdout: $out)" }
    if {$out ne ""} { return "stdout not empty: $out" }
    if {![string match $pattern [string trim $err]]} { return "stderr '$err' does not match '$pattern'" }
    return ok
}

set Q [file join $cases reads_q.txt]
set S [file join $cases reads_ok.sched]


# reads_q.txt, Q[7:0] at 1.8 V in four flat segments:
#   0 .. 10 ns     0x55
#   10.1 .. 20 ns  0xaa with q7 at 0.9 V (undecided)
#   20.1 .. 30 ns  0x0f
#   30.1 .. 40 ns  q0 1.27 V, q1 0.53 V, q2 1.25 V, q3 0.55 V, rest 0
# reads_ok.sched gives each count
test reads-1 {known counts, figures in declared order, undecided bits noted} -body {
    run reads.tcl $Q $S 1.8
} -result [list 0 {note: undecided bit 7 at 15 ns (0.900 volts)
note: undecided bit 7 at 15 ns (0.900 volts)
note: undecided bit 2 at 35 ns (1.250 volts)
note: undecided bit 3 at 35 ns (0.550 volts)
read_errors = 12
wrong_bits_a = 1
wrong_bits_b = 2
wrong_bits_c = 9
wrong_bits_d = 2
reads_checked = 8
} {}]

test reads-2 {thresholds scale with VDDL: at 3.6 V every 1.8 V bit is undecided} -body {
    lassign [run reads.tcl $Q $S 3.6] code out
    list $code [regexp -line -inline {^wrong_bits_a = .*$} $out]
} -result {0 {{wrong_bits_a = 8}}}

test reads-3 {at 0.9 V the 0.9 V bit is a decided 1} -body {
    lassign [run reads.tcl $Q $S 0.9] code out
    list $code [regexp -line -inline {^wrong_bits_b = .*$} $out]
} -result {0 {{wrong_bits_b = 1}}}

test reads-4 {a tag declared after the figure, several figures, upper-case hex} -body {
    set s [put s4 "read 15 AA x\nread 5 55 y\nfigure fy y\nfigure fx x\n"]
    run reads.tcl $Q $s 1.8
} -result [list 0 "note: undecided bit 7 at 15 ns (0.900 volts)\nfy = 0\nfx = 1\nreads_checked = 2\n" {}]

set n 0
foreach {what wave sched vddl pattern} [list \
    "missing wave"          [file join $tmp none.txt] $S 1.8 {reads: cannot open wave*} \
    "garbled wave"          [file join $cases bad_fields.txt] $S 1.8 {*row has 2 fields*} \
    "missing column"        [file join $cases wave_basic.txt] $S 1.8 {*no column 'v(q0)'*} \
    "missing schedule"      $Q [file join $tmp none.sched] 1.8 {reads: cannot open schedule*} \
    "unknown keyword"       $Q [put k1 "figure f a\nread 5 55 a\nwrite 6 55 a\n"] 1.8 {*k1:3: unknown keyword 'write'*} \
    "read with no tag"      $Q [put k2 "figure f a\nread 5 55\n"] 1.8 {*k2:2: read needs*} \
    "figure with no tag"    $Q [put k3 "figure f\nread 5 55 a\n"] 1.8 {*k3:1: figure needs*} \
    "bad hex digit"         $Q [put k4 "figure f a\nread 5 5g a\n"] 1.8 {*bad hex byte '5g'*} \
    "hex of three digits"   $Q [put k5 "figure f a\nread 5 555 a\n"] 1.8 {*bad hex byte '555'*} \
    "bad read time"         $Q [put k6 "figure f a\nread 5ns 55 a\n"] 1.8 {*not a number: '5ns'*} \
    "read after the wave"   $Q [put k7 "figure f a\nread 41 55 a\n"] 1.8 {*k7:2: read at 41 ns is outside the wave*} \
    "no figure lines"       $Q [put k8 "# reads only\nread 5 55 a\n"] 1.8 {*no figure lines*} \
    "figure matches nothing" $Q [put k9 "figure f a\nfigure g zz\nread 5 55 a\n"] 1.8 {*figure 'g' (zz) matches no read*} \
    "figure declared twice" $Q [put k10 "figure f a\nfigure f a\nread 5 55 a\n"] 1.8 {*declared twice*} \
    "bad VDDL"              $Q $S 1.8V {*VDDL: not a number*} \
    "VDDL zero"             $Q $S 0 {*VDDL must be positive*} \
] {
    test reads-bad-[incr n] "$what fails" -body {
        fails [run reads.tcl $wave $sched $vddl] $pattern
    } -result ok
}

test reads-bad-args {wrong argument count fails} -body {
    fails [run reads.tcl $Q $S] {usage:*}
} -result ok

file delete -force $tmp
cleanupTests
