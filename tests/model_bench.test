# Tests of benches/model.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root benches model.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_model]
file delete -force $tmp
file mkdir $tmp

# a wave table from piecewise-linear columns, times in ns
proc pwl {name cols} {
    set ts {}
    foreach {c pts} $cols { foreach {t v} $pts { lappend ts $t } }
    set text [format " %-15s" time]
    foreach {c pts} $cols { append text [format " %-15s" $c] }
    append text \n
    foreach t [lsort -real -unique $ts] {
        append text [format " %.8e" [expr {$t * 1e-9}]]
        foreach {c pts} $cols { append text [format "  %.8e" [At $pts $t]] }
        append text \n
    }
    set p [file join $::tmp $name]
    set fh [open $p w]
    puts -nonewline $fh $text
    close $fh
    return [wave::read $p]
}

proc At {pts t} {
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$t <= $tb} {
            if {$tb == $ta} { return $vb }
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $pts end]
}

proc ns {d} {
    set out {}
    dict for {k v} $d { lappend out $k [format %.3f [expr {$k eq "gap" ? $v * 1e3 : $v * 1e9}]] }
    return $out
}

# port loads
set NET [file join $cases column_caps.spice]
test loads-sum {every capacitor on a port counts, whatever its other net and suffix} -body {
    set l [model::port_loads $NET revlo_column {wwl0 rwl0 clk wr sae}]
    set out {}
    dict for {p c} $l { lappend out $p [format %.3f [expr {$c * 1e15}]] }
    set out
} -result {wwl0 3.000 rwl0 1.250 clk 5.000 wr 4.000 sae 4.000}

test loads-other-subckt {capacitors of another subcircuit are left out} -body {
    format %.3f [expr {[dict get [model::port_loads $NET revlo_column {wwl0}] wwl0] * 1e15}]
} -result 3.000

test loads-no-port {a port with no capacitor fails} -body {
    model::port_loads $NET revlo_column {wwl0 sob}
} -returnCodes error -result "$NET: no capacitor on port sob of revlo_column"

test loads-no-subckt {a missing subcircuit fails} -body {
    model::port_loads $NET revlo_col {wwl0}
} -returnCodes error -result "$NET: no subcircuit revlo_col"

test loads-garbled {a garbled value fails} -body {
    set p [file join $tmp garbled.spice]
    set fh [open $p w]
    puts $fh ".subckt revlo_column WWL0\nCw0 WWL0 VSS 2.5x\n.ends"
    close $fh
    model::port_loads $p revlo_column {wwl0}
} -returnCodes error -match glob -result "*garbled.spice:2: not a capacitance: '2.5x'"

test loads-missing {a missing netlist fails} -body {
    model::port_loads [file join $tmp none.spice] revlo_column {wwl0}
} -returnCodes error -match glob -result "cannot open netlist*"

# block reads: VDDL 1.8 V (half 0.9), VDDM 1.2 V (half 0.6)
# CLK 10.0, RWL 10.5, SAE 11.5, SO 12.0, Q 12.5 ns
set READ1 {
    v(clk)          {0 0 9.9 0 10.1 1.8 30 1.8}
    v(rwl0)         {0 0 10.4 0 10.6 1.8 30 1.8}
    v(sae)          {0 0 11.4 0 11.6 1.2 30 1.2}
    v(xcol.rbl)     {0 1.2 30 1.2}
    v(xcol.xsa_ref) {0 1.05 30 1.05}
    v(so)           {0 0 11.9 0 12.1 1.2 30 1.2}
    v(sob)          {0 0 30 0}
    v(dout)         {0 0 12.4 0 12.6 1.8 30 1.8}
}
test block-read1 {a read of 1: each term from its own edges} -body {
    ns [model::block_read [pwl r1.txt $READ1] 1.2 1.8 0 30e-9 1]
} -result {t_rwl 0.500 t_sae 1.500 t_sense 0.500 t_shift 0.500 gap 150.000}

# read of 0: SOB at 13.0, Q falls at 14.0; RBL 100 mV under the reference at SAE
set READ0 {
    v(clk)          {0 0 9.9 0 10.1 1.8 30 1.8}
    v(rwl0)         {0 0 10.4 0 10.6 1.8 30 1.8}
    v(sae)          {0 0 11.4 0 11.6 1.2 30 1.2}
    v(xcol.rbl)     {0 1.2 10.5 1.2 11.5 0.95 30 0.5}
    v(xcol.xsa_ref) {0 1.05 30 1.05}
    v(so)           {0 0 30 0}
    v(sob)          {0 0 12.9 0 13.1 1.2 30 1.2}
    v(dout)         {0 1.8 13.9 1.8 14.1 0 30 0}
}
test block-read0 {a read of 0 takes SOB and a falling Q} -body {
    ns [model::block_read [pwl r0.txt $READ0] 1.2 1.8 0 30e-9 0]
} -result {t_rwl 0.500 t_sae 1.500 t_sense 1.500 t_shift 1.000 gap -100.000}

test block-read-wrong {a read that returns the other bit fails} -body {
    model::block_read [pwl r1b.txt $READ1] 1.2 1.8 0 30e-9 0
} -returnCodes error -match glob -result "*r1b.txt: a read of 0 returned 1, RBL - REF +150.0 mV at SAE"

test block-read-column {a missing column fails} -body {
    set cols $READ1
    dict unset cols v(dout)
    model::block_read [pwl r1c.txt $cols] 1.2 1.8 0 30e-9 1
} -returnCodes error -match glob -result "*no column 'v(dout)'"

