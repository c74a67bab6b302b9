# strike.test -- benches/strike_netlist.tcl and the strike part of benches/stim.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_strike]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# stim.tcl run in a folder of its own whose signoff/revlo.toml is config (none when config is "")
# -> {exit-code folder-or-message}
proc stim {config} {
    set here [file join $::tmp stim[incr ::stims]]
    file mkdir [file join $here signoff]
    if {$config ne ""} { file copy $config [file join $here signoff revlo.toml] }
    set old [pwd]
    cd $here
    set code [catch {exec [info nameofexecutable] [file join $::root benches stim.tcl] out 2>@1} msg]
    cd $old
    if {$code} { return [list 1 $msg] }
    list 0 [file join $here out]
}

# stim.tcl sourced into an interpreter of its own in a folder with the project's configuration
# (it writes every stimulus into out), then script run there -> {exit-code result-or-message}
proc stim_with {script} {
    set here [file join $::tmp stim[incr ::stims]]
    file mkdir [file join $here signoff]
    file copy [file join $::root signoff revlo.toml] [file join $here signoff revlo.toml]
    set i [interp create]
    $i eval [list set argv [list out]]
    set old [pwd]
    cd $here
    set code [catch {
        $i eval [list source [file join $::root benches stim.tcl]]
        $i eval $script
    } msg]
    cd $old
    interp delete $i
    list $code $msg
}

# the strike data of words 0 to 7
set data {0x6a 0x5a 0x95 0xa5 0x5a 0x6a 0xa5 0x95}


# the macro copy: columns 4 to 7 on the schematic copy, the copy equal to revlo_column
test strike-netlist-1 {columns 4 to 7 become revlo_column_schematic, 0 to 3 stay} -body {
    set out [file join $tmp macro.spice]
    exec [info nameofexecutable] [file join $root benches strike_netlist.tcl] $out
    set text [slurp $out]
    set kinds {}
    foreach line [split $text \n] {
        if {[regexp {^(xcol\d) .* (\S+)$} $line -> name kind]} { lappend kinds $name $kind }
    }
    list $kinds [regexp -line {^\.subckt revlo_macro_strike } $text] [regexp -line {^\.ends revlo_macro_strike$} $text]
} -result {{xcol0 revlo_column xcol1 revlo_column xcol2 revlo_column xcol3 revlo_column xcol4 revlo_column_schematic xcol5 revlo_column_schematic xcol6 revlo_column_schematic xcol7 revlo_column_schematic} 1 1}

test strike-netlist-2 {the copy holds the devices of revlo_column, line for line, then the bit-line wiring} -body {
    set text [slurp [file join $tmp macro.spice]]
    regexp {\.subckt revlo_column_schematic (.*?)\n\.ends} $text -> copy
    set source [slurp [file join $root spice revlo_column.spice]]
    regexp {\.subckt revlo_column (.*?)\n\.ends} $source -> original
    set wiring "\nxwire RBL WBL VSS revlo_bitline"
    expr {$copy eq "$original$wiring"}
} -result 1

test strike-netlist-3 {includes are relative, so that a copy of the project reads its own spice/} -body {
    set found {}
    foreach {- path} [regexp -all -inline -line {^\.include (\S+)$} [slurp [file join $tmp macro.spice]]] {
        lappend found [expr {[file pathtype $path] eq "relative"}] [file normalize [file join $tmp $path]]
    }
    set found
} -result [list 1 [file join $root spice revlo_column.spice] 1 [file join $root spice revlo_logic.spice] \
    1 [file join $root spice revlo_bitline.spice]]

test strike-netlist-bad {no output file named fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches strike_netlist.tcl] 2>@1} msg] \
        [string match "strike_netlist: usage: *" $msg]
} -result {1 1}

# the strike stimulus
lassign [stim [file join $root signoff revlo.toml]] code out
set spice [slurp [file join $out strike.spice]]
set sched [slurp [file join $out strike.sched]]
set cases_text [slurp [file join $out strike_cases.spice]]

test strike-stim-1 {every bit of words 1, 3, 5, 7 struck once, 32 cases, each with its measures} -body {
    list $code [regexp -all -line {^istrike\d+ } $spice] [regexp -all -line {^\.meas tran qinj_\d+ } $spice] \
        [regexp -all -line {^\.meas tran bstart_\d+ } $spice] [regexp -all -line {^\.meas tran qworst_\d+ } $spice] \
        [lsort -unique [regexp -all -inline {xb[0-7][._]} [join [regexp -all -inline -line {^istrike.*$} $spice]]]]
} -result {0 32 32 32 32 {xb1. xb1_ xb3. xb3_ xb5. xb5_ xb7. xb7_}}

