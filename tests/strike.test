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

test strike-netlist-2 {the copy holds the devices of revlo_column, line for line} -body {
    set text [slurp [file join $tmp macro.spice]]
    regexp {\.subckt revlo_column_schematic (.*?)\n\.ends} $text -> copy
    set source [slurp [file join $root spice revlo_column.spice]]
    regexp {\.subckt revlo_column (.*?)\n\.ends} $source -> original
    expr {$copy eq $original}
} -result 1

test strike-netlist-3 {includes are relative, so that a copy of the project reads its own spice/} -body {
    set found {}
    foreach {- path} [regexp -all -inline -line {^\.include (\S+)$} [slurp [file join $tmp macro.spice]]] {
        lappend found [expr {[file pathtype $path] eq "relative"}] [file normalize [file join $tmp $path]]
    }
    set found
} -result [list 1 [file join $root spice revlo_column.spice] 1 [file join $root spice revlo_logic.spice]]

test strike-netlist-bad {no output file named fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches strike_netlist.tcl] 2>@1} msg] \
        [string match "strike_netlist: usage: *" $msg]
} -result {1 1}

# the strike stimulus
lassign [stim [file join $root signoff revlo.toml]] code out
set spice [slurp [file join $out strike.spice]]
set sched [slurp [file join $out strike.sched]]
set drift [slurp [file join $out strike_drift.spice]]

test strike-stim-1 {every bit of words 1, 3, 5, 7 struck once, 32 cases, each with its measures} -body {
    list $code [regexp -all -line {^istrike\d+ } $spice] [regexp -all -line {^\.meas tran qinj_\d+ } $spice] \
        [regexp -all -line {^\.meas tran bstart_\d+ } $spice] \
        [lsort -unique [regexp -all -inline {xb[0-7]\.} [join [regexp -all -inline -line {^istrike.*$} $spice]]]]
} -result {0 32 32 32 {xb1. xb3. xb5. xb7.}}

test strike-stim-2 {charge into a node holding 0, out of a node holding 1, out of B in both states} -body {
    # word 1 is 0xaa: bit 0 holds 0 (QB1 at VDDM, A at 0), bit 1 holds 1
    list [regexp -line {^istrike0 xdut\.xcol0\.xb1\.qb1 nstrike0 } $spice] \
        [regexp -line {^istrike1 nstrike1 xdut\.xcol1\.xb1\.qb1 } $spice] \
        [regexp -line {^istrike16 nstrike16 xdut\.xcol0\.xb5\.a } $spice] \
        [regexp -line {^istrike17 xdut\.xcol1\.xb5\.a nstrike17 } $spice] \
        [regexp -line {^istrike24 xdut\.xcol0\.xb7\.b nstrike24 } $spice] \
        [regexp -line {^istrike25 xdut\.xcol1\.xb7\.b nstrike25 } $spice]
} -result {1 1 1 1 1 1}

test strike-stim-3 {500 fC: I0 = 500 fC / (164 ps - 50 ps), 50 ps rise, 164 ps fall} -body {
    list [regexp -line {^\.param q_strike=500f i0_strike=\{q_strike/114p\}$} $spice] \
        [regexp -all -line {^istrike\d+ \S+ \S+ EXP\(0 \{i0_strike\} ([0-9.]+)n 50p \1n 164p\)$} $spice]
} -result {1 32}

test strike-stim-4 {write-1 traffic start: A of the struck cells in bits 2 and 6 only, from the probe} -body {
    set cells {}
    foreach {- c} [regexp -all -inline -line {^btraffic_\S+ (\S+)\.a 0 i = \(time > 0 \? 0 : 1m\*\(v\(\1\.a\) - v\(xprobe0\.a\)\)\)$} $spice] {
        lappend cells $c
    }
    list [regexp -all -line {^btraffic} $spice] $cells
} -result {8 {xdut.xcol2.xb1 xdut.xcol6.xb1 xdut.xcol2.xb3 xdut.xcol6.xb3 xdut.xcol2.xb5 xdut.xcol6.xb5 xdut.xcol2.xb7 xdut.xcol6.xb7}}

test strike-stim-5 {start: Q of every cell held, QB1 and QB2 of a stored 0 too, the traffic cells hold 0} -body {
    list [regexp -all -line {^\.ic v\(xdut\.xcol[26]\.xb[1357]\.q\)=0 v\(\S+\.qb1\)=\{vdd\} v\(\S+\.qb2\)=\{vdd\}$} $spice] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d\.q\)=0 v\(xdut\.xcol\d\.xb\d\.qb1\)=\{vdd\} v\(xdut\.xcol\d\.xb\d\.qb2\)=\{vdd\}$} $spice] \
        [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d\.q\)=\{vdd\}$} $spice] \
        [regexp -line {^\.ic v\(xdut\.xcol0\.xb0\.q\)=\{vdd\}$} $spice] \
        [regexp -line {^\.ic v\(xdut\.xcol0\.xb1\.q\)=0 } $spice]
} -result {8 32 32 1 1}

