# Critical charge of the bitcell's strike cases, by bisection on the cell bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches wave.tcl]
source [file join $root benches ng.tcl]
source [file join $root benches records.tcl]

namespace eval critical {
    variable cases {qb1s1 qb1s0 qb2s1 qb2s0 as1 as0 bs1 bs0 qb1t0 qb2t0 at0 bt0}
    variable program signoff
    variable config signoff/revlo.toml
}

# critical::search judge cases lo hi tol -> dict runs N, cases {CASE {state low high}}
#
# judge is a command prefix called with a dict of case and charge (whole fC), once a run. It
# returns a dict of case and 1 when the case read wrong, 0 when right. Each run holds every
# unfinished case at the midpoint of its own bracket, until every bracket is tol wide or less.
# The ends are run only for a case that never left them: at hi for one that never read wrong,
# at lo for one that never read right, and every other case stands at lo in that run, where it
# must read right. state is "found" (wrong at high, right at low) or "above" (right at hi).
proc critical::search {judge cases lo hi tol} {
    foreach {name value} [list lo $lo hi $hi tol $tol] {
        if {![string is integer -strict $value] || $value < 0} {
            error "charge search: $name must be a whole number of fC, got '$value'"
        }
    }
    if {$tol < 1 || $lo + $tol >= $hi} {
        error "charge search: want tol of 1 fC or more and lo + tol < hi, got $lo $hi $tol"
    }
    if {[llength $cases] == 0} { error "charge search: no cases" }
    if {[llength [lsort -unique $cases]] != [llength $cases]} { error "charge search: a case is named twice" }

    foreach c $cases {
        dict set low $c $lo
        dict set high $c $hi
        dict set seen $c {}
    }
    set runs 0

    # Integer midpoints leave at most half the bracket, rounded up, so the run count is known.
    set steps 0
    for {set w [expr {$hi - $lo}]} {$w > $tol} {set w [expr {($w + 1) / 2}]} { incr steps }

    # bisection
    while {1} {
        set charges {}
        foreach c $cases {
            set l [dict get $low $c]
            set h [dict get $high $c]
            if {$h - $l > $tol} { dict set charges $c [expr {($l + $h) / 2}] }
        }
        if {[dict size $charges] == 0} break
        if {$runs >= $steps} { error "charge search: brackets still open after $runs runs" }
        set verdict [critical::Judge $judge $charges]
        incr runs
        dict for {c q} $charges {
            if {[dict get $verdict $c]} {
                dict set high $c $q
                dict lappend seen $c wrong
            } else {
                dict set low $c $q
                dict lappend seen $c right
            }
        }
    }

    # ends never left
    set charges {}
    set need 0
    foreach c $cases {
        set s [dict get $seen $c]
        if {"wrong" ni $s} {
            dict set charges $c $hi
            incr need
        } else {
            dict set charges $c $lo
            if {"right" ni $s} { incr need }
        }
    }
    set state {}
    foreach c $cases { dict set state $c found }
    if {$need} {
        set verdict [critical::Judge $judge $charges]
        incr runs
        dict for {c q} $charges {
            set wrong [dict get $verdict $c]
            if {$q == $lo && $wrong} {
                error "charge search: case $c reads wrong at $lo fC"
            }
            if {$q == $hi && !$wrong} { dict set state $c above }
        }
    }

    set out {}
    foreach c $cases {
        dict set out $c [dict create state [dict get $state $c] low [dict get $low $c] high [dict get $high $c]]
    }
    return [dict create runs $runs cases $out]
}

proc critical::Judge {judge charges} {
    set verdict [{*}$judge $charges]
    if {[catch {dict size $verdict}]} { error "charge search: the judge gave no dict: '$verdict'" }
    dict for {c q} $charges {
        if {![dict exists $verdict $c]} { error "charge search: no verdict for case $c at $q fC" }
        set v [dict get $verdict $c]
        if {$v ni {0 1}} { error "charge search: verdict '$v' for case $c at $q fC is not 0 or 1" }
    }
    return $verdict
}

