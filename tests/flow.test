# flow.test -- the report parsers of benches/flow.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_flow]
file delete -force $tmp
file mkdir $tmp

source [file join $root benches flow.tcl]

proc case {name} { file join $::cases $name }

# A report folder as a run's sessions leave it, from the case files given per corner
proc reports {name slow_max slow_min fast_max fast_min {slow_check slow_check.rpt} {fast_check fast_check.rpt}} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    foreach {target source} [list slow.max.rpt $slow_max slow.min.rpt $slow_min fast.max.rpt $fast_max \
                                 fast.min.rpt $fast_min slow.check.rpt $slow_check fast.check.rpt $fast_check] {
        if {$source ne ""} { file copy -force [case $source] [file join $dir $target] }
    }
    return $dir
}

proc figures {args} {
    set o [file join $::tmp stdout]
    set e [file join $::tmp stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches flow.tcl] figures {*}$args > $o 2> $e} msg opts]} {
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

proc fails {r pattern} {
    lassign $r code out err
    if {$code != 1} { return "exit code $code, want 1 (stdout: $out)" }
    if {$out ne ""} { return "stdout not empty: $out" }
    if {![string match $pattern [string trim $err]]} { return "stderr '$err' does not match '$pattern'" }
    return ok
}

proc raises {script pattern} {
    if {![catch {uplevel 1 $script} msg]} { return "no error, returned '$msg'" }
    if {![string match $pattern $msg]} { return "error '$msg' does not match '$pattern'" }
    return ok
}

# ---- slack of one report

test flow-slack-1 {slow setup: the borrowing latch listed first is not the worst} -body {
    format %.4f [flow::worst_slack [case slow_setup.rpt] slow max]
} -result 1.4320

test flow-slack-2 {fast setup: worst listed last} -body {
    format %.4f [flow::worst_slack [case fast_setup.rpt] fast max]
} -result 2.9500

test flow-slack-3 {a borrowing latch counts to its closing edge: max less actual borrow} -body {
    format %.4f [flow::worst_slack [case slow_setup_latch.rpt] slow max]
} -result 5.0700

test flow-slack-4 {a latch that does not borrow: slack to the opening edge plus the max borrow} -body {
    format %.4f [flow::worst_slack [case fast_setup_latch.rpt] fast max]
} -result 19.4296

test flow-slack-5 {negative slack keeps its sign, borrow past its limit counts as reported} -body {
    format %.4f [flow::worst_slack [case fast_setup_violated.rpt] fast max]
} -result -0.3100

test flow-slack-6 {hold: worst listed last} -body {
    format %.4f [flow::worst_slack [case slow_hold.rpt] slow min]
} -result 0.3649

test flow-slack-7 {hold: worst listed first} -body {
    format %.4f [flow::worst_slack [case fast_hold.rpt] fast min]
} -result 0.2729

set n 0
foreach {what file corner kind pattern} {
    "garbled slack"                 slow_setup_garbled.rpt    slow max {*slack: not a number: '1.43x0'}
    "negative slack marked MET"     slow_setup_sign.rpt       slow max {*slack -1.4320 is not MET}
    "borrow without its actual"     slow_setup_half_borrow.rpt slow max {*time borrow without its max and actual}
    "path without slack"            slow_setup_no_slack.rpt   slow max {*a path without slack}
    "no paths"                      slow_setup_no_paths.rpt   slow max {*no paths}
    "hold paths under a setup header" slow_setup_hold_paths.rpt slow max {*'Path Type: min' in a max report}
    "hold report read as setup"     slow_hold.rpt             slow max {*header*is not that of corner slow, max}
    "setup report read as hold"     slow_setup.rpt            slow min {*header*is not that of corner slow, min}
    "other corner's report"         fast_setup.rpt            slow max {*header*is not that of corner slow, max}
    "missing report"                none.rpt                  slow max {cannot open timing report*}
} {
    test flow-slack-bad-[incr n] "$what fails" -body {
        raises [list flow::worst_slack [case $file] $corner $kind] $pattern
    } -result ok
}

# ---- DRC, antennas, Liberty

test flow-drc-1 {an empty DRC report is a clean route} -body {
    flow::drc_count [case drc_clean.rpt]
} -result 0

test flow-drc-2 {three violations} -body {
    flow::drc_count [case drc_three.rpt]
} -result 3

test flow-antenna-1 {clean antenna check} -body {
    flow::antenna_count [case antenna_clean.log]
} -result 0

test flow-antenna-2 {violating nets are counted, not pins} -body {
    flow::antenna_count [case antenna_two.log]
} -result 2

test flow-liberty-1 {each corner's Liberty from the final log} -body {
    dict map {corner lib} [flow::liberty [case final_log.log]] { file tail $lib }
} -result {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}

set n 0
foreach {what script pattern} [list \
    "DRC record without bbox" [list flow::drc_count [case drc_no_bbox.rpt]] {*a violation without its bbox} \
    "garbled DRC report" [list flow::drc_count [case drc_garbled.rpt]] {*unparsed line 'Number of violations = 2'} \
    "missing DRC report" [list flow::drc_count [case none.rpt]] {cannot open DRC report*} \
    "garbled antenna count" [list flow::antenna_count [case antenna_garbled.log]] {*unparsed line '\[INFO ANT-0002\] Found two net violations.'} \
    "log without antenna check" [list flow::antenna_count [case antenna_none.log]] {*no antenna check} \
    "log with one corner" [list flow::liberty [case final_log_slow_only.log]] {*corners 'slow' read, want slow and fast} \
    "missing final log" [list flow::liberty [case none.log]] {cannot open flow log*} \
] {
    test flow-other-bad-[incr n] "$what fails" -body { raises $script $pattern } -result ok
}

# ---- the figures, worst over the corners

test flow-figures-1 {slow worst in setup, fast in hold} -body {
    figures [reports a slow_setup.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt] \
        [case drc_clean.rpt] [case antenna_clean.log]
} -result [list 0 "setup_slack_ns = 1.4320\nhold_slack_ns = 0.2729\nroute_violations = 0\n" {}]

test flow-figures-2 {fast worst in setup, slow in hold, violations added} -body {
    figures [reports b slow_setup.rpt slow_hold_violated.rpt fast_setup_violated.rpt fast_hold.rpt] \
        [case drc_three.rpt] [case antenna_two.log]
} -result [list 0 "setup_slack_ns = -0.3100\nhold_slack_ns = -0.0520\nroute_violations = 5\n" {}]

set n 0
foreach {what dir drc log pattern} [list \
    "unchecked paths" [reports c slow_setup.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt slow_check.rpt fast_check_unclean.rpt] \
        drc_clean.rpt antenna_clean.log {flow: *the constraints leave paths unchecked: Warning: There are 18 output ports*} \
    "missing corner report" [reports d slow_setup.rpt slow_hold.rpt fast_setup.rpt ""] \
        drc_clean.rpt antenna_clean.log {flow: cannot open timing report*fast.min.rpt'} \
    "missing check report" [reports e slow_setup.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt ""] \
        drc_clean.rpt antenna_clean.log {flow: cannot open setup check*slow.check.rpt'} \
    "garbled corner report" [reports f slow_setup_garbled.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt] \
        drc_clean.rpt antenna_clean.log {flow: *slow.max.rpt: slack: not a number: '1.43x0'} \
    "missing DRC report" [reports g slow_setup.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt] \
        none.rpt antenna_clean.log {flow: cannot open DRC report*} \
    "garbled antenna log" [reports h slow_setup.rpt slow_hold.rpt fast_setup.rpt fast_hold.rpt] \
        drc_clean.rpt antenna_garbled.log {flow: *unparsed line*} \
] {
    test flow-figures-bad-[incr n] "$what fails" -body {
        fails [figures $dir [case $drc] [case $log]] $pattern
    } -result ok
}

test flow-run-bad-1 {a run without its odb fails and prints no figure} -body {
    file mkdir [file join $tmp emptyrun]
    set o [file join $tmp stdout]
    set e [file join $tmp stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $root benches flow.tcl] [file join $tmp emptyrun] > $o 2> $e}]} {
        set code [lindex $::errorCode 2]
    }
    set fh [open $e]
    set err [string trim [read $fh]]
    close $fh
    list $code [file size $o] [string match "flow: no '*6_final.odb': the flow has not finished" $err]
} -result {1 0 1}

file delete -force $tmp
cleanupTests