test strike-stim-2 {charge into a node holding 0, out of a node holding 1, out of B in both states} -body {
    # word 1 is 0x5a: bits 0 and 5 hold 0 (QB1 at VDDM, A at 0), bit 1 holds 1; columns 0 to 3 drawn
    list [regexp -line {^istrike0 xdut\.xcol0\.xb1_qb1 nstrike0 } $spice] \
        [regexp -line {^istrike1 nstrike1 xdut\.xcol1\.xb1_qb1 } $spice] \
        [regexp -line {^istrike5 xdut\.xcol5\.xb1\.qb1 nstrike5 } $spice] \
        [regexp -line {^istrike16 nstrike16 xdut\.xcol0\.xb5_a } $spice] \
        [regexp -line {^istrike17 xdut\.xcol1\.xb5_a nstrike17 } $spice] \
        [regexp -line {^istrike24 xdut\.xcol0\.xb7_b nstrike24 } $spice] \
        [regexp -line {^istrike25 xdut\.xcol1\.xb7_b nstrike25 } $spice] \
        [regexp -line {^istrike28 xdut\.xcol4\.xb7\.b nstrike28 } $spice]
} -result {1 1 1 1 1 1 1 1}

test strike-stim-3 {500 fC: I0 = 500 fC / (164 ps - 50 ps), 50 ps rise, 164 ps fall} -body {
    list [regexp -line {^\.param q_strike=500f i0_strike=\{q_strike/114p\}$} $spice] \
        [regexp -all -line {^istrike\d+ \S+ \S+ EXP\(0 \{i0_strike\} ([0-9.]+)n 50p \1n 164p\)$} $spice]
} -result {1 32}

test strike-stim-4 {write-1 traffic start: A of the struck write1 cells only, from the probe} -body {
    set cells {}
    foreach {- c} [regexp -all -inline -line {^btraffic_\S+ (\S+a) 0 i = \(time > 0 \? 0 : 1m\*\(v\(\1\) - v\(xprobe0\.a\)\)\)$} $spice] {
        lappend cells $c
    }
    list [regexp -all -line {^btraffic} $spice] $cells
} -result {8 {xdut.xcol2.xb1_a xdut.xcol7.xb1.a xdut.xcol3.xb3_a xdut.xcol6.xb3.a xdut.xcol2.xb5_a xdut.xcol7.xb5.a xdut.xcol3.xb7_a xdut.xcol6.xb7.a}}

test strike-stim-5 {start: Q, QB1 and QB2 of every cell held, the traffic cells hold 0} -body {
    set traffic 0
    foreach {- c} [regexp -all -inline -line {^btraffic_\S+ (\S+)a 0 } $spice] {
        set c [string map {. \\.} $c]
        incr traffic [regexp -line "^\\.ic v\\(${c}q\\)=0 v\\(${c}qb1\\)=\\{vdd\\} v\\(${c}qb2\\)=\\{vdd\\}\$" $spice]
    }
    # every cell against the data words
    set wrong {}
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            set c [expr {$j < 4 ? "xdut.xcol$j.xb${i}_" : "xdut.xcol$j.xb$i."}]
            set want [expr {([lindex $data $i] >> $j) & 1 ? ".ic v(${c}q)={vdd} v(${c}qb1)=0 v(${c}qb2)=0" : ".ic v(${c}q)=0 v(${c}qb1)={vdd} v(${c}qb2)={vdd}"}]
            if {[lsearch -exact [split $spice \n] $want] < 0} { lappend wrong $i.$j }
        }
    }
    list $traffic [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d[._]q\)=0 v\(xdut\.xcol\d\.xb\d[._]qb1\)=\{vdd\} v\(xdut\.xcol\d\.xb\d[._]qb2\)=\{vdd\}$} $spice] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d[._]q\)=\{vdd\} v\(xdut\.xcol\d\.xb\d[._]qb1\)=0 v\(xdut\.xcol\d\.xb\d[._]qb2\)=0$} $spice] $wrong
} -result {8 32 32 {}}

