# Runs every tests/*.test in one process; last line N passed, N failed

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# Keep tcltest's counters running across files: with testSingleFile false,
# each file's cleanupTests leaves the totals to us instead of resetting them.
set ::tcltest::testSingleFile false

# Test files run at global level and set globals of their own: keep this
# loop's variables inside a procedure.
proc run_files {here} {
    set errored {}
    foreach file [lsort [glob -nocomplain -directory $here *.test]] {
        set p $::tcltest::numTests(Passed)
        set f $::tcltest::numTests(Failed)
        set s $::tcltest::numTests(Skipped)
        if {[catch {uplevel #0 [list source -encoding utf-8 $file]} msg]} {
            lappend errored [file tail $file]
            puts "[file tail $file]: error: $msg"
        }
        puts [format "%-14s passed %3d  failed %3d  skipped %d" [file tail $file] \
                  [expr {$::tcltest::numTests(Passed) - $p}] \
                  [expr {$::tcltest::numTests(Failed) - $f}] \
                  [expr {$::tcltest::numTests(Skipped) - $s}]]
    }
    return $errored
}
# A file that raises an error counts as one failure; a skipped test counts as failed.
set errored [run_files $here]

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped) \
                      + [llength $errored]}]
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts "no test files in $here"
    incr failed
}
if {[llength $errored]} { puts "files with errors: $errored" }
if {$::tcltest::numTests(Skipped)} { puts "skipped tests: $::tcltest::numTests(Skipped) (counted as failed)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
