# Wrong bits of a bench's read schedule

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main reads "tclsh reads.tcl WAVE SCHEDULE VDDL" 3 {
    lassign $argv wavefile schedfile vddl_s
    set vddl [wave::number $vddl_s "VDDL"]
    if {$vddl <= 0} { error "VDDL must be positive, got $vddl_s" }
    # 0.3 to 0.7 VDDL undecided, counted wrong
    set vhi [expr {0.7 * $vddl}]
    set vlo [expr {0.3 * $vddl}]

    # --- schedule
    set figures {}          ;# NAME, in declared order
    set ftags [dict create] ;# NAME -> tags
    set reads {}            ;# {lineno t_ns byte tags}
    foreach item [wave::lines $schedfile "schedule"] {
        lassign $item n f
        set where "$schedfile:$n"
        set f [lassign $f key]
        switch -- $key {
            figure {
                if {[llength $f] < 2} {
                    error "$where: figure needs a name and at least one tag"
                }
                set tags [lassign $f name]
                if {$name in $figures} {
                    error "$where: figure '$name' declared twice"
                }
                lappend figures $name
                dict set ftags $name $tags
            }
            read {
                if {[llength $f] < 3} {
                    error "$where: read needs T_NS HEX and at least one tag"
                }
                set tags [lassign $f t_s hex]
                set t [wave::number $t_s "$where: read time"]
                if {![regexp {^[0-9a-fA-F]{2}$} $hex]} {
                    error "$where: bad hex byte '$hex' (two hex digits, e.g. 55)"
                }
                lappend reads [list $n $t [scan $hex %x] $tags]
            }
            default {
                error "$where: unknown keyword '$key' (figure or read)"
            }
        }
    }
    if {[llength $figures] == 0} {
        error "$schedfile: no figure lines"
    }

    # --- wave
    set w [wave::read $wavefile]
    for {set b 0} {$b < 8} {incr b} {
        if {"v(q$b)" ni [wave::columns $w]} {
            error "$wavefile: no column 'v(q$b)'"
        }
    }

    # --- wrong bits of each read
    set out ""
    set wrong {}    ;# per read, same order as reads
    foreach r $reads {
        lassign $r n t byte tags
        if {[catch {wave::at $w v(q0) [expr {$t * 1e-9}]} msg]} {
            error [format "%s:%d: read at %g ns is outside the wave (%g .. %g ns)" \
                       $schedfile $n $t [expr {[wave::tmin $w] * 1e9}] [expr {[wave::tmax $w] * 1e9}]]
        }
        set nw 0
        for {set b 0} {$b < 8} {incr b} {
            set v [wave::at $w v(q$b) [expr {$t * 1e-9}]]
            set want [expr {($byte >> $b) & 1}]
            if {$v >= $vhi} {
                set got 1
            } elseif {$v <= $vlo} {
                set got 0
            } else {
                append out [format "note: undecided bit %d at %g ns (%.3f volts)\n" $b $t $v]
                incr nw
                continue
            }
            if {$got != $want} { incr nw }
        }
        lappend wrong $nw
    }

    # --- figures
    foreach name $figures {
        set tags [dict get $ftags $name]
        set count 0
        set matched 0
        foreach r $reads nw $wrong {
            set rtags [lindex $r 3]
            foreach tag $tags {
                if {$tag in $rtags} {
                    incr matched
                    incr count $nw
                    break
                }
            }
        }
        if {$matched == 0} {
            error "$schedfile: figure '$name' ($tags) matches no read"
        }
        append out "$name = $count\n"
    }
    append out "reads_checked = [llength $reads]\n"
    set out
}