test strike-stim-14 {Q starts at a5, the inverse of word 1: N1 of the level shifter low where Q is 1} -body {
    set start {}
    for {set j 0} {$j < 8} {incr j} {
        if {[regexp -line "^\\.ic v\\(xdut\\.xls$j\\.n1\\)=(\\S+) v\\(xdut\\.xls$j\\.n2\\)=(\\S+)\$" $spice -> n1 n2]} {
            append start " $n1/$n2"
        } else {
            append start " -"
        }
    }
    string trim $start
} -result {0/{vddl} {vddl}/0 0/{vddl} {vddl}/0 {vddl}/0 0/{vddl} {vddl}/0 0/{vddl}}

test strike-stim-6 {the bits that hold 1 struck 1 ns after those that hold 0, each word read one cycle on} -body {
    set gaps {}
    foreach {- w first} [regexp -all -inline -line {^\* word (\d): \S+ struck in the bits that hold 0 at ([0-9.]+) ns, in those that hold 1 a nanosecond later$} $spice] tag {qb1 qb2 a b} {
        regexp -line "^read (\\S+) \[0-9a-f\]{2} $tag\$" $sched -> t
        set onsets {}
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S*xb$w\[._\]\\S+ \\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S+ \\S*xb$w\[._\]\\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        lappend gaps [llength $onsets] [format %.1f [expr {$t - [tcl::mathfunc::min {*}$onsets]}]] [format %.1f [expr {$t - [tcl::mathfunc::max {*}$onsets]}]]
    }
    set gaps
} -result {8 32.5 31.5 8 32.5 31.5 8 32.5 31.5 8 32.5 31.5}

test strike-stim-7 {reads: each struck word once after its strike and once after the hold, Q strobed between} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set before {}
    set after {}
    foreach {- t byte tags} [regexp -all -inline -line {^read (\S+) (\S+) (.+)$} $sched] {
        if {$t > $hold} { lappend after $byte $tags } else { lappend before $byte $tags }
    }
    list [regexp -all -line {^figure errors_(qb1|qb2|a|b) \1$} $sched] $before $after
} -result {4 {5a qb1 a5 qb2 6a a 95 b} {95 {b q_hold} 5a qb1 a5 qb2 6a a 95 b}}

test strike-stim-15 {Q strobed 1 ns before the hold ends, for the last word read before it, as its own figure} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set strobes [regexp -all -inline -line {^read (\S+) (\S+) b q_hold$} $sched]
    lassign $strobes - t byte
    set next [lindex [regexp -all -inline -line {^read (\S+) 5a qb1$} $sched] 3]
    list [llength $strobes] [format %.3f [expr {$t - $hold}]] $byte [format %.1f [expr {$next - $t}]] \
        [regexp -all -line {^figure q_hold_errors q_hold$} $sched] [regexp -all -line {^read .*q_hold} $sched]
} -result {3 99.000 95 30.5 1 1}

test strike-stim-8 {word k + 1 struck in the cycle that reads word k} -body {
    set firsts {}
    foreach {- first} [regexp -all -inline -line {^\* word \d: \S+ struck in the bits that hold 0 at ([0-9.]+) ns, .*$} $spice] {
        lappend firsts $first
    }
    set reads {}
    foreach {- t} [regexp -all -inline -line {^read (\S+) [0-9a-f]{2} (?:qb1|qb2|a|b)$} $sched] { lappend reads $t }
    list $firsts [lrange $reads 0 3]
} -result {{17.0 37.0 57.0 77.0} {49.500 69.500 89.500 109.500}}

test strike-stim-9 {the hold: 50 s with the clock stopped, reads after its end} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set first [lindex [regexp -all -inline -line {^read (\S+) 5a qb1$} $sched] 3]
    regexp -line {^vs_clk s_clk 0 pwl\((.*)\)\s*$} $spice -> clk
    set inside 0
    foreach {t v} $clk {
        set t [string trimright $t n]
        if {$t > 100.1 && $t < $hold + 100} { incr inside }
    }
    list [expr {$hold == 5e10}] [format %.1f [expr {$first - $hold}]] $inside
} -result {1 129.5 0}

test strike-stim-10 {drift of A and B over the last tenth of the hold, 45 s to 1 ns before its end} -body {
    set late [lsort -unique [regexp -all -inline {at=\S+} [join [regexp -all -inline -line {^meas tran [ab]_late_\d+ .*$} $cases_text]]]]
    set end [lsort -unique [regexp -all -inline {at=\S+} [join [regexp -all -inline -line {^meas tran [abq]_end_\d+ .*$} $cases_text]]]]
    list [regexp -all -line {^let drift_([ab])_(\d+) = \(\1_end_\2 - \1_late_\2\)\*1e3$} $cases_text] $late $end
} -result {64 at=45000000100.0000n at=50000000099.0000n}

