# charge.test -- benches/charge.tcl and benches/charge_netlist.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_charge]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
proc put {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]
    puts -nonewline $fh $text
    close $fh
    return $p
}
proc run {script args} {
    set o [file join $::tmp stdout]
    set e [file join $::tmp stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args > $o 2> $e} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    list $code [slurp $o] [slurp $e]
}
proc fails {r pattern} {
    lassign $r code out err
    if {$code != 1} { return "exit code $code, want 1 (stdout: $out)" }
    if {$out ne ""} { return "stdout not empty: $out" }
    if {![string match $pattern [string trim $err]]} { return "stderr '$err' does not match '$pattern'" }
    return ok
}
# figures printed as name = number -> dict
proc figures {r} {
    lassign $r code out err
    if {$code != 0} { error "exit code $code: $err" }
    set d [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { dict set d $name $value }
    return $d
}

# The test stimulus holds six 20 ns cycles: w 0 aa, r 0, w 1 0f, r 1, w 2 f0, r 1. The window
# runs over cycles 1 to 5. Each block draws a constant current in each cycle: its unit times
# 2^k in cycle k, and 1000 units in cycle 0, outside the window. Block unit: 0.5 uA for the
# timer, and (8 * kind + column + 1) uA for cells, mpb2, prewd and sa (kinds 0 to 3).
set kinds {cells mpb2 prewd sa}
proc unit {block} {
    if {$block eq "timer"} { return 0.5e-6 }
    lassign [split $block _] kind j
    expr {(8 * [lsearch $::kinds $kind] + $j + 1) * 1e-6}
}
set blocks {timer}
for {set j 0} {$j < 8} {incr j} { foreach k $kinds { lappend blocks ${k}_$j } }
proc column {block} { expr {$block eq "timer" ? "i(v.xdut.vtimer)" : "i(v.xdut.v$block)"} }

# A wave of steps: rows at each cycle boundary twice, as ngspice writes a breakpoint. Options:
# scale (block -> factor on its current, the source following), vddm (factor on the source's
# current), order (the blocks in the file's order), negate (blocks whose column alone is
# negated), cycles (how many, from cycle 0).
proc wave {name args} {
    set o [dict merge [dict create scale {} vddm 1.0 order $::blocks negate {} cycles 6] $args]
    dict with o {}
    set header [list time i(vvddm)]
    foreach b $order { lappend header [column $b] }
    set rows [list [join $header]]
    for {set k 0} {$k < $cycles} {incr k} {
        foreach t [list [expr {20e-9 * $k}] [expr {20e-9 * ($k + 1)}]] {
            set sum 0.0
            set row {}
            foreach b $order {
                set i [expr {[unit $b] * ($k ? 2 ** $k : 1000)}]
                if {[dict exists $scale $b]} { set i [expr {$i * [dict get $scale $b]}] }
                set sum [expr {$sum + $i}]
                if {$b in $negate} { set i [expr {-$i}] }
                lappend row [format %.10e $i]
            }
            lappend rows [join [list [format %.10e $t] [format %.10e [expr {-$sum * $vddm}]] {*}$row]]
        }
    }
    put $name [join $rows \n]\n
}

set STIM [file join $cases charge_stim.spice]
set SCHED [file join $cases charge.sched]
set W [wave wave.txt]

# known answers: in pC, unit x 2^k x 20 ns; column 0 reads 0, writes 1, reads 1, writes 0,
# reads 1 in cycles 1 to 5, and column 7 reads 1, writes 0, reads 0, writes 1, reads 0
test charge-1 {each block's charge per cycle kind, the cycles of a kind averaged} -body {
    set f [figures [run charge.tcl $W $STIM $SCHED 20 120]]
    lmap name {col0_cells_read0_pc col0_cells_write1_pc col0_cells_read1_pc col0_cells_write0_pc
               col7_cells_read1_pc col7_cells_write0_pc col7_cells_read0_pc col7_cells_write1_pc
               timer_write_pc timer_read_pc col3_sa_write1_pc col4_sa_write0_pc} {dict get $f $name}
} -result {0.04000 0.08000 0.40000 0.32000 0.32000 0.64000 3.20000 2.56000 0.10000 0.14000 2.24000 2.32000}

test charge-2 {average current over the window: unit x 12.4} -body {
    set f [figures [run charge.tcl $W $STIM $SCHED 20 120]]
    lmap name {timer_avg_ua col0_cells_avg_ua col1_mpb2_avg_ua col7_sa_avg_ua} {dict get $f $name}
} -result {6.2000 12.4000 124.0000 396.8000}

test charge-3 {kinds over the columns: current summed, charge per column and cycle} -body {
    # cells: units 1 to 8 uA, written 1 in cycle 2 (columns 0 to 3) and cycle 4 (4 to 7), so
    # (4 x 10 + 16 x 26) / 8 units; sense amplifiers: units 25 to 32
    set f [figures [run charge.tcl $W $STIM $SCHED 20 120]]
    lmap name {cells_avg_ua cells_write1_pc sa_avg_ua} {dict get $f $name}
} -result {446.4000 1.14000 2827.2000}

test charge-4 {totals: the blocks, the VDDM source, the macro per cycle} -body {
    set f [figures [run charge.tcl $W $STIM $SCHED 20 120]]
    lmap name {blocks_avg_ua vddm_avg_ua blocks_vddm_diff_pct macro_write_pc macro_read_pc} {dict get $f $name}
} -result {6553.4000 6553.4000 0.0000 105.70000 147.98000}

test charge-5 {a window of one read cycle} -body {
    set f [figures [run charge.tcl $W $STIM $SCHED 60 80]]
    list [dict get $f col0_cells_avg_ua] [dict get $f col0_cells_read1_pc] [dict exists $f col0_cells_write1_pc] \
        [dict get $f timer_read_pc] [dict exists $f timer_write_pc]
} -result {8.0000 0.16000 0 0.08000 0}

test charge-6 {the columns of the wave in another order give the same figures} -body {
    set shuffled [wave shuffled.txt order [lreverse $blocks]]
    expr {[run charge.tcl $shuffled $STIM $SCHED 20 120] eq [run charge.tcl $W $STIM $SCHED 20 120]}
} -result 1

test charge-7 {unequal blocks in both orders: each figure follows its own column} -body {
    set up [figures [run charge.tcl [wave up.txt scale {cells_2 3.0}] $STIM $SCHED 20 120]]
    set down [figures [run charge.tcl [wave down.txt scale {sa_2 3.0}] $STIM $SCHED 20 120]]
    list [dict get $up col2_cells_avg_ua] [dict get $up col2_sa_avg_ua] \
        [dict get $down col2_cells_avg_ua] [dict get $down col2_sa_avg_ua]
} -result {111.6000 334.8000 37.2000 1004.4000}

test charge-8 {a VDDM source 0.05% off the blocks passes and shows it} -body {
    dict get [figures [run charge.tcl [wave near.txt vddm 1.0005] $STIM $SCHED 20 120]] blocks_vddm_diff_pct
} -result -0.0500

set n 0
set good [slurp $W]
set gone [put nosa5.txt [regsub -all {i\(v\.xdut\.vsa_5\)} $good {i(v.xdut.vsa_9)}]]
set garbled [put garbled.txt [regsub {^([^\n]*\n[^\n]*\n\S+ )\S+} $good {\1nan}]]
set stim [slurp $STIM]
foreach {what wave stimulus sched from to pattern} [list \
    "a column missing" $gone $STIM $SCHED 20 120 {*no column 'i(v.xdut.vsa_5)'} \
    "a garbled number" $garbled $STIM $SCHED 20 120 {*not a number: 'nan'} \
    "a missing wave" [file join $tmp none.txt] $STIM $SCHED 20 120 {charge: cannot open wave*} \
    "an empty wave" [file join $cases bad_empty.txt] $STIM $SCHED 20 120 {*no header line*} \
    "a wave without a header" [file join $cases bad_noheader.txt] $STIM $SCHED 20 120 {*no header line*} \
    "a VDDM source 0.2% off" [wave far.txt vddm 1.002] $STIM $SCHED 20 120 {*0.200% apart (over 0.1%)} \
    "a block's sign swapped" [wave flipped.txt negate cells_0] $STIM $SCHED 20 120 {*apart (over 0.1%)} \
    "the VDDM source's sign swapped" [wave source.txt vddm -1.0] $STIM $SCHED 20 120 {charge: the VDDM source delivers -6553.4000 uA} \
    "a window past the wave" [wave short.txt cycles 5] $STIM $SCHED 20 120 {*the window 20 to 120 ns is not inside the wave (0 to 100 ns)} \
    "a window that ends before it starts" $W $STIM $SCHED 120 20 {charge: the window must end after it starts*} \
    "a window off the cycles" $W $STIM $SCHED 30 120 {charge: the window's start at 30 ns is not a cycle boundary} \
    "a garbled window" $W $STIM $SCHED 20ns 120 {charge: FROM_NS: not a number: '20ns'} \
    "a missing stimulus" $W [file join $tmp none.spice] $SCHED 20 120 {charge: cannot open stimulus*} \
    "a pin without a source" $W [put nore.spice [regsub -line {^vs_re .*$} $stim {}]] $SCHED 20 120 {*no source for pin re} \
    "a garbled level" $W [put level.spice [string map {{41.1000n {vddl} 61.0000n} {41.1000n 1.8 61.0000n}} $stim]] $SCHED 20 120 {*pin we: level '1.8' is neither 0 nor {vddl}} \
    "an unread stimulus line" $W [put line.spice [regsub -line {^vs_tm .*$} $stim {vs_tm s_tm 0 dc 0}]] $SCHED 20 120 {*cannot read 'vs_tm s_tm 0 dc 0'} \
    "a garbled cell node" $W [put node.spice [string map {xcol6.xb1.q xcol6.xb1_q} $stim]] $SCHED 20 120 {*not a cell node: 'v(xdut.xcol6.xb1_q)={vdd}'} \
    "an idle cycle" $W [put idle.spice [string map {{61.0000n 0 61.1000n {vddl} 81.0000n {vddl} 81.1000n 0} {61.0000n 0 81.1000n 0}} $stim]] $SCHED 20 120 {charge: cycle at 60 ns is an idle cycle, neither a write nor a read} \
    "a read of a word never set" $W [put unset.spice [regsub -line {^vs_a1 .*$} [string map {{81.0000n 0 81.1000n {vddl} 101.0000n 0 101.1000n {vddl}} {81.0000n 0 81.1000n {vddl}}} $stim] {vs_a1 s_a1 0 pwl(0.0000n 0 81.0000n 0 81.1000n {vddl})}]] $SCHED 20 120 {charge: cycle at 100 ns reads word 3 bit 7, which nothing has set} \
    "a pin changing at the clock edge" $W [put edge.spice [string map {{41.0000n 0 41.1000n {vddl} 81.0000n {vddl} 81.1000n 0 101.0000n} {50.0000n 0 50.1000n {vddl} 81.0000n {vddl} 81.1000n 0 101.0000n}} $stim]] $SCHED 20 120 {charge: pin a0 changes at the clock edge at 50 ns} \
    "a missing schedule" $W $STIM [file join $tmp none.sched] 20 120 {charge: cannot open schedule*} \
    "a schedule short of a read" $W $STIM [put short.sched [regsub -line {^read 89.500 .*$} [slurp $SCHED] {}]] 20 120 {charge: the schedule has 0 reads of the cycle at 60 ns} \
    "a schedule that disagrees" $W $STIM [put wrong.sched [string map {{read 129.500 0f} {read 129.500 f0}} [slurp $SCHED]]] 20 120 {charge: the cycle at 100 ns reads 0f, the schedule expects f0} \
    "a garbled schedule" $W $STIM [put garbled.sched [string map {{read 49.500 aa} {read 49.500 a}} [slurp $SCHED]]] 20 120 {*cannot read 'read 49.500 a rd'} \
] {
    test charge-bad-[incr n] "$what fails" -body {
        fails [run charge.tcl $wave $stimulus $sched $from $to] $pattern
    } -result ok
}

test charge-bad-args {wrong argument count fails} -body {
    fails [run charge.tcl $W $STIM $SCHED 20] {usage:*}
} -result ok

# ---- the netlist generator, on the project's own netlists

# Subcircuits of some SPICE files -> dict name -> {ports cards}
proc subckts {paths} {
    set out [dict create]
    foreach path $paths {
        set text [regsub -all -line {^\*\*(\.subckt|\.ends)} [slurp $path] {\1}]
        set cards {}
        foreach line [split $text \n] {
            if {[regexp {^\s*(\*|$)} $line]} continue
            if {[string index $line 0] eq "+"} { lset cards end "[lindex $cards end] [string range $line 1 end]"; continue }
            lappend cards $line
        }
        set name ""
        foreach card $cards {
            set f [regexp -all -inline {\S+} $card]
            if {[string tolower [lindex $f 0]] eq ".subckt"} {
                set name [lindex $f 1]
                set ports {}
                foreach p [lrange $f 2 end] { if {[string match *=* $p]} break; lappend ports $p }
                dict set out $name [list $ports {}]
            } elseif {[string match -nocase .ends* [lindex $f 0]]} {
                set name ""
            } elseif {$name ne ""} {
                dict set out $name [list [lindex [dict get $out $name] 0] [list {*}[lindex [dict get $out $name] 1] $f]]
            }
        }
    }
    return $out
}

# Every device below a subcircuit, its nodes named at the top -> dict path -> {model nodes}.
# Elements other than X instances (the 0 V sources) are listed under their own names.
proc flatten {lib name nodes {prefix ""} {out {}}} {
    lassign [dict get $lib $name] ports cards
    set map [dict create]
    foreach p $ports n $nodes { dict set map [string toupper $p] $n }
    foreach f $cards {
        set elem [lindex $f 0]
        set i 1
        while {$i < [llength $f] && ![string match *=* [lindex $f $i]]} { incr i }
        if {[string match -nocase x* $elem]} {
            set sub [lindex $f $i-1]
            set local [lrange $f 1 $i-2]
        } else {
            set sub [string index $elem 0]
            set local [lrange $f 1 2]
        }
        set top {}
        foreach n $local {
            set u [string toupper $n]
            lappend top [expr {[dict exists $map $u] ? [dict get $map $u] : "$prefix$u"}]
        }
        set path [string tolower $prefix$elem]
        if {[string match -nocase x* $elem] && [dict exists $lib $sub]} {
            set out [flatten $lib $sub $top $path. $out]
        } else {
            if {[dict exists $out $path]} { error "$path twice" }
            dict set out $path [list $sub $top]
        }
    }
    return $out
}

# a path with its column as J
proc generic {path} { regsub {_\d$} [regsub {^xcol\d} $path xcolJ] _J }

set gen [file join $tmp gen]
set leaves [lmap c {revlo_bitcell revlo_prewd revlo_sa revlo_timer revlo_decoder revlo_ls} {file join $root build cells $c.spice}]
set genrun [run charge_netlist.tcl [file join $root build stim power.spice] $gen]
set macro_ports {CLK A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 WE RE TM VREF Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 DONE FAIL FA2 FA1 FA0 VDDM VDDL VSS}

test charge-netlist-1 {the generator runs on the project's netlists} -body {
    set genrun
} -result {0 {} {}}

test charge-netlist-2 {each block's devices on their own supply, every other device as in the macro} -body {
    set new [flatten [subckts [list [file join $gen revlo_macro_charge.spice] {*}$leaves \
        [file join $root spice revlo_bitline.spice]]] revlo_macro_charge $macro_ports]
    set old [flatten [subckts [list [file join $root spice revlo_macro.spice] [file join $root spice revlo_column.spice] \
        {*}$leaves]] revlo_macro $macro_ports]
    set problems {}
    set supplies [dict create]
    dict for {path device} $old {
        if {![dict exists $new $path]} { lappend problems "$path lost"; continue }
        lassign $device model nodes
        lassign [dict get $new $path] newmodel newnodes
        set block ""
        if {[regexp {^xcol(\d)\.(xb\d|xpw|xsa)\.(\S+)$} $path -> j inst device]} {
            set kind [dict get {xpw prewd xsa sa} [expr {[string match xb* $inst] ? "xpw" : $inst}]]
            if {[string match xb* $inst]} { set kind cells }
            if {$inst eq "xpw" && $device eq "xmpb2"} { set kind mpb2 }
            set block "XDUT_${kind}_$j"
        } elseif {[string match xtim.* $path]} {
            set block XDUT_timer
        }
        set want [lmap n $nodes { expr {$n eq "VDDM" && $block ne "" ? [string toupper "VDDM_[string range $block 5 end]"] : $n} }]
        set want [lmap n $want { string map {XDUT_ ""} $n }]
        set got [lmap n $newnodes { regsub {^xcol\d\.xpw\.|^} $n {} }]
        if {$model ne $newmodel} { lappend problems "$path: $newmodel, was $model" }
        if {[string toupper $newnodes] ne [string toupper $want]} { lappend problems "$path: $newnodes, want $want" }
        foreach n [lsort -unique $newnodes] { if {[string match VDDM_* $n]} { dict lappend supplies $n $path } }
    }
    # what the copy adds: the drawn bit-line wiring of each column and the 0 V sources
    set added {}
    dict for {path device} $new {
        if {![dict exists $old $path]} { lappend added [generic $path] }
    }
    set sources {}
    dict for {path device} $new {
        lassign $device model nodes
        if {$model eq "v"} { lappend sources "$path [join $nodes]" }
    }
    list $problems [lsort -unique $added] [llength $sources] [lsort [dict keys $supplies]] \
        [llength [dict get $supplies VDDM_MPB2_3]] [llength [dict get $supplies VDDM_CELLS_3]] \
        [llength [dict get $supplies VDDM_PREWD_3]] [lsearch -inline $sources vmpb2_3*]
} -result {{} {vcells_J vmpb2_J vprewd_J vsa_J vtimer xcolJ.xwire.xcrbl xcolJ.xwire.xcwbl} 33 {VDDM_CELLS_0 VDDM_CELLS_1 VDDM_CELLS_2 VDDM_CELLS_3 VDDM_CELLS_4 VDDM_CELLS_5 VDDM_CELLS_6 VDDM_CELLS_7 VDDM_MPB2_0 VDDM_MPB2_1 VDDM_MPB2_2 VDDM_MPB2_3 VDDM_MPB2_4 VDDM_MPB2_5 VDDM_MPB2_6 VDDM_MPB2_7 VDDM_PREWD_0 VDDM_PREWD_1 VDDM_PREWD_2 VDDM_PREWD_3 VDDM_PREWD_4 VDDM_PREWD_5 VDDM_PREWD_6 VDDM_PREWD_7 VDDM_SA_0 VDDM_SA_1 VDDM_SA_2 VDDM_SA_3 VDDM_SA_4 VDDM_SA_5 VDDM_SA_6 VDDM_SA_7 VDDM_TIMER} 1 40 10 {vmpb2_3 VDDM VDDM_MPB2_3}}

test charge-netlist-3 {nothing below the macro copy is on VDDM but the 0 V sources} -body {
    set new [flatten [subckts [list [file join $gen revlo_macro_charge.spice] {*}$leaves \
        [file join $root spice revlo_bitline.spice]]] revlo_macro_charge $macro_ports]
    set on {}
    dict for {path device} $new {
        if {"VDDM" in [lindex $device 1]} { lappend on [generic $path] }
    }
    lsort -unique $on
} -result {vcells_J vmpb2_J vprewd_J vsa_J vtimer}

test charge-netlist-4 {the stimulus copy: cell nodes hierarchical, every other line kept} -body {
    set old [split [slurp [file join $root build stim power.spice]] \n]
    set new [split [slurp [file join $gen charge.spice]] \n]
    set same 1
    foreach a [lrange $old 1 end] b [lrange $new 1 end] {
        if {[string match .ic* $a]} {
            if {[regsub -all {(xb\d)_} $a {\1.}] ne $b} { set same 0 }
        } elseif {$a ne $b} { set same 0 }
    }
    list $same [regexp -all -line {^\.ic v\(xdut\.xcol\d\.xb\d\.q\)} [join $new \n]] [regexp -all {xb\d_} [join $new \n]]
} -result {1 64 0}

test charge-netlist-5 {a stimulus .ic on a node that is no cell's fails} -body {
    fails [run charge_netlist.tcl [put badic.spice ".ic v(xdut.xls0.n1)=0\n"] [file join $tmp gen2]] \
        {charge_netlist: *not a cell node of the extracted column: 'v(xdut.xls0.n1)=0'}
} -result ok

test charge-netlist-6 {a missing stimulus or no arguments fails} -body {
    list [fails [run charge_netlist.tcl [file join $tmp none.spice] [file join $tmp gen3]] {charge_netlist: cannot open*}] \
        [fails [run charge_netlist.tcl] {charge_netlist: usage:*}]
} -result {ok ok}

# ---- the record, from a run folder of made-up round figures (extraction not current)
set RECORD [file join $cases charge_record]
proc record_of {folder} {
    set md [file join $::tmp record[incr ::records].md]
    list [run charge_record.tcl $folder $md] [expr {[file exists $md] ? [slurp $md] : ""}]
}
# a copy of the case folder, with files added (name text ...) or taken away (name "")
proc folder {args} {
    set dir [file join $::tmp folder[incr ::folders]]
    file copy $::RECORD $dir
    foreach {name text} $args {
        set path [file join $dir $name]
        if {$text eq ""} { file delete $path; continue }
        file mkdir [file dirname $path]
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    return $dir
}

test charge-record-1 {the table by block, each row from its own figures} -body {
    lassign [record_of $RECORD] r md
    list [lindex $r 0] {*}[regexp -all -inline -line {^\| (?:Read timer|Cells|Write driver|Rest|Sense|All)[ ,].*$} $md]
} -result {0 {| Read timer | 5.00 | 0.0800 | 0.0800 | 0.1200 | 0.1200 |} {| Cells (8 a column) | 18.80 | 0.0700 | 0.0500 | 0.0400 | -0.0010 |} {| Write driver output (MPB2) | 82.80 | 0.8500 | 0.0000 | -0.0130 | 0.0000 |} {| Rest of revlo_prewd | 26.80 | 0.0300 | 0.0740 | 0.0750 | 0.0210 |} {| Sense amplifier | 10.80 | 0.0210 | 0.0150 | 0.0140 | 0.0130 |} {| All blocks | 144.20 | | | | |}}

test charge-record-2 {by column, the CPU time, and the totals} -body {
    lassign [record_of $RECORD] r md
    list [regexp -inline -line {^\| 3 \|.*$} $md] [regexp -inline -line {^\| CPU time .*$} $md] \
        [regexp {The blocks sum to 144.20 uA and the bench's own VDDM source gives 144.21 uA \(-0.0069% apart} $md]
} -result {{{| 3 | 2.30 | 10.30 | 3.30 | 1.30 |}} {{| CPU time | 47 s (user and system, the whole command) |}} 1}

test charge-record-3 {a stale extraction: no power figure, and the reason} -body {
    lassign [record_of $RECORD] r md
    regexp -inline {Not run: the drawn column does not match its schematic at this commit[^\n]*} $md
} -result {{Not run: the drawn column does not match its schematic at this commit, so its extraction is not current (`signoff extract signoff/revlo_column.toml revlo_column`: FAIL  revlo_column: the layout does not match the schematic: cap_mim_m3_1: 17 in the layout, 9 in the schematic and more).}}

set EXTRACTED "* The cells of bench power\n* revlo_column, extracted by Magic\n.subckt revlo_column WWL7"
test charge-record-4 {a current extraction: the power bench's figure beside} -body {
    set dir [folder extract.rc 0 power.rc 0 power.cpu "50.2 1.1" power/spec/power/tt_vdd_1.2/post.log "power_read_errors = 0\nivddm_avg_ua = 198.1234" \
        power/spec/power/tt_vdd_1.2/cells.spice $EXTRACTED]
    lassign [record_of $dir] r md
    regexp -inline {[^\n]*from the power bench on[^\n]*} $md
} -result {{198.12 uA from the power bench on the extracted column (`signoff sim signoff/revlo.toml power --corner tt`, 51 s of CPU).}}

test charge-record-5 {a row missed: the figure still, and the miss} -body {
    set dir [folder extract.rc 0 power.rc 1 power.cpu "Command exited with non-zero status 1\n50.2 1.1" power/spec/power/tt_vdd_1.2/post.log "ivddm_avg_ua = 198.0958" \
        power/spec/power/tt_vdd_1.2/cells.spice $EXTRACTED \
        power.log "power tt vdd=1.2: ivddm_avg_ua=198.1\nrow vddm_current, missed: 198.0958 uA (at most 150) at tt vdd=1.2"]
    lassign [record_of $dir] r md
    regexp -inline {[^\n]*from the power bench on[^\n]*} $md
} -result {{198.10 uA from the power bench on the extracted column (`signoff sim signoff/revlo.toml power --corner tt`, 51 s of CPU). signoff sim exited 1: row vddm_current, missed: 198.0958 uA (at most 150) at tt vdd=1.2.}}

test charge-record-6 {a power run on the schematic column is named so} -body {
    set dir [folder extract.rc 0 power.rc 0 power.cpu "50.2 1.1" power/spec/power/tt_vdd_1.2/post.log "ivddm_avg_ua = 130.5" \
        power/spec/power/tt_vdd_1.2/cells.spice "* The cells of bench power\n.subckt revlo_column WWL7"]
    lassign [record_of $dir] r md
    regexp -inline {[^\n]*from the power bench on[^\n]*} $md
} -result {{130.50 uA from the power bench on the schematic column (`signoff sim signoff/revlo.toml power --corner tt`, 51 s of CPU).}}

test charge-record-7 {a failed power bench is said so} -body {
    set dir [folder extract.rc 0 power.rc 1 power.log "power tt vdd=1.2: ngspice: Error: .ic syntax error; see run.log"]
    lassign [record_of $dir] r md
    regexp -inline {The power bench gave no figure[^\n]*} $md
} -result {{The power bench gave no figure (exit 1): power tt vdd=1.2: ngspice: Error: .ic syntax error and more}}

set n 0
foreach {what dir pattern} [list \
    "a missing post log" [folder sim/spec/charge/tt/post.log ""] {charge_record: no charge bench post log*} \
    "a missing figure" [folder sim/spec/charge/tt/post.log [regsub -line {^sa_read0_pc = .*$} [slurp [file join $RECORD sim spec charge tt post.log]] {}]] {charge_record: *: no figure sa_read0_pc} \
    "a garbled figure" [folder sim/spec/charge/tt/post.log [string map {{mpb2_avg_ua = 82.8000} {mpb2_avg_ua = 82.8e}} [slurp [file join $RECORD sim spec charge tt post.log]]]] {charge_record: *mpb2_avg_ua: not a number: '82.8e'} \
    "read errors" [folder sim/spec/charge/tt/post.log [string map {{power_read_errors = 0} {power_read_errors = 2}} [slurp [file join $RECORD sim spec charge tt post.log]]]] {charge_record: *2 read errors*} \
    "a missing CPU time" [folder sim.cpu ""] {charge_record: no charge bench CPU time*} \
    "a garbled CPU time" [folder sim.cpu "46.33"] {charge_record: *not a line of user and system seconds} \
    "no extraction status" [folder extract.rc ""] {charge_record: no extraction status*} \
    "a passed power bench with no figure" [folder extract.rc 0 power.rc 0 power.cpu "50.2 1.1"] {charge_record: the power bench passed and left no figure ivddm_avg_ua} \
    "a garbled power status" [folder extract.rc 0 power.rc "x"] {charge_record: *power.rc: status 'x'} \
] {
    test charge-record-bad-[incr n] "$what fails, and writes no record" -body {
        lassign [record_of $dir] r md
        list [fails $r $pattern] $md
    } -result {ok {}}
}

file delete -force $tmp
cleanupTests
