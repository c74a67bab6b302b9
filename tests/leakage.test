# leakage.test -- benches/leakage.tcl: array leakage per bit

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_leakage]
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

# Both waves draw 1 uA on each source in the first half, which the average leaves out.
# leak_a: cells 64 nA, revlo_prewd 6.4 nA over the second half: (64 + 6.4) / 64 = 1.1 nA a bit.
# leak_b: cells 128 nA over the third quarter, then a ramp to 130.56 nA (129.28 nA on average),
#   revlo_prewd 6.4 nA: (128.64 + 6.4) / 64 = 2.11 nA a bit; the total grows by 1.28 / 134.4,
#   0.9524 %, from the third quarter to the fourth.
set A [file join $cases leak_a.txt]
set B [file join $cases leak_b.txt]

test leakage-1 {per-bit figures of one pattern} -body {
    run leakage.tcl 64 $A $A
} -result [list 0 {leak_a_na_per_bit = 1.1
leak_a_cell_na_per_bit = 1
leak_a_prewd_na = 6.4
leak_a_settle_pct = 0.0000
leak_a_na_per_bit = 1.1
leak_a_cell_na_per_bit = 1
leak_a_prewd_na = 6.4
leak_a_settle_pct = 0.0000
array_na_per_bit = 1.1
note: worst pattern leak_a
} {}]

test leakage-2 {worst pattern, given last} -body {
    lassign [run leakage.tcl 64 $A $B] code out
    list $code [regexp -all -inline -line {^(?:leak_b|array|note).*$} $out]
} -result {0 {{leak_b_na_per_bit = 2.11} {leak_b_cell_na_per_bit = 2.01} {leak_b_prewd_na = 6.4} {leak_b_settle_pct = 0.9524} {array_na_per_bit = 2.11} {note: worst pattern leak_b}}}

test leakage-3 {worst pattern, given first} -body {
    lassign [run leakage.tcl 64 $B $A] code out
    list $code [regexp -all -inline -line {^(?:array|note).*$} $out]
} -result {0 {{array_na_per_bit = 2.11} {note: worst pattern leak_b}}}

test leakage-4 {the count of bits divides} -body {
    lassign [run leakage.tcl 32 $B $A] code out
    list $code [regexp -all -inline -line {^array.*$} $out]
} -result {0 {{array_na_per_bit = 4.22}}}

set n 0
foreach {what bits waves pattern} [list \
    "zero bits" 0 [list $A $B] {leakage: BITS must be a positive count, got '0'} \
    "garbled bits" 64b [list $A $B] {leakage: BITS must be a positive count, got '64b'} \
    "missing wave" 64 [list $A [file join $tmp none.txt]] {leakage: cannot open wave*} \
    "missing column" 64 [list $A [file join $cases power_ivddm.txt]] {*no column 'i(vvddp)'} \
    "garbled wave" 64 [list $A [file join $cases bad_fields.txt]] {leakage: *} \
    "no current in the third quarter" 64 [list [put zero.txt " time i(vvddm) i(vvddp)\n 0 0 0\n 2e-6 0 0\n"]] {*no current in the third quarter} \
] {
    test leakage-bad-[incr n] "$what fails" -body {
        fails [run leakage.tcl $bits {*}$waves] $pattern
    } -result ok
}

test leakage-bad-args {no wave fails} -body {
    fails [run leakage.tcl 64] {usage:*}
} -result ok

file delete -force $tmp
cleanupTests
