# Waveform tables written by ngspice wrdata

package require Tcl 8.6

namespace eval wave {
    namespace export read at cross avg columns tmin tmax
}

# A number as ngspice prints it: decimal, optional exponent, finite.
proc wave::IsNumber {s} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} {
        return 0
    }
    # 1e999 parses, but to Inf: not a measurement.
    set x [expr {double($s)}]
    return [expr {$x == $x && abs($x) <= 1.7976931348623157e308}]
}

# wave::read path -> dict of path, names (time first), time, cols.
# Time may repeat, as ngspice writes a breakpoint twice, but never decreases.
proc wave::read {path} {
    if {[catch {open $path r} fh]} {
        error "cannot open wave '$path': $fh"
    }
    set text [::read $fh]
    close $fh

    set names {}
    set time {}
    set rows {}
    set lineno 0
    set prev {}
    foreach line [split $text \n] {
        incr lineno
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] == 0} continue
        if {[llength $names] == 0} {
            if {[IsNumber [lindex $f 0]]} {
                error "$path:$lineno: no header line (first line holds numbers; wrdata needs `set wr_vecnames`)"
            }
            if {[lindex $f 0] ne "time"} {
                error "$path:$lineno: header does not start with `time` (got '[lindex $f 0]')"
            }
            if {[llength [lsort -unique $f]] != [llength $f]} {
                error "$path:$lineno: header repeats a column name (wrdata without `set wr_singlescale`?)"
            }
            set names $f
            set ncol [llength $f]
            continue
        }
        if {[llength $f] != $ncol} {
            error "$path:$lineno: row has [llength $f] fields, header has $ncol"
        }
        foreach x $f {
            if {![IsNumber $x]} {
                error "$path:$lineno: not a number: '$x'"
            }
        }
        set t [expr {double([lindex $f 0])}]
        if {$prev ne "" && $t < $prev} {
            error "$path:$lineno: time decreases ($t after $prev)"
        }
        set prev $t
        lappend rows $f
    }
    if {[llength $names] == 0} {
        error "$path: no header line (empty file)"
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] data row(s), need at least 2"
    }

    set cols [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        set v {}
        foreach r $rows { lappend v [expr {double([lindex $r $c])}] }
        dict set cols [lindex $names $c] $v
    }
    return [dict create path $path names $names \
                time [dict get $cols time] cols $cols]
}

proc wave::columns {table} { return [dict get $table names] }
proc wave::tmin {table} { return [lindex [dict get $table time] 0] }
proc wave::tmax {table} { return [lindex [dict get $table time] end] }

proc wave::Column {table name} {
    if {![dict exists $table cols $name]} {
        error "[dict get $table path]: no column '$name' (has: [dict get $table names])"
    }
    return [dict get $table cols $name]
}

# A time given in ns and converted to s can miss the table's last point by
# one rounding step; anything within 1e-9 of the span is taken as the end.
proc wave::Clamp {table t what} {
    if {![string is double -strict $t]} {
        error "$what: not a time: '$t'"
    }
    set t0 [tmin $table]
    set t1 [tmax $table]
    set eps [expr {1e-9 * ($t1 - $t0)}]
    if {$t < $t0 - $eps || $t > $t1 + $eps} {
        error [format "%s: t = %.6g s is outside the wave %s (%.6g .. %.6g s)" \
                   $what $t [dict get $table path] $t0 $t1]
    }
    return [expr {min(max(double($t), $t0), $t1)}]
}

# Largest index i with time(i) <= t (t inside the table).  At a repeated
# time point this is the later row: the value just after the breakpoint.
proc wave::Index {time t} {
    set lo 0
    set hi [expr {[llength $time] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $time $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return $lo
}

proc wave::Interp {time v t} {
    set i [Index $time $t]
    if {$i >= [llength $time] - 1} { return [lindex $v end] }
    set ta [lindex $time $i]
    set tb [lindex $time [expr {$i + 1}]]
    set va [lindex $v $i]
    set vb [lindex $v [expr {$i + 1}]]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# wave::at table name t -> value of column at time t (linear interpolation)
proc wave::at {table name t} {
    set v [Column $table $name]
    set t [Clamp $table $t "wave::at $name"]
    return [Interp [dict get $table time] $v $t]
}

# Points of a column on [t0,t1]: interpolated ends plus every sample
# strictly inside.  Returns a flat list t v t v ...
proc wave::Window {table name t0 t1 what} {
    set v [Column $table $name]
    set t0 [Clamp $table $t0 $what]
    set t1 [Clamp $table $t1 $what]
    if {$t1 < $t0} {
        error "$what: window ends before it starts ($t1 < $t0)"
    }
    set time [dict get $table time]
    set pts [list $t0 [Interp $time $v $t0]]
    set n [llength $time]
    for {set i [expr {[Index $time $t0] + 1}]} {$i < $n} {incr i} {
        set t [lindex $time $i]
        if {$t >= $t1} break
        lappend pts $t [lindex $v $i]
    }
    lappend pts $t1 [Interp $time $v $t1]
    return $pts
}

# wave::cross table name level dir t0 t1 -> first time in [t0,t1] at which
# the column crosses level going dir (rise: from below to >= level; fall:
# from above to <= level), linearly interpolated; "" if it never does.
proc wave::cross {table name level dir t0 t1} {
    if {$dir ni {rise fall}} {
        error "wave::cross: direction must be rise or fall, got '$dir'"
    }
    if {![string is double -strict $level]} {
        error "wave::cross: not a level: '$level'"
    }
    set pts [Window $table $name $t0 $t1 "wave::cross $name"]
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$ta eq ""} break
        if {($dir eq "rise" && $va < $level && $vb >= $level) ||
            ($dir eq "fall" && $va > $level && $vb <= $level)} {
            return [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
        }
    }
    return ""
}

# wave::avg table name t0 t1 -> trapezoidal time average over [t0,t1]
proc wave::avg {table name t0 t1} {
    set pts [Window $table $name $t0 $t1 "wave::avg $name"]
    set ta [lindex $pts 0]
    set tb [lindex $pts end-1]
    if {$tb <= $ta} {
        error "wave::avg $name: empty window ($t0 .. $t1)"
    }
    set area 0.0
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        if {$t0 eq ""} break
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# --- helpers shared by the command-line scripts ---------------------------

# wave::number s what -> s as a double, or an error naming what it was
proc wave::number {s what} {
    if {![IsNumber $s]} {
        error "$what: not a number: '$s'"
    }
    return [expr {double($s)}]
}

# wave::lines path what -> list of {lineno fields} for each line that is
# neither blank nor a # comment
proc wave::lines {path what} {
    if {[catch {open $path r} fh]} {
        error "cannot open $what '$path': $fh"
    }
    set text [::read $fh]
    close $fh
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out [list $n [regexp -all -inline {\S+} $line]]
    }
    return $out
}

# wave::main prog usage argc body -- run a script's body; print its result
# lines only if it finished, otherwise "prog: message" on stderr, exit 1.
proc wave::main {prog usage argc body} {
    if {[llength $::argv] != $argc} {
        puts stderr "usage: $usage"
        exit 1
    }
    if {[catch {uplevel 1 $body} out]} {
        puts stderr "$prog: $out"
        exit 1
    }
    puts -nonewline $out
    exit 0
}
