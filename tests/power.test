# power.test -- benches/power.tcl and the power bench's stimulus

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_power]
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

# i(vvddm): -1 mA in the first cycle (0 to 20 ns), -10 uA in the second, -15 uA in the third
set IV [file join $cases power_ivddm.txt]

test power-1 {average after the first cycle, delivered current positive} -body {
    run power.tcl $IV 20 60
} -result [list 0 "ivddm_avg_ua = 12.5000\n" {}]

test power-2 {the window bounds the average} -body {
    run power.tcl $IV 40 60
} -result [list 0 "ivddm_avg_ua = 15.0000\n" {}]

test power-3 {a window from t = 0 takes the first cycle in} -body {
    run power.tcl $IV 0 60
} -result [list 0 "ivddm_avg_ua = 341.6667\n" {}]

set n 0
foreach {what wave from to pattern} [list \
    "window that ends before it starts" $IV 60 20 {power: the window must end after it starts*} \
    "window past the wave" $IV 20 80 {*is not inside the wave*} \
    "garbled window" $IV 20ns 60 {power: FROM_NS: not a number: '20ns'} \
    "missing wave" [file join $tmp none.txt] 20 60 {power: cannot open wave*} \
    "missing column" [file join $cases wave_basic.txt] 20 60 {*no column 'i(vvddm)'} \
    "garbled wave" [file join $cases bad_nan.txt] 20 60 {*not a number*} \
] {
    test power-bad-[incr n] "$what fails" -body {
        fails [run power.tcl $wave $from $to] $pattern
    } -result ok
}

test power-bad-args {wrong argument count fails} -body {
    fails [run power.tcl $IV 20] {usage:*}
} -result ok

# The generated stimulus: every word starts at 0x55 and is written 0xaa, the window starts
# after the first cycle and holds as many reads as writes.
exec [info nameofexecutable] [file join $root benches stim.tcl] [file join $tmp stim]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

test power-stim-1 {window from the end of cycle 0 over four read and write pairs} -body {
    string trim [slurp [file join $tmp stim power.window]]
} -result {20.000 180.000}

test power-stim-2 {every read returns the flipped word} -body {
    regexp -all -inline -line {^read .*$} [slurp [file join $tmp stim power.sched]]
} -result {{read 49.500 aa rd} {read 89.500 aa rd} {read 129.500 aa rd} {read 169.500 aa rd}}

test power-stim-3 {hold state 0x55 in every word, on the extracted cell nodes} -body {
    set ics [regexp -all -inline -line {^\.ic .*$} [slurp [file join $tmp stim power.spice]]]
    set ones 0
    foreach line $ics {
        if {[regexp {v\(xdut\.xcol(\d)\.xb(\d)_q\)=\{vdd\}} $line -> j i]} {
            if {!((0x55 >> $j) & 1)} { return "bit $j of word $i set" }
            incr ones
        }
    }
    list [llength $ics] $ones
} -result {64 32}

file delete -force $tmp
cleanupTests