# macro events: bit 3 rising (SO3) and bit 5 falling (SOB5)
set MACRO {
    v(clk)        {0 0 9.9 0 10.1 1.8 30 1.8}
    v(xdut.sae)   {0 0 11.9 0 12.1 1.14 30 1.14}
    v(xdut.so3)   {0 0 12.4 0 12.6 1.14 30 1.14}
    v(xdut.sob3)  {0 0 30 0}
    v(xdut.so5)   {0 0 30 0}
    v(xdut.sob5)  {0 0 12.9 0 13.1 1.14 30 1.14}
    v(q3)         {0 0 13.4 0 13.6 1.8 30 1.8}
    v(q5)         {0 1.8 14.4 1.8 14.6 0 30 0}
}
test macro-rise {a rising Q: split at SAE and SO} -body {
    ns [model::macro_read [pwl m.txt $MACRO] 1.14 1.8 0 30e-9 3 rise]
} -result {t_access 3.500 t_sae 2.000 t_sense 0.500 t_shift 1.000}

test macro-fall {a falling Q: split at SAE and SOB} -body {
    ns [model::macro_read [pwl m2.txt $MACRO] 1.14 1.8 0 30e-9 5 fall]
} -result {t_access 4.500 t_sae 2.000 t_sense 1.000 t_shift 1.500}

test macro-swapped {a rising edge asked of a falling Q fails} -body {
    model::macro_read [pwl m3.txt $MACRO] 1.14 1.8 0 30e-9 5 rise
} -returnCodes error -match glob -result "*v(xdut.so5) does not rise*"

test worst-both-orders {the worst event is picked whichever comes first} -body {
    set a {t_access 3e-9 t_sae 1}
    set b {t_access 4e-9 t_sae 2}
    list [dict get [model::worst [list $a $b]] t_sae] [dict get [model::worst [list $b $a]] t_sae]
} -result {2 2}

test worst-empty {no events is not a figure} -body {
    model::worst {}
} -returnCodes error -result "worst of no access events"

# recovery: onset at 2 ns
set STRIKE {
    v(n)  {0 0 2 0 2.1 1.5 10 1.0 20 0.3 100 0.3}
    v(q)  {0 1.14 2 1.14 2.2 0.8 5 1.14 100 1.14}
    v(b)  {0 0.2 2 0.2 2.1 -0.5 100 -0.4}
    v(x)  {0 0 2 0 2.1 1.0 100 1.0}
}
test side-floating {a floating node counts as back once on its side of mid-rail} -body {
    # 1.0 V at 10 ns down to 0.3 V at 20 ns crosses 0.57 V at 16.143 ns
    format %.3f [expr {[model::back_on_side [pwl s.txt $STRIKE] v(n) 2e-9 100e-9 0.57] * 1e9}]
} -result 14.143

test band-q {Q is back once inside 10% of its level at onset} -body {
    # from 0.8 V at 2.2 ns to 1.14 V at 5 ns: 1.026 V at 4.061 ns
    format %.3f [expr {[model::back_in_band [pwl s2.txt $STRIKE] v(q) 2e-9 100e-9 0.114] * 1e9}]
} -result 2.061

test side-never-left {a node that stays on its side has recovered at once} -body {
    model::back_on_side [pwl s3.txt $STRIKE] v(b) 2e-9 100e-9 0.57
} -result 0.0

test side-not-back {a node still across mid-rail at the end is not back} -body {
    model::back_on_side [pwl s4.txt $STRIKE] v(x) 2e-9 100e-9 0.57
} -result {}

# the model's figures
test figures-read {figures and notes are read, strike recovery may be absent} -body {
    set d [model::figures "note: a note\naccess_ns = 3.5\nt_sae_ns = 2\n" m.txt {access_ns t_sae_ns strike_recovery_ns}]
    list [dict get $d access_ns] [dict get $d t_sae_ns] [dict exists $d strike_recovery_ns]
} -result {3.5 2.0 0}

test figures-missing {a figure never printed fails} -body {
    model::figures "access_ns = 3.5\n" m.txt {access_ns t_sae_ns}
} -returnCodes error -result "m.txt: no figure 't_sae_ns'"

test figures-garbled {an unparsed line fails} -body {
    model::figures "access_ns = 3.5\nWARNING: something\n" m.txt {access_ns}
} -returnCodes error -result "m.txt:2: unparsed line: 'WARNING: something'"

test figures-twice {a figure printed twice fails} -body {
    model::figures "access_ns = 3.5\naccess_ns = 3.6\n" m.txt {access_ns}
} -returnCodes error -result "m.txt:2: access_ns printed twice"

test figures-nan {a value that is not a number fails} -body {
    model::figures "access_ns = nan\n" m.txt {access_ns}
} -returnCodes error -result "m.txt:1: access_ns: not a number: 'nan'"

test error-both-sides {the error is the distance either side of the transistor figure} -body {
    list [format %.3f [model::error_pct 4.6 4.0]] [format %.3f [model::error_pct 3.4 4.0]] [format %.3f [model::error_pct 8.0 4.0]]
} -result {15.000 15.000 100.000}

test error-zero {a transistor figure that is not positive fails} -body {
    model::error_pct 3.0 0
} -returnCodes error -result "transistor access 0 ns is not positive"

file delete -force $tmp
cleanupTests
