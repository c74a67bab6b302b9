# Figures printed by the Icarus benches, one "name = number" a line

package require Tcl 8.6

namespace eval figures {}

# figures::parse text source names ?allowed? -> dict of name and value
# A line is a figure, a note ("note: ..."), a failed check ("fail: "), blank, or matches one of
# the regular expressions in allowed. Any other line fails, as does a figure printed twice,
# one not in names, a value that is not a whole number, or a name that is never printed.
proc figures::parse {text source names {allowed {}}} {
    set found [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trimright $line]
        if {$line eq "" || [regexp {^(note|fail): } $line]} continue
        set skip 0
        foreach pattern $allowed {
            if {[regexp -- $pattern $line]} { set skip 1 }
        }
        if {$skip} continue
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "$source:$lineno: unparsed line: '$line'"
        }
        if {$name ni $names} {
            error "$source:$lineno: unknown figure '$name'"
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "$source:$lineno: $name is not a count: '$value'"
        }
        if {[dict exists $found $name]} {
            error "$source:$lineno: $name printed twice"
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$source: no figure '$name'" }
    }
    return $found
}

# figures::notes text -> the note and fail lines, in order
proc figures::notes {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(note|fail): } $line]} { lappend out [string trimright $line] }
    }
    return $out
}

# figures::icarus dir name sources plusargs -> the bench's output
# Compiles and runs one bench in dir, keeping its log there; fails when iverilog or vvp does.
proc figures::icarus {dir name sources plusargs} {
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 -grelative-include -Wall -o $vvp {*}$sources 2>@1} out]} {
        error "iverilog failed on $name: $out"
    }
    set status [catch {exec vvp -n $vvp {*}$plusargs 2>@1} out]
    set fh [open $log w]
    puts $fh $out
    close $fh
    if {$status} { error "vvp failed on $name (log $log): [lrange [split $out \n] end-3 end]" }
    return $out
}
