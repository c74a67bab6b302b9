# Slack and routing figures of a finished flow run

package require Tcl 8.6

namespace eval flow {
    variable design revlo_ctrl
    variable platform sky130hd
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A number as OpenROAD prints it, finite.
proc flow::number {s what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} {
        error "$what: not a number: '$s'"
    }
    set x [expr {double($s)}]
    if {$x != $x || abs($x) > 1e30} { error "$what: not a finite number: '$s'" }
    return $x
}

proc flow::slurp {path what} {
    if {[catch {open $path r} fh]} { error "cannot open $what '$path'" }
    set text [read $fh]
    close $fh
    return $text
}

# ---- parsers

# The Liberty of each corner, as the final stage's log read them: dict corner -> path.
proc flow::liberty {path} {
    set found {}
    foreach line [split [slurp $path "flow log"] \n] {
        if {![string match "read_liberty *" $line]} continue
        if {![regexp {^read_liberty -corner (\S+) (\S+\.lib)$} $line -> corner lib]} {
            error "$path: unparsed line '$line'"
        }
        if {[dict exists $found $corner]} { error "$path: corner $corner reads more than one Liberty" }
        dict set found $corner $lib
    }
    if {[lsort [dict keys $found]] ne {fast slow}} {
        error "$path: corners '[dict keys $found]' read, want slow and fast"
    }
    return $found
}

# Worst slack of a report_checks listing, one path per endpoint; kind is max or min.
# A latch that borrows reports slack 0 by construction, counted to the edge that opens it: we
# count it to the closing edge instead, so slack + max borrow - actual borrow. The path out of
# the latch is an endpoint of its own and carries the borrowed time on.
proc flow::worst_slack {path corner kind} {
    set lines [split [slurp $path "timing report"] \n]
    set head [lindex $lines 0]
    if {![regexp {^# (\S+) (\S+) (\S+)} $head -> design c k] || $c ne $corner || $k ne $kind} {
        error "$path: header '$head' is not that of corner $corner, $kind"
    }
    set slacks {}
    set open 0
    set slack {}
    set borrow {}
    foreach line [lrange $lines 1 end] {
        if {[string match "Startpoint: *" $line]} {
            if {$open} { error "$path: a path without slack" }
            if {$slack ne ""} { lappend slacks [Close $path $slack $borrow] }
            set open 1
            set slack {}
            set borrow {}
        } elseif {[string match "Path Type: *" $line]} {
            if {$line ne "Path Type: $kind"} { error "$path: '$line' in a $kind report" }
        } elseif {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
                error "$path: unparsed line '$line'"
            }
            if {!$open} { error "$path: slack outside a path" }
            set slack [number $value "$path: slack"]
            if {($verdict eq "MET") != ($slack >= 0)} { error "$path: slack $value is not $verdict" }
            set open 0
        } elseif {[string match "*time borrow*" $line] && ![string match "*time borrowed from*" $line]} {
            if {![regexp {^(max|actual) time borrow\s+(\S+)\s*$} $line -> which value]} {
                error "$path: unparsed line '$line'"
            }
            if {$kind ne "max" || $slack eq "" || $open} { error "$path: time borrowed outside a setup path" }
            dict set borrow $which [number $value "$path: $which time borrow"]
        } elseif {[string match "No paths*" [string trim $line]]} {
            error "$path: no paths"
        }
    }
    if {$open} { error "$path: a path without slack" }
    if {$slack eq ""} { error "$path: no paths" }
    lappend slacks [Close $path $slack $borrow]
    return [tcl::mathfunc::min {*}$slacks]
}

proc flow::Close {path slack borrow} {
    if {![dict size $borrow]} { return $slack }
    if {[dict size $borrow] != 2} { error "$path: time borrow without its max and actual" }
    return [expr {$slack + [dict get $borrow max] - [dict get $borrow actual]}]
}

# check_setup's findings: anything below the header leaves the slack undecided.
proc flow::check_clean {path corner} {
    set lines [split [string trimright [slurp $path "setup check"]] \n]
    if {[lindex $lines 0] ne "# check $corner"} { error "$path: header '[lindex $lines 0]' is not that of corner $corner" }
    if {[llength $lines] > 1} { error "$path: the constraints leave paths unchecked: [lindex $lines 1]" }
}

# Violations in the detailed router's DRC report; an empty report is a clean route.
proc flow::drc_count {path} {
    set count 0
    set bbox 1
    foreach line [split [slurp $path "DRC report"] \n] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type: ?*" $line]} {
            if {!$bbox} { error "$path: a violation without its bbox" }
            incr count
            set bbox 0
        } elseif {$count && [regexp {^\s+bbox = \(} $line]} {
            set bbox 1
        } elseif {!$count || ![regexp {^\s+\S} $line]} {
            error "$path: unparsed line '$line'"
        }
    }
    if {!$bbox} { error "$path: a violation without its bbox" }
    return $count
}

