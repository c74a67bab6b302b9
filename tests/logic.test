# logic.test -- benches/figures.tcl and benches/logic_run.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root benches figures.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_logic]
file delete -force $tmp
file mkdir $tmp

proc parse_error {text names {allowed {}}} {
    if {[catch {figures::parse $text bench $names $allowed} message]} { return $message }
    return "no error"
}

# the logic bench in a folder of its own, as the sign-off run gives it
proc run_logic {args} {
    set env_dir [file join $::tmp run]
    file mkdir $env_dir
    set ::env(SIGNOFF_DIR) $env_dir
    set code [catch {exec [info nameofexecutable] [file join $::root benches logic_run.tcl] {*}$args 2>@1} out]
    unset ::env(SIGNOFF_DIR)
    return [list $code $out]
}

test figures-1 {figures, notes and failed checks} -body {
    figures::parse "note: start\nfailures = 12\n\nfail: a check\nunknown_outputs = 0\n" bench \
        {failures unknown_outputs}
} -result {failures 12 unknown_outputs 0}

test figures-2 {an allowed line passes} -body {
    figures::parse "ERROR: x revlo_model y\noutside = 1\n" bench {outside} {{^ERROR: .*revlo_model}}
} -result {outside 1}

test figures-3 {notes in order} -body {
    figures::notes "fail: one\nfailures = 2\nnote: two\n"
} -result {{fail: one} {note: two}}

set n 0
foreach {what text pattern} {
    "unparsed line"   "failures = 0\nunknown_outputs = 0\nsomething else\n" {bench:3: unparsed line: 'something else'}
    "Icarus error"    "ERROR: x.sv:1: boom\nfailures = 0\nunknown_outputs = 0\n" {bench:1: unparsed line: 'ERROR: x.sv:1: boom'}
    "missing figure"  "failures = 0\n" {bench: no figure 'unknown_outputs'}
    "empty output"    "" {bench: no figure 'failures'}
    "printed twice"   "failures = 0\nfailures = 1\nunknown_outputs = 0\n" {bench:2: failures printed twice}
    "not a count"     "failures = 1.5\nunknown_outputs = 0\n" {bench:1: failures is not a count: '1.5'}
    "negative"        "failures = -1\nunknown_outputs = 0\n" {bench:1: failures is not a count: '-1'}
    "unknown figure"  "failures = 0\nunknown_outputs = 0\nchecks = 3\n" {bench:3: unknown figure 'checks'}
} {
    test figures-bad-[incr n] "$what fails" -body {
        parse_error $text {failures unknown_outputs}
    } -result $pattern
}

test logic-1 {the bench on the test table passes} -body {
    run_logic
} -result {0 {failures = 0
unknown_outputs = 0}}

# With no read margin every read is unknown: the bench counts failures and still exits 0.
test logic-2 {a table with no margin fails checks, not the bench} -body {
    set fh [open [file join $cases test params.txt]]
    set text [read $fh]
    close $fh
    regsub -all -line {^(point( \S+){8}) \S+ \S+} $text {\1 -5.0 -5.0} text
    set path [file join $::tmp nomargin.txt]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    lassign [run_logic $path] code out
    list $code [regexp -line {^failures = ([1-9][0-9]*)$} $out] [regexp -line {^unknown_outputs = 0$} $out]
} -result {0 1 1}

test logic-bad-1 {a garbled table fails the bench with no figure} -body {
    lassign [run_logic [file join $cases bad_number.txt]] code out
    list $code [string match {*logic: vvp failed on logic_tb*not a number: '1.0x'*} $out] \
        [regexp {failures =} $out]
} -result {1 1 0}

test logic-bad-2 {a missing table fails the bench} -body {
    lassign [run_logic [file join $cases none.txt]] code out
    list $code [string match {*cannot open the parameter table*} $out]
} -result {1 1}

test logic-bad-3 {too many arguments} -body {
    lassign [run_logic a b] code out
    list $code [string match {logic: usage: tclsh logic_run.tcl ?PARAMS?*} $out]
} -result {1 1}

file delete -force $tmp
cleanupTests