test strike-stim-11 {RBL of each case at the sense edge of its own word's read} -body {
    set windows {}
    foreach {- k from to} [regexp -all -inline -line {^meas tran sae_(\d) when v\(xdut\.sae\)=\$&sae_half rise=1 from=(\S+)n to=(\S+)n$} $cases_text] {
        lappend windows $k $from $to
    }
    set wrong {}
    foreach {- s j k} [regexp -all -inline -line {^meas tran rbl_(\d+) find v\(xdut\.xcol(\d)\.rbl\) at=\$&sae_(\d) > /dev/null$} $cases_text] {
        if {$j != $s % 8 || $k != $s / 8} { lappend wrong $s }
    }
    list $windows [regexp -all -line {^meas tran rbl_\d+ } $cases_text] $wrong
} -result {{0 30.0000 40.0000 1 50.0000 60.0000 2 70.0000 80.0000 3 90.0000 100.0000} 32 {}}

test strike-stim-12 {worst Q from onset to the read's clock edge: the maximum of a stored 0, the minimum of a stored 1} -body {
    set wrong {}
    foreach {- s kind node from to} [regexp -all -inline -line {^\.meas tran qworst_(\d+) (min|max) v\((\S+)\) from=(\S+)n to=(\S+)n$} $spice] {
        set j [expr {$s % 8}]
        set stored [expr {([lindex $data [expr {2 * ($s / 8) + 1}]] >> $j) & 1}]
        set want [expr {$stored ? "min" : "max"}]
        set edge [expr {30 + 20 * ($s / 8)}]
        if {$kind ne $want || ![string match "*xb*q" $node] || $from != 17 + 20 * ($s / 8) + $stored || $to != $edge} {
            lappend wrong $s
        }
    }
    list [regexp -all -line {^\.meas tran qworst_} $spice] $wrong
} -result {32 {}}

test strike-stim-13 {each ammeter has breakpoints at its strike's onset and 25 ps to 0.8 ns after it} -body {
    set wrong {}
    foreach {- s onset} [regexp -all -inline -line {^istrike(\d+) .* EXP\(0 \S+ ([0-9.]+)n .*$} $spice] {
        regexp -line "^vstrike$s nstrike$s 0 pwl\\((.*)\\)$" $spice -> corners
        set want "0 0"
        foreach dt {0 0.025 0.05 0.075 0.1 0.15 0.2 0.3 0.4 0.6 0.8} { append want " [format %.3f [expr {$onset + $dt}]]n 0" }
        if {$corners ne $want} { lappend wrong $s }
    }
    list [regexp -all -line {^vstrike\d+ } $spice] $wrong
} -result {32 {}}

# The case lines and the worst-Q measures run in ngspice on PWL sources that stand in for the
# macro's nodes. Every node gets 0.5 V unless waves names it; VDDM is 1.2 V, and SAE rises
# through 0.6 V 2.5 ns after each read edge and falls 8.5 ns after it.
set sae_wave {0 0}
foreach edge {30 50 70 90} {
    lappend sae_wave [expr {$edge + 2}]n 0 [expr {$edge + 3}]n 1.2 [expr {$edge + 8}]n 1.2 [expr {$edge + 9}]n 0
}
proc cases_run {name waves names} {
    global cases_text spice tmp sae_wave
    set worst [join [regexp -all -inline -line {^\.meas tran qworst_\d+ .*$} $spice] \n]
    set deck "cases test\n"
    set k 0
    foreach {- node} [regexp -all -inline {v\(([^)]+)\)} "$cases_text\n$worst"] {
        if {[info exists seen($node)]} continue
        set seen($node) 1
        set wave "0 0.5"
        if {$node eq "vddm"} { set wave "0 1.2" }
        if {$node eq "xdut.sae"} { set wave $sae_wave }
        if {[dict exists $waves $node]} { set wave [dict get $waves $node] }
        append deck "vd[incr k] $node 0 pwl($wave)\n"
    }
    append deck "$worst\n.tran 0.01 50.0000003 0 0.01\n.control\nrun\n.endc\n$cases_text\n.control\nquit\n.endc\n.end\n"
    set fh [open [file join $tmp $name.sp] w]
    puts $fh $deck
    close $fh
    catch {exec ngspice -b [file join $tmp $name.sp] 2>@1} log
    set out {}
    foreach v $names {
        if {[regexp -line "^$v\\s*=\\s*(\\S+)" $log -> x]} { lappend out [format %.3f $x] } else { lappend out - }
    }
    list $out [regexp -nocase -line {^\s*error|failed} $log]
}

