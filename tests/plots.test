# Tests of the readers of benches/plots.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plots]
set spec [file join $cases spec]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_plots]
file delete -force $tmp
file mkdir $tmp
source [file join $root benches plots.tcl]

proc near {got want tol} {
    if {[llength $got] != [llength $want]} { return "got '$got', want '$want'" }
    foreach g $got w $want {
        if {abs($g - $w) > $tol} { return "got '$got', want '$want' +- $tol" }
    }
    return ok
}

# A copy of the case spec folder to break.
set copies 0
proc copy {} {
    set dir [file join $::tmp spec[incr ::copies]]
    file copy $::spec $dir
    return $dir
}

proc put {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc edit {path from to} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} { error "'$from' not in $path" }
    put $path [string map [list $from $to] $text]
}

proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches plots.tcl] {*}$args \
                    > [file join $::tmp stdout] 2> [file join $::tmp stderr]} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    set fh [open [file join $::tmp stderr]]
    set err [read $fh]
    close $fh
    return [list $code [string trim $err]]
}

# model access

test plots-access-1 {access is t_sae + t_sense + t_shift, per VDDL, sorted by VDDM} -body {
    set lines [plots::access [plots::params [file join $spec model tt params.txt]]]
    list [dict keys $lines] [near [dict get $lines 1.62] {1.14 3.75 1.2 3.125} 1e-9] \
        [near [dict get $lines 1.98] {1.14 3.0 1.2 2.375} 1e-9]
} -result {{1.62 1.98} ok ok}

test plots-access-2 {columns found by name, not by place} -body {
    set lines [plots::access [plots::params [file join $spec model ss params.txt]]]
    list [near [dict get $lines 1.62] {1.14 4.75} 1e-9] [near [dict get $lines 1.98] {1.14 3.75} 1e-9]
} -result {ok ok}

test plots-access-3 {a missing column is named} -body {
    set dir [copy]
    edit [file join $dir model ss params.txt] " t_sense_ns" " t_sense"
    plots::access [plots::params [file join $dir model ss params.txt]]
} -returnCodes error -match glob -result {*/model/ss/params.txt: no column 't_sense_ns'*}

test plots-params-1 {a non-number fails with file and line} -body {
    set dir [copy]
    edit [file join $dir model tt params.txt] "1.25 0.375" "1.25 0.375ns"
    plots::params [file join $dir model tt params.txt]
} -returnCodes error -match glob -result {*/model/tt/params.txt:4: not a number: '0.375ns'}

test plots-params-2 {a short point line fails} -body {
    set dir [copy]
    edit [file join $dir model tt params.txt] "6.0 5.0 270.0" "6.0 270.0"
    plots::params [file join $dir model tt params.txt]
} -returnCodes error -match glob -result {*/model/tt/params.txt:6: point has 10 values, columns line has 11}

test plots-params-3 {an unknown line fails} -body {
    set dir [copy]
    edit [file join $dir model tt params.txt] "strike_window_ns" "strike_windw_ns"
    plots::params [file join $dir model tt params.txt]
} -returnCodes error -match glob -result {*/model/tt/params.txt:8: unknown line: *}

test plots-params-4 {a missing file} -body {
    plots::params [file join $spec model ff params.txt]
} -returnCodes error -match glob -result {*/model/ff/params.txt: no such file}

# command.log and header.spice

test plots-log-1 {the exact key, not one it begins} -body {
    plots::logvalue [file join $spec model tt command.log] tr_access_ns
} -result 3.9

test plots-log-2 {read margin, not the read-1 or read-0 margin} -body {
    list [plots::logvalue [file join $spec margin ss_vdd_1.14_sample_2 command.log] read_margin_mv] \
        [plots::logvalue [file join $spec margin ss_vdd_1.14_sample_2 command.log] write_slack_ns]
} -result {160.0 3.5}

test plots-log-3 {a garbled value fails with file and line} -body {
    set dir [copy]
    edit [file join $dir margin ss_vdd_1.14_sample_2 command.log] "write_slack_ns = 3.5" "write_slack_ns = nan"
    plots::logvalue [file join $dir margin ss_vdd_1.14_sample_2 command.log] write_slack_ns
} -returnCodes error -match glob -result {*/ss_vdd_1.14_sample_2/command.log:6: not a number: 'nan'}

test plots-log-4 {a missing key fails} -body {
    plots::logvalue [file join $spec model tt command.log] tr_write_ns
} -returnCodes error -match glob -result {*/model/tt/command.log: no tr_write_ns line}

test plots-log-5 {a repeated key fails} -body {
    set dir [copy]
    edit [file join $dir model tt command.log] "tr_rwl_ns = 0.9" "tr_access_ns = 0.9"
    plots::logvalue [file join $dir model tt command.log] tr_access_ns
} -returnCodes error -match glob -result {*/model/tt/command.log:2: second tr_access_ns line*}

test plots-header-1 {vdd, not vddl} -body {
    plots::header_param [file join $spec model tt header.spice] vdd
} -result 1.2

# corners

test plots-model-1 {corners in order, _vdd_ folders left out, marker where a log is} -body {
    set model [plots::model $spec]
    set corners [dict get $model corners]
    list [dict keys $corners] [dict get $model skipped] [dict get $corners tt mark] \
        [dict get $corners ss mark] [string match *command.log* [dict get $corners ss note]]
} -result {{tt ss} tt_vdd_1.14 {1.2 3.9} {} 1}

