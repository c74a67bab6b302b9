# Clock-to-Q access time of a bench's reads

# Schedule lines: access T0_NS T1_NS BIT DIR. In [T0,T1] the first rising 50% crossing of CLK,
# then the first 50% crossing of Q(BIT) in direction DIR. Both directions must be present,
# because a worst over an empty set is not a figure.
set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here schedule.tcl]


wave::main access "tclsh access.tcl WAVE SCHEDULE VDDL" 3 {
    lassign $argv wavefile schedfile vddl_s
    set vddl [wave::number $vddl_s "VDDL"]
    if {$vddl <= 0} { error "VDDL must be positive, got $vddl_s" }
    set half [expr {0.5 * $vddl}]

    set events [access_schedule $schedfile]

    set w [wave::read $wavefile]
    foreach c {clk q0 q1 q2 q3 q4 q5 q6 q7} {
        if {"v($c)" ni [wave::columns $w]} { error "$wavefile: no column 'v($c)'" }
    }

    set worst {}
    set worst_rise {}
    set worst_fall {}
    foreach e $events {
        lassign $e n t0 t1 bit dir
        set where "$schedfile:$n"
        set s0 [expr {$t0 * 1e-9}]
        set s1 [expr {$t1 * 1e-9}]
        if {[catch {wave::cross $w v(clk) $half rise $s0 $s1} tclk]} {
            error "$where: window $t0 .. $t1 ns: $tclk"
        }
        if {$tclk eq ""} {
            error "$where: no rising clock edge in $t0 .. $t1 ns"
        }
        set tq [wave::cross $w v(q$bit) $half $dir $tclk $s1]
        if {$tq eq ""} {
            set verb [expr {$dir eq "rise" ? "rose" : "fell"}]
            error [format "%s: bit %d never %s after the clock at %.4f ns" \
                       $where $bit $verb [expr {$tclk * 1e9}]]
        }
        set ta [expr {($tq - $tclk) * 1e9}]
        set rec [list $ta $bit $dir]
        if {$worst eq "" || $ta > [lindex $worst 0]} { set worst $rec }
        set wd worst_$dir
        if {[set $wd] eq "" || $ta > [lindex [set $wd] 0]} { set $wd $rec }
    }
    foreach d {rise fall} {
        if {[set worst_$d] eq ""} {
            error "$schedfile: no $d access event: t_access_${d}_ns has no value"
        }
    }
    lassign $worst ta bit dir
    append out [format "t_access_ns = %.4f\n" $ta]
    append out "access_events = [llength $events]\n"
    append out "worst_bit = $bit\n"
    append out "worst_edge = $dir\n"
    append out [format "t_access_rise_ns = %.4f\n" [lindex $worst_rise 0]]
    append out [format "t_access_fall_ns = %.4f\n" [lindex $worst_fall 0]]
    set out
}