# A of case 5 (xcol5.xb1) and B of case 20 (xcol4.xb5): a step before the window, one inside
# it, one after the hold
set steps5 {0 0.5 40 0.5 40.001 0.51 47 0.51 47.001 0.513 50.0000000995 0.513 50.0000000996 0.6}
set steps20 {0 0.5 40 0.5 40.001 0.49 47 0.49 47.001 0.483 50.0000000995 0.483 50.0000000996 0.4}
set drift_names {drift_a_5 drift_b_5 drift_a_20 drift_b_20 drift_max_mv}
test strike-drift-1 {known drifts, +3 mV on A and -7 mV on B, the larger magnitude as the worst} -body {
    cases_run drift1 [dict create xdut.xcol5.xb1.a $steps5 xdut.xcol4.xb5.b $steps20] $drift_names
} -result {{3.000 0.000 0.000 -7.000 7.000} 0}

test strike-drift-2 {the same two drifts the other way round} -body {
    cases_run drift2 [dict create xdut.xcol4.xb5.b $steps5 xdut.xcol5.xb1.a $steps20] $drift_names
} -result {{-7.000 0.000 0.000 3.000 7.000} 0}

# Q of the 32 cells in the words not struck: right, then one 0 and one 1 lost, and all wrong;
# VDDM/2 is 0.6 V
proc other_waves {good bad} {
    set waves [dict create]
    foreach i {0 2 4 6} {
        for {set j 0} {$j < 8} {incr j} {
            set c [expr {$j < 4 ? "xdut.xcol$j.xb${i}_q" : "xdut.xcol$j.xb$i.q"}]
            set stored [expr {([lindex $::data $i] >> $j) & 1}]
            set v [expr {$stored == $good ? 1.1 : 0.1}]
            if {"$i $j" in $bad} { set v [expr {1.2 - $v}] }
            dict set waves $c "0 $v"
        }
    }
    set waves
}
test strike-other-1 {cells of the words not struck that end the hold wrong} -body {
    list [cases_run other1 [other_waves 1 {}] {other_flips}] \
        [cases_run other2 [other_waves 1 {{0 0} {6 7}}] {other_flips}] \
        [cases_run other3 [other_waves 0 {}] {other_flips}]
} -result {{0.000 0} {2.000 0} {32.000 0}}

# RBL of column 0 falls 0.1 V/ns from 1.2 V at 30 ns and rises again from 0.2 V at 50 ns: case 0
# (word 1) is read on the first SAE edge (32.5 ns), case 8 (word 3) on the second (52.5 ns). On
# SAE's falling edge case 0 would read 0.35 V.
set rbl0 {0 1.2 30n 1.2 40n 0.2 50n 0.2 60n 1.2}
test strike-rbl-1 {RBL at the rising sense edge of each word's read, Q at the end of the hold} -body {
    cases_run rbl1 [dict create xdut.xcol0.rbl $rbl0 xdut.xcol0.xb1_q {0 0.3 50.0000000995 0.3 50.0000000996 0.9}] \
        {rbl_0 rbl_8 rbl_1 q_end_0}
} -result {{0.950 0.450 0.500 0.300} 0}

test strike-rbl-2 {no sense edge in a read: the measure fails and ngspice reports it} -body {
    lassign [cases_run rbl2 [dict create xdut.sae {0 0} xdut.xcol0.rbl $rbl0] {rbl_0}] values failed
    list $values $failed
} -result {- 1}