test strike-stim-6 {bit j struck j ns after bit 0, each word read one cycle on (38.5 - j ns after onset)} -body {
    set gaps {}
    foreach {- w first} [regexp -all -inline -line {^\* word (\d): \S+ struck in bit j at ([0-9.]+) \+ j ns$} $spice] tag {qb1 qb2 a b} {
        regexp -line "^read (\\S+) aa $tag\$" $sched -> t
        set onsets {}
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S*xb$w\\.\\S+ \\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        foreach {- o} [regexp -all -inline -line "^istrike\\d+ \\S+ \\S*xb$w\\.\\S+ EXP\\(0 \\S+ (\[0-9.\]+)n " $spice] { lappend onsets $o }
        lappend gaps [format %.1f [expr {$t - $first}]] [format %.1f [expr {$t - [tcl::mathfunc::max {*}$onsets]}]]
    }
    set gaps
} -result {38.5 31.5 38.5 31.5 38.5 31.5 38.5 31.5}

test strike-stim-7 {reads: the struck words before, each once after its strike, all eight after the hold} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set after {}
    foreach {- t byte tag} [regexp -all -inline -line {^read (\S+) (\S+) (\S+)$} $sched] {
        if {$t > $hold} { lappend after $byte $tag }
    }
    list [regexp -all -line {^read \S+ aa pre$} $sched] [regexp -all -line {^figure errors_(qb1|qb2|a|b) pre other \1$} $sched] $after
} -result {4 4 {55 other aa qb1 55 other aa qb2 55 other aa a 55 other aa b}}

test strike-stim-8 {the hold: 100 s with the clock stopped, reads after its end} -body {
    regexp -line {^\.param t_hold=(\S+)n$} $spice -> hold
    set first [lindex [regexp -all -inline -line {^read (\S+) 55 other$} $sched] 1]
    list [expr {$hold == 1e11}] [format %.1f [expr {$first - $hold}]]
} -result {1 269.5}

test strike-stim-9 {drift of A and B over the last tenth of the hold, 90 s to 1 ns before its end} -body {
    set late [lsort -unique [regexp -all -inline {at=\S+} [join [regexp -all -inline -line {^meas tran [ab]_late_\d+ .*$} $drift]]]]
    set end [lsort -unique [regexp -all -inline {at=\S+} [join [regexp -all -inline -line {^meas tran [ab]_end_\d+ .*$} $drift]]]]
    list [regexp -all -line {^let drift_[ab]_\d+ = \(([ab])_end_(\d+) - \1_late_\2\)\*1e3$} $drift] $late $end
} -result {64 at=90000000240.0000n at=100000000239.0000n}

# the drift lines run in ngspice on sources that stand in for the cells' A and B
proc drift_run {name steps} {
    global drift tmp
    set deck "drift test\n"
    set k 0
    foreach node [lsort -unique [regexp -all -inline {xdut\.\S+?\.[ab]\M} $drift]] {
        set wave "0 0.5"
        if {[dict exists $steps $node]} { set wave [dict get $steps $node] }
        append deck "vd[incr k] $node 0 pwl($wave)\n"
    }
    append deck ".tran 1 100.0000003 0 1\n.control\nrun\n.endc\n$drift\n.control\nquit\n.endc\n.end\n"
    set fh [open [file join $tmp $name.sp] w]
    puts $fh $deck
    close $fh
    set log [exec ngspice -b [file join $tmp $name.sp] 2>@1]
    set out {}
    foreach v {drift_a_5 drift_b_5 drift_a_20 drift_b_20 drift_max_mv} {
        if {![regexp -line "^$v = (\\S+)" $log -> x]} { error "$v not printed" }
        lappend out [format %.2f $x]
    }
    set out
}

# A of case 5 (xcol5.xb1) and B of case 20 (xcol4.xb5): a step before the window, one inside
# it, one after the hold
set steps5 {0 0.5 80 0.5 80.001 0.51 95 0.51 95.001 0.513 100.000000245 0.513 100.000000246 0.6}
set steps20 {0 0.5 80 0.5 80.001 0.49 95 0.49 95.001 0.483 100.000000245 0.483 100.000000246 0.4}
test strike-drift-1 {known drifts, +3 mV on A and -7 mV on B, the larger magnitude as the worst} -body {
    drift_run drift1 [dict create xdut.xcol5.xb1.a $steps5 xdut.xcol4.xb5.b $steps20]
} -result {3.00 0.00 0.00 -7.00 7.00}

test strike-drift-2 {the same two drifts the other way round} -body {
    drift_run drift2 [dict create xdut.xcol4.xb5.b $steps5 xdut.xcol5.xb1.a $steps20]
} -result {-7.00 0.00 0.00 3.00 7.00}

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

test strike-drawn-4 {not drawn: the project's own configuration} -body {
    lrange [probes [file join $root signoff revlo.toml]] 0 1
} -result {0 0}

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