# Violating nets of the one check_antennas in a session log.
proc flow::antenna_count {path} {
    set nets {}
    set pins {}
    foreach line [split [slurp $path "antenna log"] \n] {
        foreach {id word} {ANT-0002 net ANT-0001 pin} {
            if {![string match "*$id*" $line]} continue
            if {![regexp "^\\\[INFO $id\\\] Found (\\d+) $word violations\\.$" $line -> n]} {
                error "$path: unparsed line '$line'"
            }
            if {[set ${word}s] ne ""} { error "$path: more than one antenna check" }
            set ${word}s $n
        }
    }
    if {$nets eq "" || $pins eq ""} { error "$path: no antenna check" }
    if {($nets == 0) != ($pins == 0)} { error "$path: $nets violating nets but $pins pins" }
    return [expr {$nets}]
}

# The three figures, from the sessions' reports, the router's DRC report and the antenna log
proc flow::figures {dir drc log} {
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        check_clean [file join $dir $corner.check.rpt] $corner
        lappend setup [worst_slack [file join $dir $corner.max.rpt] $corner max]
        lappend hold [worst_slack [file join $dir $corner.min.rpt] $corner min]
    }
    set violations [expr {[drc_count $drc] + [antenna_count $log]}]
    return [format "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\nroute_violations = %d\n" \
                [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold] $violations]
}

# ---- sessions in openroad, one corner each, and one for antennas

proc flow::session {} {
    set out $::env(FLOW_OUT)
    if {$::env(FLOW_SESSION) eq "antenna"} {
        read_db $::env(FLOW_ODB)
        check_antennas
        return
    }
    set corner $::env(FLOW_SESSION)
    read_liberty $::env(FLOW_LIB)
    read_db $::env(FLOW_ODB)

    # The SDC sets loads, and a load set after read_spef is timed wrongly until the next.
    read_spef $::env(FLOW_SPEF)
    set ::clock_tree_built 1
    source $::env(FLOW_SDC)
    read_spef $::env(FLOW_SPEF)

    foreach {name command} [list \
        check "check_setup -verbose" \
        max "report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -digits 4" \
        min "report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -digits 4"] {
        set file [file join $out $corner.$name.rpt]
        set fh [open $file w]
        puts $fh [expr {$name eq "check" ? "# check $corner" : "# $::flow::design $corner $name $::env(FLOW_LIB)"}]
        close $fh
        sta::redirect_file_append_begin $file
        eval $command
        sta::redirect_file_end
    }
}

proc flow::run {args} {
    global env
    variable design
    variable platform
    variable root
    if {[llength $args] != 1} { error "usage: tclsh flow.tcl RUN_DIR" }
    set work [file normalize [lindex $args 0]]
    set results [file join $work results $platform $design base]
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach file [list $odb $spef] {
        if {![file isfile $file]} { error "no '$file': the flow has not finished" }
    }
    set libs [liberty [file join $work logs $platform $design base 6_report.log]]

    set out [file join $work slack]
    file delete -force $out
    file mkdir $out
    set env(FLOW_OUT) $out
    set env(FLOW_ODB) $odb
    set env(FLOW_SPEF) $spef
    set env(FLOW_SDC) [file join $root flow $design.sdc]
    foreach session {antenna slow fast} {
        set env(FLOW_SESSION) $session
        if {[dict exists $libs $session]} { set env(FLOW_LIB) [dict get $libs $session] }
        set log [file join $out $session.log]
        if {[catch {exec openroad -no_init -threads 1 -exit [info script] > $log 2>@1} msg]} {
            error "the $session session failed (log: $log)"
        }
    }
    return [figures $out [file join $work reports $platform $design base 5_route_drc.rpt] \
                [file join $out antenna.log]]
}

# ---- entry

if {[info commands ::ord::get_db] ne ""} {
    flow::session
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures"} {
        set status [catch {
            if {[llength $argv] != 4} { error "usage: tclsh flow.tcl figures REPORT_DIR DRC_REPORT ANTENNA_LOG" }
            flow::figures {*}[lrange $argv 1 end]
        } result]
    } else {
        set status [catch {flow::run {*}$argv} result]
    }
    if {$status} {
        puts stderr "flow: $result"
        exit 1
    }
    puts -nonewline $result
}