# Q of case 0 (bit 0, a stored 0, struck at 17 ns) and case 1 (bit 1, a stored 1, at 18 ns):
# a bump and a dip inside the window, in both orders, and larger excursions before the onset
# and after the read edge
set up_down {0 0 9n 0 10n 0.8 11n 0 21n 0 22n 0.4 23n 0 24n 0 25n -0.1 26n 0 34n 0 35n 0.9 36n 0}
set down_up {0 0 9n 0 10n 0.8 11n 0 21n 0 22n -0.1 23n 0 24n 0 25n 0.4 26n 0 34n 0 35n 0.9 36n 0}
set one_down_up {0 1.2 9n 1.2 10n 0.1 11n 1.2 21n 1.2 22n 0.7 23n 1.2 24n 1.2 25n 1.5 26n 1.2 34n 1.2 35n 0.2 36n 1.2}
set one_up_down {0 1.2 9n 1.2 10n 0.1 11n 1.2 21n 1.2 22n 1.5 23n 1.2 24n 1.2 25n 0.7 26n 1.2 34n 1.2 35n 0.2 36n 1.2}
test strike-worst-1 {worst Q before the read: 0.4 V in a stored 0, 0.7 V in a stored 1} -body {
    cases_run worst1 [dict create xdut.xcol0.xb1_q $up_down xdut.xcol1.xb1_q $one_down_up] {qworst_0 qworst_1}
} -result {{0.400 0.700} 0}

test strike-worst-2 {the same excursions in the other order} -body {
    cases_run worst2 [dict create xdut.xcol0.xb1_q $down_up xdut.xcol1.xb1_q $one_up_down] {qworst_0 qworst_1}
} -result {{0.400 0.700} 0}

# the cases: word, bit, column, node state, stored value, start and charge of every strike
test strike-cases-1 {every case's start and charge direction, from the data words 5a, a5, 6a, 95} -body {
    set rows {}
    foreach {- s j kind state q start dir} [regexp -all -inline -line {^\* case (\d+): bit (\d) \((\S+)\), (.*) \(Q = (\d)\), (\S+) start, charge (out of|into) the node$} $spice] {
        regexp -line "^istrike$s (\\S+) (\\S+) EXP" $spice -> from to
        set cell [expr {$from eq "nstrike$s" ? $to : $from}]
        regexp {xcol(\d)\.xb(\d)[._]} $cell -> col word
        set wired [expr {$from eq "nstrike$s" ? "into" : "out"}]
        lappend rows [list $s $word $j [expr {$col == $j}] [expr {$kind eq "revlo_column" ? "drawn" : "schematic"}] \
                          $state $q $start [lindex $dir 0] $wired]
    }
    join $rows \n
} -result [join {
    {0 1 0 1 drawn {qb1 holding 1} 0 hold out out}
    {1 1 1 1 drawn {qb1 holding 0} 1 hold into into}
    {2 1 2 1 drawn {qb1 holding 1} 0 write1 out out}
    {3 1 3 1 drawn {qb1 holding 0} 1 write0 into into}
    {4 1 4 1 schematic {qb1 holding 0} 1 hold into into}
    {5 1 5 1 schematic {qb1 holding 1} 0 hold out out}
    {6 1 6 1 schematic {qb1 holding 0} 1 write0 into into}
    {7 1 7 1 schematic {qb1 holding 1} 0 write1 out out}
    {8 3 0 1 drawn {qb2 holding 0} 1 hold into into}
    {9 3 1 1 drawn {qb2 holding 1} 0 hold out out}
    {10 3 2 1 drawn {qb2 holding 0} 1 write0 into into}
    {11 3 3 1 drawn {qb2 holding 1} 0 write1 out out}
    {12 3 4 1 schematic {qb2 holding 1} 0 hold out out}
    {13 3 5 1 schematic {qb2 holding 0} 1 hold into into}
    {14 3 6 1 schematic {qb2 holding 1} 0 write1 out out}
    {15 3 7 1 schematic {qb2 holding 0} 1 write0 into into}
    {16 5 0 1 drawn {a floating low} 0 hold into into}
    {17 5 1 1 drawn {a holding 1} 1 hold out out}
    {18 5 2 1 drawn {a floating low} 0 write1 into into}
    {19 5 3 1 drawn {a holding 1} 1 write0 out out}
    {20 5 4 1 schematic {a floating low} 0 hold into into}
    {21 5 5 1 schematic {a holding 1} 1 hold out out}
    {22 5 6 1 schematic {a holding 1} 1 write0 out out}
    {23 5 7 1 schematic {a floating low} 0 write1 into into}
    {24 7 0 1 drawn {b floating low} 1 hold out out}
    {25 7 1 1 drawn {b holding 0} 0 hold out out}
    {26 7 2 1 drawn {b floating low} 1 write0 out out}
    {27 7 3 1 drawn {b holding 0} 0 write1 out out}
    {28 7 4 1 schematic {b floating low} 1 hold out out}
    {29 7 5 1 schematic {b holding 0} 0 hold out out}
    {30 7 6 1 schematic {b holding 0} 0 write1 out out}
    {31 7 7 1 schematic {b floating low} 1 write0 out out}
} \n]

