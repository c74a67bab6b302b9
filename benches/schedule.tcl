# Access events of a bench's schedule, as benches/stim.tcl writes them

# access_schedule path -> list of {lineno t0_ns t1_ns bit dir}, one per access line; a garbled
# line, or a schedule with no access line, fails
proc access_schedule {schedfile} {
    set events {}
    foreach item [wave::lines $schedfile "schedule"] {
        lassign $item n f
        set where "$schedfile:$n"
        if {[lindex $f 0] ne "access"} {
            error "$where: unknown keyword '[lindex $f 0]' (access)"
        }
        if {[llength $f] != 5} {
            error "$where: want `access T0_NS T1_NS BIT DIR`"
        }
        lassign $f - t0_s t1_s bit dir
        set t0 [wave::number $t0_s "$where: T0_NS"]
        set t1 [wave::number $t1_s "$where: T1_NS"]
        if {$t1 <= $t0} { error "$where: window ends before it starts" }
        if {![regexp {^[0-7]$} $bit]} { error "$where: BIT must be 0..7, got '$bit'" }
        if {$dir ni {rise fall}} { error "$where: DIR must be rise or fall, got '$dir'" }
        lappend events [list $n $t0 $t1 $bit $dir]
    }
    if {[llength $events] == 0} {
        error "$schedfile: no access lines"
    }
    return $events
}