# critical::least found -> {case high}, the case with the lowest critical charge, or {} when
# every case is above the range
proc critical::least {found} {
    set best {}
    dict for {c r} $found {
        if {[dict get $r state] ne "found"} continue
        if {$best eq "" || [dict get $r high] < [lindex $best 1]} {
            set best [list $c [dict get $r high]]
        }
    }
    return $best
}

# critical::read_log path cases -> dict of case and what it got wrong: read, state, both or none
#
# The deck's rule: a case that stores 1 reads right when RBL is above VREF and Q ends above
# VDDM/2, one that stores 0 when both are below. The stored bit is the name's last digit.
proc critical::read_log {path cases} {
    if {[catch {open $path r} fh]} { error "cannot open run log '$path': $fh" }
    set text [read $fh]
    close $fh

    set names {vref vh}
    foreach c $cases { lappend names rbl_$c qend_$c }
    set found {}
    set done 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp $ng::fatal $line]} { error "$path:$lineno: ngspice: '[string trim $line]'" }
        if {[regexp {^ngspice-\S+ done$} [string trim $line]]} { set done 1 }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*)$} $line -> name rest]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} { error "$path:$lineno: $name printed twice" }
        set value [lindex [split [string trim $rest]] 0]
        if {![wave::IsNumber $value]} { error "$path:$lineno: $name is not a number: '$value'" }
        dict set found $name [expr {double($value)}]
    }
    if {!$done} { error "$path: ngspice did not finish (no 'done' line)" }
    foreach name $names {
        if {![dict exists $found $name]} { error "$path: no value for $name" }
    }

    set vref [dict get $found vref]
    set vh [dict get $found vh]
    set out {}
    foreach c $cases {
        set rbl [dict get $found rbl_$c]
        set qend [dict get $found qend_$c]
        switch -- [string index $c end] {
            1 { set ok [list [expr {$rbl > $vref}] [expr {$qend > $vh}]] }
            0 { set ok [list [expr {$rbl < $vref}] [expr {$qend < $vh}]] }
            default { error "case $c: its name does not end in the stored bit" }
        }
        set wrong {}
        if {![lindex $ok 0]} { lappend wrong read }
        if {![lindex $ok 1]} { lappend wrong state }
        dict set out $c $wrong
    }
    return $out
}

# critical::child_cpu -> CPU seconds of every child waited for so far
proc critical::child_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
            error "cannot read the clock tick rate: $ticks"
        }
    }
    if {[catch {open /proc/self/stat r} fh]} { error "cannot read /proc/self/stat: $fh" }
    set stat [read $fh]
    close $fh
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    lassign [lrange $fields 13 14] cutime cstime
    if {![string is integer -strict $cutime] || ![string is integer -strict $cstime]} {
        error "unparsed /proc/self/stat: '$stat'"
    }
    return [expr {double($cutime + $cstime) / $ticks}]
}

# critical::run_deck corner vdd folder charges -> dict log, netlists, header
#
# One run of the cell bench through signoff at the corner, VDDM at vdd, each case at its charge.
proc critical::run_deck {corner vdd folder charges} {
    variable program
    variable config
    global root
    set command [list {*}$program sim $config cell --corner $corner --at vdd=$vdd -j 1 --out $folder]
    dict for {c q} $charges { lappend command --at q_$c=${q}f }
    set status [catch {exec {*}$command </dev/null 2>@1} out]
    file mkdir $folder
    set fh [open [file join $folder signoff.out] w]
    puts $fh [join $command]
    puts $fh $out
    close $fh
    if {$status} {
        error "signoff sim failed at $corner ([join [lrange [split $out \n] end-2 end] { / }])"
    }
    set logs [glob -nocomplain -directory [file join $folder spec cell] */run.log]
    if {[llength $logs] != 1} {
        error "$folder: want one spec/cell/*/run.log, found [llength $logs]"
    }
    set log [lindex $logs 0]

    set deck [file join [file dirname $log] run.sp]
    if {[catch {open $deck r} fh]} { error "cannot open the run's deck: $fh" }
    set header [string trim [gets $fh]]
    close $fh
    if {![regexp {^\* (run at .*)$} $header -> header]} {
        error "$deck: first line is not signoff's run header: '$header'"
    }

    set netlists {}
    foreach f [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        if {![regexp {^(.+)\.([a-z]+)\.spice$} [file tail $f] -> cell kind]} {
            error "$f: netlist name is not CELL.KIND.spice"
        }
        lappend netlists $cell $kind
    }
    if {[llength $netlists] == 0} { error "$folder: no netlists" }
    return [dict create log $log netlists $netlists header $header]
}