test strike-starts-1 {starts from a word's data: in each nibble the lower 0 and 1 from the hold point} -body {
    list [stim_with {strike_starts 0x33}] [stim_with {strike_starts 0xc3}]
} -result {{0 {hold write0 hold write1 hold write0 hold write1}} {0 {hold write0 hold write1 hold write1 hold write0}}}

test strike-starts-2 {a struck word without two 0s and two 1s in each nibble fails} -body {
    list [stim_with {set strike_data {0x6a 0x5b 0x95 0xa5 0x5a 0x6a 0xa5 0x95}; gen_strike out 50e9 signoff/revlo.toml}] \
        [stim_with {set strike_data {0x6a 0x5a 0x95 0xa5 0x5a 0x6a 0xa5 0xf5}; gen_strike out 50e9 signoff/revlo.toml}]
} -result {{1 {gen_strike: data 5b holds 1 0s and 3 1s in bits 0 to 3, not two of each}} {1 {gen_strike: data f5 holds 0 0s and 4 1s in bits 4 to 7, not two of each}}}

test strike-starts-3 {a word not struck may hold any data, and its cells start from it} -body {
    lassign [stim_with {set strike_data {0xff 0x5a 0x00 0xa5 0x5a 0x6a 0xa5 0x95}; gen_strike out 50e9 signoff/revlo.toml}] code
    set text [slurp [file join $tmp stim$stims out strike.spice]]
    list $code [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb0[._]q\)=\{vdd\} v\(xdut\.xcol\d\.xb0[._]qb1\)=0 v\(xdut\.xcol\d\.xb0[._]qb2\)=0$} $text] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb2[._]q\)=0 } $text]
} -result {0 8 8}

test strike-starts-4 {a write1 start on a stored 1 and a write0 start on a stored 0 are refused} -body {
    list [stim_with {proc strike_starts {word} { lrepeat 8 write1 }; gen_strike out 50e9 signoff/revlo.toml}] \
        [stim_with {proc strike_starts {word} { lrepeat 8 write0 }; gen_strike out 50e9 signoff/revlo.toml}]
} -result {{1 {gen_strike: word 1 bit 1 holds 1, not a write1 start}} {1 {gen_strike: word 1 bit 0 holds 0, not a write0 start}}}

test strike-data-bad {garbled data words fail: a bad digit, a decimal number, seven words} -body {
    list [stim_with {set strike_data {0x6a 0x5g 0x95 0xa5 0x5a 0x6a 0xa5 0x95}; gen_strike out 50e9 signoff/revlo.toml}] \
        [stim_with {set strike_data {0x6a 90 0x95 0xa5 0x5a 0x6a 0xa5 0x95}; gen_strike out 50e9 signoff/revlo.toml}] \
        [stim_with {set strike_data {0x6a 0x5a 0x95 0xa5 0x5a 0x6a 0xa5}; gen_strike out 50e9 signoff/revlo.toml}]
} -result {{1 {gen_strike: bad data word '0x5g' (a byte such as 0x5a)}} {1 {gen_strike: bad data word '90' (a byte such as 0x5a)}} {1 {gen_strike: 7 data words, not 8}}}

# The schedule through benches/reads.tcl on made-up Q waves at VDDL 1.8 V. Q starts at a5 and
# takes each read's byte 12 ns before its strobe; a read listed in stale leaves Q as it was,
# and lost clears Q from the middle of the hold to its first read after it.
proc strike_reads {name stale lost} {
    global sched tmp root
    set changes [list 0.0 0xa5]
    set k 0
    set q 0xa5
    foreach {- t byte tags} [regexp -all -inline -line {^read (\S+) (\S+) (.+)$} $sched] {
        if {"q_hold" in $tags} {
            if {$lost} { lappend changes [expr {$t / 2}] 0 }
            continue
        }
        if {$k ni $stale} { set q 0x$byte }
        if {$k ni $stale} { lappend changes [expr {$t - 12}] $q }
        incr k
    }
    set rows "time [join [lmap b {0 1 2 3 4 5 6 7} { string cat v(q$b) }]]\n"
    set prev 0xa5
    foreach {t byte} $changes {
        foreach {tt v} [list [expr {$t - 0.1}] $prev $t $byte] {
            if {$tt < 0} continue
            append rows [format %.15e [expr {$tt * 1e-9}]]
            for {set b 0} {$b < 8} {incr b} { append rows " [expr {($v >> $b) & 1 ? 1.8 : 0.0}]" }
            append rows \n
        }
        set prev $byte
    }
    append rows [format "%.15e" [expr {([lindex $changes end-1] + 100) * 1e-9}]]
    for {set b 0} {$b < 8} {incr b} { append rows " [expr {($prev >> $b) & 1 ? 1.8 : 0.0}]" }
    append rows \n
    set wave [file join $tmp $name.txt]
    set fh [open $wave w]
    puts -nonewline $fh $rows
    close $fh
    set fh [open [file join $tmp $name.sched] w]
    puts -nonewline $fh $sched
    close $fh
    set out [exec [info nameofexecutable] [file join $root benches reads.tcl] $wave [file join $tmp $name.sched] 1.8]
    regexp -all -inline -line {^\S+ = \d+$} $out
}

