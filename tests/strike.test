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
    # word 1 is 0xaa: bit 0 holds 0 (QB1 at VDDM, A at 0), bit 1 holds 1; columns 0 to 3 drawn
    list [regexp -line {^istrike0 xdut\.xcol0\.xb1_qb1 nstrike0 } $spice] \
        [regexp -line {^istrike1 nstrike1 xdut\.xcol1\.xb1_qb1 } $spice] \
        [regexp -line {^istrike5 nstrike5 xdut\.xcol5\.xb1\.qb1 } $spice] \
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

test strike-stim-4 {write-1 traffic start: A of the struck cells in bits 2 and 6 only, from the probe} -body {
    set cells {}
    foreach {- c} [regexp -all -inline -line {^btraffic_\S+ (\S+a) 0 i = \(time > 0 \? 0 : 1m\*\(v\(\1\) - v\(xprobe0\.a\)\)\)$} $spice] {
        lappend cells $c
    }
    list [regexp -all -line {^btraffic} $spice] $cells
} -result {8 {xdut.xcol2.xb1_a xdut.xcol6.xb1.a xdut.xcol2.xb3_a xdut.xcol6.xb3.a xdut.xcol2.xb5_a xdut.xcol6.xb5.a xdut.xcol2.xb7_a xdut.xcol6.xb7.a}}

test strike-stim-5 {start: Q of every cell held, QB1 and QB2 of a stored 0 too, the traffic cells hold 0} -body {
    list [regexp -all -line {^\.ic v\(xdut\.xcol[26]\.xb[1357][._]q\)=0 v\(\S+[._]qb1\)=\{vdd\} v\(\S+[._]qb2\)=\{vdd\}$} $spice] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d[._]q\)=0 v\(xdut\.xcol\d\.xb\d[._]qb1\)=\{vdd\} v\(xdut\.xcol\d\.xb\d[._]qb2\)=\{vdd\}$} $spice] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d[._]q\)=\{vdd\}$} $spice] \
        [regexp -line {^\.ic v\(xdut\.xcol0\.xb0_q\)=\{vdd\}$} $spice] \
        [regexp -line {^\.ic v\(xdut\.xcol0\.xb1_q\)=0 } $spice]
} -result {8 32 32 1 1}

test strike-stim-6 {the bits that hold 1 struck 1 ns after those that hold 0, each word read one cycle on} -body {
    set gaps {}
    foreach {- w first} [regexp -all -inline -line {^\* word (\d): \S+ struck in the bits that hold 0 at ([0-9.]+) ns, in those that hold 1 a nanosecond later$} $spice] tag {qb1 qb2 a b} {
        regexp -line "^read (\\S+) aa $tag\$" $sched -> t
        set onsets {}
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S*xb$w\[._\]\\S+ \\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S+ \\S*xb$w\[._\]\\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        lappend gaps [llength $onsets] [format %.1f [expr {$t - [tcl::mathfunc::min {*}$onsets]}]] [format %.1f [expr {$t - [tcl::mathfunc::max {*}$onsets]}]]
    }
    set gaps
} -result {8 32.5 31.5 8 32.5 31.5 8 32.5 31.5 8 32.5 31.5}

test strike-stim-7 {reads: each struck word once after its strike and once after the hold} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set before {}
    set after {}
    foreach {- t byte tag} [regexp -all -inline -line {^read (\S+) (\S+) (\S+)$} $sched] {
        if {$t > $hold} { lappend after $byte $tag } else { lappend before $byte $tag }
    }
    list [regexp -all -line {^figure errors_(qb1|qb2|a|b) \1$} $sched] $before $after
} -result {4 {aa qb1 aa qb2 aa a aa b} {aa qb1 aa qb2 aa a aa b}}

test strike-stim-8 {word k + 1 struck in the cycle that reads word k} -body {
    set firsts {}
    foreach {- first} [regexp -all -inline -line {^\* word \d: \S+ struck in the bits that hold 0 at ([0-9.]+) ns, .*$} $spice] {
        lappend firsts $first
    }
    set reads {}
    foreach {- t} [regexp -all -inline -line {^read (\S+) aa (?:qb1|qb2|a|b)$} $sched] { lappend reads $t }
    list $firsts [lrange $reads 0 3]
} -result {{17.0 37.0 57.0 77.0} {49.500 69.500 89.500 109.500}}

test strike-stim-9 {the hold: 50 s with the clock stopped, reads after its end} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set first [lindex [regexp -all -inline -line {^read (\S+) aa qb1$} $sched] 3]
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
        set want [expr {$j % 2 ? "min" : "max"}]
        set edge [expr {30 + 20 * ($s / 8)}]
        if {$kind ne $want || ![string match "*xb*q" $node] || $from != 17 + 20 * ($s / 8) + $j % 2 || $to != $edge} {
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

# Q of the 32 cells in the words not struck (0x55): right, then one 0 and one 1 lost, and all
# wrong; VDDM/2 is 0.6 V
proc other_waves {good bad} {
    set waves [dict create]
    foreach i {0 2 4 6} {
        for {set j 0} {$j < 8} {incr j} {
            set c [expr {$j < 4 ? "xdut.xcol$j.xb${i}_q" : "xdut.xcol$j.xb$i.q"}]
            set stored [expr {(0x55 >> $j) & 1}]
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

# the configuration: columns 0 to 3 drawn or not
proc probes {config} {
    lassign [stim $config] code out
    if {$code} { return [list $code $out] }
    set text [slurp [file join $out strike.spice]]
    list 0 [regexp -line {^istrike0 xdut\.xcol0\.xb1_qb1 nstrike0 } $text] \
        [regexp -line {^istrike4 xdut\.xcol4\.xb1\.qb1 nstrike4 } $text] \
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