# critical::corner corner vdd folder lo hi tol -> the search's dict with cpu, header, netlists
proc critical::corner {corner vdd folder lo hi tol} {
    variable cases
    variable runinfo {}
    variable reasons {}
    variable count 0
    file delete -force $folder
    set cpu0 [critical::child_cpu]
    set result [critical::search [list critical::DeckJudge $corner $vdd $folder] $cases $lo $hi $tol]
    dict set result cpu [expr {[critical::child_cpu] - $cpu0}]

    # what each case got wrong at its critical charge
    foreach c $cases {
        set r [dict get $result cases $c]
        set wrong {}
        if {[dict get $r state] eq "found"} { set wrong [dict get $reasons "$c [dict get $r high]"] }
        dict set result cases $c wrong $wrong
    }
    dict set result header [dict get $runinfo header]
    dict set result netlists [dict get $runinfo netlists]
    return $result
}

proc critical::DeckJudge {corner vdd folder charges} {
    variable count
    variable runinfo
    variable reasons
    variable cases
    incr count
    # a case outside this run's list stands at 0 fC, never at the deck's own 500 fC
    set all {}
    foreach c $cases {
        dict set all $c [expr {[dict exists $charges $c] ? [dict get $charges $c] : 0}]
    }
    set run [critical::run_deck $corner $vdd [file join $folder run$count] $all]
    foreach key {header netlists} {
        if {$runinfo ne "" && [dict get $runinfo $key] ne [dict get $run $key]} {
            error "$corner run $count: $key '[dict get $run $key]' differs from the first run's\
                   '[dict get $runinfo $key]'"
        }
    }
    set runinfo $run
    set verdict {}
    set text {}
    dict for {c wrong} [critical::read_log [dict get $run log] $cases] {
        set q [dict get $all $c]
        dict set verdict $c [expr {[llength $wrong] > 0}]
        dict set reasons "$c $q" $wrong
        lappend text "$c $q [expr {[llength $wrong] ? "wrong ([join $wrong { and }])" : {right}}]"
    }
    puts "$corner run $count: [join $text {, }]"
    return $verdict
}

# node, start and stored bit of a case name
proc critical::describe {c} {
    if {![regexp {^(qb1|qb2|a|b)([st])([01])$} $c -> node start bit]} { error "unknown case '$c'" }
    set node [string toupper $node]
    return [list $node [expr {$start eq "s" ? "hold" : "write-1 traffic"}] $bit]
}

proc critical::cell_text {r} {
    if {[dict get $r state] eq "above"} {
        return [list "above [dict get $r high]" "right at [dict get $r high]" ""]
    }
    return [list [dict get $r high] "[dict get $r low] to [dict get $r high]" [join [dict get $r wrong] " and "]]
}