test strike-reads-1 {every read right, and Q kept through the hold: no errors in nine reads} -body {
    strike_reads reads1 {} 0
} -result {{errors_qb1 = 0} {errors_qb2 = 0} {errors_a = 0} {errors_b = 0} {q_hold_errors = 0} {reads_checked = 9}}

test strike-reads-2 {Q lost in the hold: the four 1s of 95 counted in q_hold_errors and errors_b} -body {
    strike_reads reads2 {} 1
} -result {{errors_qb1 = 0} {errors_qb2 = 0} {errors_a = 0} {errors_b = 4} {q_hold_errors = 4} {reads_checked = 9}}

test strike-reads-3 {a read that leaves Q as it was: 8 wrong bits on word 3, 6 on word 5 and on word 1 after the hold} -body {
    list [strike_reads reads3 {1} 0] [strike_reads reads4 {2 4} 0]
} -result {{{errors_qb1 = 0} {errors_qb2 = 8} {errors_a = 0} {errors_b = 0} {q_hold_errors = 0} {reads_checked = 9}} {{errors_qb1 = 6} {errors_qb2 = 0} {errors_a = 6} {errors_b = 0} {q_hold_errors = 0} {reads_checked = 9}}}

# the configuration: columns 0 to 3 drawn or not
proc probes {config} {
    lassign [stim $config] code out
    if {$code} { return [list $code $out] }
    set text [slurp [file join $out strike.spice]]
    list 0 [regexp -line {^istrike0 xdut\.xcol0\.xb1_qb1 nstrike0 } $text] \
        [regexp -line {^istrike4 nstrike4 xdut\.xcol4\.xb1\.qb1 } $text] \
        [regexp -all {xdut\.xcol[0-3]\.xb\d\.} $text] [regexp -all {xdut\.xcol[4-7]\.xb\d_} $text]
}

test strike-drawn-1 {a drawn column is probed by its flat net names, the schematic copy is not} -body {
    probes [file join $cases strike_drawn.toml]
} -result {0 1 1 0 0}

test strike-drawn-2 {drawn through the library's default layout} -body {
    probes [file join $cases strike_drawn_library.toml]
} -result {0 1 1 0 0}

test strike-drawn-3 {drawn, with its layout key ahead of its name and another cell drawn too} -body {
    probes [file join $cases strike_drawn_first.toml]
} -result {0 1 1 0 0}

test strike-drawn-4 {drawn: the project's own configuration} -body {
    probes [file join $root signoff revlo.toml]
} -result {0 1 1 0 0}

test strike-drawn-5 {not drawn: an empty layout key takes the library's default away} -body {
    lrange [probes [file join $cases strike_undrawn_blank.toml]] 0 1
} -result {0 0}

test strike-drawn-6 {not drawn: only another cell has a layout} -body {
    lrange [probes [file join $cases strike_undrawn_other.toml]] 0 1
} -result {0 0}

test strike-stim-bad-1 {no configuration fails} -body {
    lassign [stim ""] code msg
    list $code [string match "*no signoff/revlo.toml*" $msg]
} -result {1 1}

test strike-stim-bad-2 {a line of a cell table that cannot be read fails} -body {
    lassign [stim [file join $cases strike_garbled.toml]] code msg
    list $code [string match "*signoff/revlo.toml:8: cannot read*" $msg]
} -result {1 1}

file delete -force $tmp
cleanupTests
