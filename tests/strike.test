# strike.test -- benches/strike_netlist.tcl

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

file delete -force $tmp
cleanupTests
