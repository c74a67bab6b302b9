# bisect.test -- benches/bisect.tcl: offset search and sense decision

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches wave.tcl]
source [file join $root benches bisect.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_bisect]
file delete -force $tmp
file mkdir $tmp

# An amplifier with offset vos behind a read-1 gap g0: raising VREF by voff leaves a gap of
# g0 - voff, and the amplifier reads 1 while the gap is above vos.
proc amp {g0 vos voff} {
    set gap [expr {$g0 - $voff}]
    return [dict create read1 [expr {$gap > $vos}] gap $gap settled 1]
}

# the search as the margin bench runs it: 100 mV either side of the read-1 gap, 8 steps
proc search {g0 vos} {
    bisect::offset [list amp $g0 $vos] [expr {$g0 - 0.1}] [expr {$g0 + 0.1}] 8
}

proc near {x want tol} { expr {abs($x - $want) <= $tol ? "ok" : "got $x, want $want +- $tol"} }

# The last bracket is 200/256 = 0.78 mV wide and holds the true offset, so its mean is
# within 0.4 mV of it.
test bisect-1 {positive offset found within half a step} -body {
    set r [search 0.170 0.020]
    list [near [dict get $r vos] 0.020 0.0004] [near [dict get $r step] [expr {0.2 / 256}] 1e-12] \
        [dict get $r probes] [dict get $r undecided]
} -result {ok ok 8 0}

test bisect-2 {negative offset found within half a step, sign kept} -body {
    set r [search 0.170 -0.031]
    list [near [dict get $r vos] -0.031 0.0004] [dict get $r probes]
} -result {ok 8}

test bisect-3 {the gap at the decision, not VREF, gives the offset} -body {
    # same amplifier behind a read-1 gap of 120 mV instead of 170 mV
    set r [search 0.120 0.020]
    near [dict get $r vos] 0.020 0.0004
} -result ok

test bisect-4 {an offset just inside the high end: the end is probed and reads 0} -body {
    set r [search 0.170 -0.0995]
    list [near [dict get $r vos] -0.0995 0.0004] [dict get $r probes]
} -result {ok 9}

test bisect-5 {an offset just inside the low end: the end is probed and reads 1} -body {
    set r [search 0.170 0.0995]
    list [near [dict get $r vos] 0.0995 0.0004] [dict get $r probes]
} -result {ok 9}

test bisect-6 {undecided probes are counted} -body {
    proc slow {voff} { set r [amp 0.17 0.0 $voff]; dict set r settled 0; return $r }
    dict get [bisect::offset slow 0.07 0.27 8] undecided
} -result 8

test bisect-bad-1 {no bracket: reads 1 at the high end} -body {
    search 0.170 -0.15
} -returnCodes error -match glob -result {offset search: no bracket, reads 1 at the high end*}

test bisect-bad-2 {no bracket: reads 0 at the low end} -body {
    search 0.170 0.15
} -returnCodes error -match glob -result {offset search: no bracket, reads 0 at the low end*}

test bisect-bad-3 {a gap that jumps up at one step is non-monotonic} -body {
    proc jump {voff} {
        set r [amp 0.17 0.02 $voff]
        if {$voff > 0.14 && $voff < 0.16} { dict set r gap 0.3 }
        return $r
    }
    bisect::offset jump 0.07 0.27 8
} -returnCodes error -match glob -result {offset search: non-monotonic step at VREF +1*}

test bisect-bad-4 {a gap that rises with VREF (sign swapped) is non-monotonic} -body {
    proc swapped {voff} {
        set r [amp 0.17 0.02 $voff]
        dict set r gap [expr {-[dict get $r gap]}]
        return $r
    }
    bisect::offset swapped 0.07 0.27 8
} -returnCodes error -match glob -result {offset search: non-monotonic step*}

test bisect-bad-5 {the end probe must lie beyond every gap seen} -body {
    proc lowend {voff} {
        set r [amp 0.17 0.0995 $voff]
        if {$voff < 0.0701} { dict set r gap 0.05 }
        return $r
    }
    bisect::offset lowend 0.07 0.27 8
} -returnCodes error -match glob -result {offset search: non-monotonic step at VREF +70.000 mV*}

test bisect-bad-6 {a probe without a gap fails} -body {
    proc nogap {voff} { dict create read1 1 settled 1 }
    bisect::offset nogap 0.07 0.27 8
} -returnCodes error -match glob -result {*gave no 'gap'}

test bisect-bad-7 {a probe with a garbled gap fails} -body {
    proc badgap {voff} { dict create read1 1 gap 12mV settled 1 }
    bisect::offset badgap 0.07 0.27 8
} -returnCodes error -match glob -result {*gave gap '12mV', not a number}

test bisect-bad-8 {lo above hi fails} -body {
    bisect::offset {amp 0.17 0.02} 0.27 0.07 8
} -returnCodes error -match glob -result {offset search: want lo < hi*}

test bisect-bad-9 {no steps fails} -body {
    bisect::offset {amp 0.17 0.02} 0.07 0.27 0
} -returnCodes error -match glob -result {*step count of at least 1*}

