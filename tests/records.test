# records.test -- benches/march_sweep.tcl and benches/strike_campaign.tcl on test tables

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_records]
file delete -force $tmp
file mkdir $tmp

proc run {script args} {
    set code [catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args 2>@1} out]
    return [list $code $out]
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# A folder of corner tables: name and table file, in pairs.
proc corners {folder args} {
    set dir [file join $::tmp $folder]
    foreach {corner source} $args {
        file mkdir [file join $dir $corner]
        file copy -force $source [file join $dir $corner params.txt]
    }
    return $dir
}

set SMALL [file join $cases small.txt]
set record [file join $tmp record.md]

# small.txt covers VDDM 1.14 to 1.54 V and VDDL 1.62 to 1.98 V
test sweep-1 {pass inside the table, outside beyond it} -body {
    set dir [corners sweep1 small $SMALL]
    lassign [run march_sweep.tcl -vddm {1.08 1.14 1.54 1.60} -vddl {1.62 1.98} $dir $record] code out
    set text [slurp $record]
    list $code $out [regexp {\| 1.08 \| outside \| outside \|} $text] \
        [regexp {\| 1.14 \| pass \| pass \|} $text] [regexp {\| 1.60 \| outside \| outside \|} $text] \
        [regexp {## Failures\n\nNone.} $text] [regexp {not a measured corner} $text]
} -result [list 0 "points_pass = 4\npoints_outside = 4\npoints_failed = 0\nrecord = $record" 1 1 1 1 1]

# With no read-1 margin at VDDM 1.14 V the first r1 of up(r1,w0) fails at word 0.
test sweep-2 {failures listed as they fell, in two corners} -body {
    set text [slurp $SMALL]
    set low [file join $tmp low.txt]
    set fh [open $low w]
    puts -nonewline $fh [string map {"150.0 100.0" "150.0 -20.0"} $text]
    close $fh
    set dir [corners sweep2 good $SMALL low $low]
    lassign [run march_sweep.tcl -vddm {1.14 1.54} -vddl {1.62 1.98} $dir $record] code out
    set text [slurp $record]
    list $code [lindex [split $out \n] 0] [regexp {## Corner good\n\n[^#]*\| 1.14 \| pass \| pass \|} $text] \
        [regexp {\| low \| 1.14 \| 1.62 \| FAIL, FA 0 \|\n\| low \| 1.14 \| 1.98 \| FAIL, FA 0 \|} $text]
} -result {0 {fail: low 1.14 1.62: FAIL, FA 0} 1 1}

test sweep-3 {a folder run again at one row's supply is not a corner} -body {
    set dir [corners sweep3 ss $SMALL ss_vdd_1.14 $SMALL]
    lassign [run march_sweep.tcl -vddm {1.14} -vddl {1.62} $dir $record] code out
    set text [slurp $record]
    list $code $out [regexp {## Corner ss\n} $text] [regexp {ss_vdd} $text]
} -result [list 0 "points_pass = 1\npoints_outside = 0\npoints_failed = 0\nrecord = $record" 1 0]

test sweep-bad-1 {a missing folder fails} -body {
    lassign [run march_sweep.tcl [file join $tmp none] $record] code out
    list $code [string match {march_sweep: no folder *} $out]
} -result {1 1}

test sweep-bad-2 {a folder with no CORNER/params.txt fails} -body {
    file mkdir [file join $tmp empty tt]
    lassign [run march_sweep.tcl [file join $tmp empty] $record] code out
    list $code [string match {march_sweep: no CORNER/params.txt under *} $out]
} -result {1 1}

test sweep-bad-3 {a garbled table fails} -body {
    set dir [corners sweep3 bad [file join $cases bad_number.txt]]
    lassign [run march_sweep.tcl -vddm {1.14} -vddl {1.8} $dir $record] code out
    list $code [string match {*vvp failed at bad 1.14 1.8*not a number*} $out]
} -result {1 1}

test sweep-bad-4 {a garbled supply fails} -body {
    lassign [run march_sweep.tcl -vddm {1.14 x} $tmp $record] code out
    list $code [string match {march_sweep: not a supply: 'x'*} $out]
} -result {1 1}

test campaign-1 {strikes add up and read back} -body {
    set dir [corners campaign1 small $SMALL]
    lassign [run strike_campaign.tcl -strikes 40 $dir $record] code out
    set text [slurp $record]
    set sum 0
    foreach {-> count} [regexp -all -inline -line {^\| (?:qb1|qb2|a|b) \| [01] \| ([0-9]+) \| 0 \|$} $text] {
        incr sum $count
    }
    list $code $out $sum [regexp {40 strikes, 320 reads, 0 errors in words not struck} $text] \
        [regexp {x\^32 \+ x\^22 \+ x\^2 \+ x \+ 1} $text]
} -result [list 0 "campaign_errors = 0\nrecord = $record" 40 1 1]

test campaign-2 {a table with no recovery at 1.14 V is not run, and counts as a failure} -body {
    set text [slurp $SMALL]
    set moved [file join $tmp moved.txt]
    set fh [open $moved w]
    puts -nonewline $fh [string map {"recovery 1.14" "recovery 1.54"} $text]
    close $fh
    set dir [corners campaign2 moved $moved]
    lassign [run strike_campaign.tcl -strikes 10 $dir $record] code out
    list $code [lindex [split $out \n] 0] [regexp {Not run: the table has no strike recovery} [slurp $record]]
} -result {0 {fail: moved: no recovery at 1.14 V} 1}

test campaign-bad-1 {a garbled strike count fails} -body {
    lassign [run strike_campaign.tcl -strikes 1e3 $tmp $record] code out
    list $code $out
} -result {1 {strike_campaign: not a strike count: '1e3'
child process exited abnormally}}

test campaign-bad-2 {a missing folder fails} -body {
    lassign [run strike_campaign.tcl [file join $tmp none] $record] code out
    list $code [string match {strike_campaign: no folder *} $out]
} -result {1 1}

file delete -force $tmp
cleanupTests