test plots-model-2 {a log without a header fails} -body {
    set dir [copy]
    file delete [file join $dir model tt header.spice]
    plots::model $dir
} -returnCodes error -match glob -result {*/model/tt/header.spice: no such file}

test plots-model-3 {a params.txt of another corner fails} -body {
    set dir [copy]
    edit [file join $dir model ss params.txt] "corner ss" "corner tt"
    plots::model $dir
} -returnCodes error -match glob -result {*/model/ss/params.txt: corner tt in folder ss}

test plots-model-4 {a corner without its second VDDL fails} -body {
    set dir [copy]
    edit [file join $dir model ss params.txt] "point 1.98 1.14" "point 1.8 1.14"
    plots::model $dir
} -returnCodes error -match glob -result {*/model/ss/params.txt: no points at VDDL 1.98 V}

# margin samples

test plots-margins-1 {samples in order, mean and sample sigma} -body {
    set m [plots::margins $spec]
    list [dict get $m prefix] [dict get $m count] [dict get $m read] [dict get $m write] \
        [near [dict get $m read_stats] {160.0 10.0} 1e-9] \
        [near [dict get $m write_stats] {3.6666667 0.7637626} 1e-6]
} -result {ss_vdd_1.14 3 {150.0 160.0 170.0} {3.0 3.5 4.5} ok ok}

test plots-margins-2 {a missing sample folder fails} -body {
    set dir [copy]
    file delete -force [file join $dir margin ss_vdd_1.14_sample_2]
    plots::margins $dir
} -returnCodes error -match glob -result {*/ss_vdd_1.14_sample_2: no such folder*}

test plots-margins-3 {fewer samples than the sign-off counted fails} -body {
    set dir [copy]
    file delete -force [file join $dir margin ss_vdd_1.14_sample_3]
    plots::margins $dir
} -returnCodes error -match glob -result {*/values.csv:4: read_margin_mean is of 3 samples, * holds 2}

test plots-margins-4 {a mean other than the sign-off's fails} -body {
    set dir [copy]
    edit [file join $dir values.csv] ",160.0,mV" ",80.0,mV"
    plots::margins $dir
} -returnCodes error -match glob -result {*/values.csv:4: read_margin_mean is 80.0, the samples' mean is 160.0}

test plots-margins-5 {a missing command.log fails} -body {
    set dir [copy]
    file delete [file join $dir margin ss_vdd_1.14_sample_3 command.log]
    plots::margins $dir
} -returnCodes error -match glob -result {*/ss_vdd_1.14_sample_3/command.log: no such file}

test plots-values-1 {a quoted field keeps its comma} -body {
    lrange [lindex [plots::values [file join $spec values.csv]] 2] 1 end
} -result {read_margin_mean {ss vdd=1.14, mean of 3 samples} 160.0 mV schematic}

# strike table: column c holds c/10 V plus 1 mV a nanosecond

test plots-strike-1 {struck node and Q of each case, up to 20 ns} -body {
    set w [plots::strike [file join $spec model ss strike.txt] 20e-9]
    list [dict keys $w] [near [dict get $w qb2 0 struck] {0 0.7 1e-9 0.701 2e-9 0.702 2e-9 0.702 5e-9 0.705 2e-8 0.72} 1e-12] \
        [near [dict get $w b 1 q] {0 1.4 1e-9 1.401 2e-9 1.402 2e-9 1.402 5e-9 1.405 2e-8 1.42} 1e-12]
} -result {{qb1 qb2 a b} ok ok}

test plots-strike-2 {a missing column is named with the header line} -body {
    set dir [copy]
    edit [file join $dir model ss strike.txt] "v(xas0.xc.q)" "v(xas0.xc.qb)"
    plots::strike [file join $dir model ss strike.txt] 20e-9
} -returnCodes error -match glob -result {*/model/ss/strike.txt:1: no column 'v(xas0.xc.q)'}

test plots-strike-3 {a garbled row fails with file and line} -body {
    set dir [copy]
    edit [file join $dir model ss strike.txt] "5.00000000e-09   1.05" "5.00000000e-09   1.0x5"
    plots::strike [file join $dir model ss strike.txt] 20e-9
} -returnCodes error -match glob -result {*/model/ss/strike.txt:6: not a number: '1.0x5*'}

test plots-strike-4 {a table that stops before 20 ns fails} -body {
    plots::strike [file join $spec model ss strike.txt] 50e-9
} -returnCodes error -match glob -result {*/model/ss/strike.txt: table ends at 40 ns, before 50 ns}

# the command stops on bad input before it draws

test plots-command-1 {a missing spec folder} -body {
    run [file join $tmp nothing] [file join $tmp out1]
} -match glob -result {1 {plots: */nothing: no such folder}}

test plots-command-2 {a garbled line, nothing drawn} -body {
    set dir [copy]
    edit [file join $dir model tt params.txt] "corner tt" "corner"
    list {*}[run $dir [file join $tmp out2]] [file exists [file join $tmp out2]]
} -match glob -result {1 {plots: */model/tt/params.txt:2: garbled corner line: 'corner'} 0}

cleanupTests
file delete -force $tmp