# A read: SAE 0 -> 1.2 V from 6 to 7 ns (VDDM/2 at 6.5 ns), RBL 1.2 V falling 0.1 V/ns from
# 5 ns, REF 1.0 V: the gap at SAE is 1.2 - 0.15 - 1.0 = +50 mV. A crossing at a quarter of
# VDDM (6.25 ns) would give +75 mV, a falling edge none.
proc table {name so sob} {
    set text " time v(sae) v(rbl) v(xsa.ref) v(so) v(sob)\n"
    foreach t {0 5 6 7 8 10 14.5 15} {
        set sae [expr {$t <= 6 ? 0.0 : ($t >= 7 ? 1.2 : 1.2 * ($t - 6))}]
        set rbl [expr {$t <= 5 ? 1.2 : 1.2 - 0.1 * ($t - 5)}]
        set o [expr {$t < 7 ? 0.0 : $so}]
        set ob [expr {$t < 7 ? 0.0 : $sob}]
        append text [format " %.6e %.6e %.6e %.6e %.6e %.6e\n" [expr {$t * 1e-9}] $sae $rbl 1.0 $o $ob]
    }
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test bisect-sense-1 {read 1: gap at SAE half way up, decision by SO above SOB} -body {
    set r [bisect::sense [wave::read [table s1.txt 1.2 0.0]] 1.2 5e-9 14.5e-9]
    list [near [dict get $r gap] 0.05 1e-9] [near [dict get $r t_sae] 6.5e-9 1e-15] \
        [dict get $r read1] [dict get $r settled]
} -result {ok ok 1 1}

test bisect-sense-2 {read 0: SOB above SO} -body {
    set r [bisect::sense [wave::read [table s2.txt 0.0 1.2]] 1.2 5e-9 14.5e-9]
    list [dict get $r read1] [dict get $r settled]
} -result {0 1}

test bisect-sense-3 {neither output past VDDM/2: unsettled} -body {
    set r [bisect::sense [wave::read [table s3.txt 0.5 0.4]] 1.2 5e-9 14.5e-9]
    list [dict get $r read1] [dict get $r settled]
} -result {1 0}

test bisect-sense-bad-1 {SAE that never rises after t0 fails} -body {
    bisect::sense [wave::read [table s4.txt 1.2 0.0]] 1.2 8e-9 14.5e-9
} -returnCodes error -match glob -result {*SAE does not rise through 0.600 V*}

test bisect-sense-bad-2 {a missing column fails} -body {
    set path [file join $tmp s5.txt]
    set fh [open $path w]
    puts $fh " time v(sae) v(rbl) v(so) v(sob)\n 0 0 1.2 0 0\n 1e-8 1.2 1.2 1.2 0"
    close $fh
    bisect::sense [wave::read $path] 1.2 0 1e-8
} -returnCodes error -match glob -result {*no column 'v(xsa.ref)'}

# ---- widening search, as the margin bench runs it: 50 mV either side of the read-1 gap in
# ---- 6 steps, then 150 mV in 8. The narrow bracket is 100/64 = 1.56 mV wide.
proc wsearch {g0 vos} {
    bisect::widening [list amp $g0 $vos] $g0 {{0.05 6} {0.15 8}}
}

test widening-1 {an offset inside the narrow span takes its six probes} -body {
    set r [wsearch 0.160 0.021]
    list [near [dict get $r vos] 0.021 0.0008] [near [dict get $r step] [expr {0.1 / 64}] 1e-12] \
        [dict get $r probes] [dict get $r undecided]
} -result {ok ok 6 0}

test widening-2 {a positive offset past the narrow span: six probes, its end, then eight} -body {
    set r [wsearch 0.160 0.083]
    list [near [dict get $r vos] 0.083 0.0006] [near [dict get $r step] [expr {0.3 / 256}] 1e-12] \
        [dict get $r probes]
} -result {ok ok 15}

test widening-3 {a negative offset past the narrow span, sign kept} -body {
    set r [wsearch 0.160 -0.072]
    list [near [dict get $r vos] -0.072 0.0006] [dict get $r probes]
} -result {ok 15}

test widening-4 {undecided probes of both spans are counted} -body {
    set r [bisect::widening [list flaky 0.160 0.083] 0.160 {{0.05 6} {0.15 8}}]
    list [dict get $r probes] [dict get $r undecided]
} -setup {
    proc flaky {g0 vos voff} { set r [amp $g0 $vos $voff]; dict set r settled 0; return $r }
} -result {15 15}

test widening-bad-1 {an offset past the widest span fails} -body {
    wsearch 0.160 0.200
} -returnCodes error -match glob -result {offset search: no bracket, reads 0 at the low end*}

test widening-bad-1b {a negative offset past the widest span fails} -body {
    wsearch 0.160 -0.200
} -returnCodes error -match glob -result {offset search: no bracket, reads 1 at the high end*}

test widening-bad-2 {a non-monotonic step in the narrow span fails at once} -body {
    bisect::widening [list amp_up 0.160 0.020] 0.160 {{0.05 6} {0.15 8}}
} -setup {
    proc amp_up {g0 vos voff} {
        set gap [expr {$g0 + $voff}]
        return [dict create read1 [expr {$g0 - $voff > $vos}] gap $gap settled 1]
    }
} -returnCodes error -match glob -result {offset search: non-monotonic step*}

test widening-bad-3 {no span fails} -body {
    wsearch0
} -setup {
    proc wsearch0 {} { bisect::widening [list amp 0.16 0.0] 0.16 {} }
} -returnCodes error -result {offset search: no span given}

test widening-bad-4 {a garbled probe result fails with the probe's own message} -body {
    bisect::widening [list amp_bad 0.160 0.020] 0.160 {{0.05 6} {0.15 8}}
} -setup {
    proc amp_bad {g0 vos voff} {
        return [dict create read1 1 gap [expr {$g0 - $voff}] settled maybe]
    }
} -returnCodes error -match glob -result {offset search: probe at VREF +160.000 mV gave settled 'maybe', not a number}

file delete -force $tmp
cleanupTests