proc critical::record {path command corners results vdd lo hi tol} {
    global root
    variable cases
    variable config
    set head [records::git $root rev-parse --short HEAD]
    if {$head eq ""} { error "cannot read the commit" }
    if {[records::git $root status --porcelain --untracked-files=no] ne ""} {
        append head " with uncommitted changes"
    }

    lappend lines "# Critical charge of the bitcell" ""
    lappend lines "This file is generated by `make critical-charge` (benches/critical_charge.tcl) and is\
                   committed with its generator." ""
    lappend lines "| | |" "|---|---|"
    lappend lines "| command | `$command` |"
    lappend lines "| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |"
    lappend lines "| run at | commit $head |"
    foreach corner $corners {
        set r [dict get $results $corner]
        set kinds {}
        dict for {cell kind} [dict get $r netlists] { dict lappend kinds $kind $cell }
        set text {}
        dict for {kind cells} $kinds { lappend text "$kind of [join $cells {, }]" }
        lappend lines "| corner $corner | [dict get $r header]; [join $text {; }];\
                       [dict get $r runs] runs, [format %.0f [dict get $r cpu]] s CPU |"
    }
    lappend lines ""
    lappend lines "Each case is one struck cell of the cell bench (benches/cell.sp), run through\
                   `signoff sim $config cell --corner C --at vdd=$vdd` with one\
                   `--at q_CASE=Qf` a case, so the corner's own models, options,\
                   temperature and VDDL apply. The strike\
                   is the bench's double exponential (50 ps rise, 164 ps fall, at 2 ns). A case reads\
                   wrong when the read one cycle after the strike is wrong (RBL against VREF = VDDM -\
                   0.15 V) or Q has crossed VDDM/2 by the end of the 1 ms hold. The charge is bisected\
                   in whole fC between $lo and $hi fC until every bracket is $tol fC wide or less, and\
                   every unfinished case sits at its own midpoint in each run. The CPU time is that of the\
                   signoff sim processes with their ngspice runs, one at a time."
    lappend lines ""
    lappend lines "The critical charge is the least charge found to read wrong, and the bracket runs from\
                   the largest charge found to read right. Wrong by gives what failed at the critical\
                   charge: the read one cycle after the strike, or the state (Q at the end of the hold). We assume\
                   that a case that reads wrong at some charge reads wrong at every larger one. A case\
                   still right at $hi fC is given as above $hi."
    lappend lines ""

    set row "| case | node | start | stored |"
    set rule "|---|---|---|---|"
    foreach corner $corners {
        append row " $corner (fC) | $corner bracket (fC) | $corner wrong by |"
        append rule "---|---|---|"
    }
    lappend lines $row $rule
    foreach c $cases {
        lassign [critical::describe $c] node start bit
        set row "| $c | $node | $start | $bit |"
        foreach corner $corners {
            lassign [critical::cell_text [dict get $results $corner cases $c]] value bracket wrong
            append row " $value | $bracket | $wrong |"
        }
        lappend lines $row
    }
    lappend lines ""
    foreach corner $corners {
        set least [critical::least [dict get $results $corner cases]]
        if {$least eq ""} {
            lappend lines "At $corner every case reads right at $hi fC."
        } else {
            lappend lines "At $corner the least critical charge is [lindex $least 1] fC ([lindex $least 0])."
        }
    }
    records::write $path $lines
}

proc critical::main {argv} {
    global root
    set corners {ss ff}
    set vdd 1.14
    set lo 0
    set hi 2000
    set tol 25
    set command "tclsh benches/critical_charge.tcl [join $argv]"
    while {[string match -* [lindex $argv 0]]} {
        if {[llength $argv] < 2} { error "option [lindex $argv 0] has no value" }
        set argv [lassign $argv option value]
        switch -- $option {
            -corners { set corners $value }
            -vdd { set vdd $value }
            -command { set command $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $argv] != 2} {
        error "usage: tclsh critical_charge.tcl ?-corners LIST? ?-vdd V? ?-command TEXT? FOLDER RECORD"
    }
    lassign $argv folder record
    if {![string is double -strict $vdd] || $vdd <= 0} { error "not a supply: '$vdd'" }
    if {[llength $corners] == 0} { error "no corners" }
    set folder [file normalize $folder]
    set record [file normalize $record]

    cd $root
    set results {}
    foreach corner $corners {
        set r [critical::corner $corner $vdd [file join $folder $corner] $lo $hi $tol]
        dict set results $corner $r
        dict for {c x} [dict get $r cases] {
            lassign [critical::cell_text $x] value bracket wrong
            puts "$corner $c: $value fC ($bracket[expr {$wrong eq "" ? "" : ", wrong by $wrong"}])"
        }
        puts [format "%s: %d runs, %.1f s CPU" $corner [dict get $r runs] [dict get $r cpu]]
    }
    critical::record $record $command $corners $results $vdd $lo $hi $tol
    puts "record = $record"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {critical::main $argv} message]} {
        puts stderr "critical_charge: $message"
        exit 1
    }
}
