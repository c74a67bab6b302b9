# Array leakage per bit of the leakage bench

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main leakage "tclsh leakage.tcl BITS WAVE \[WAVE ...\]" [expr {max(2, [llength $argv])}] {
    set waves [lassign $argv bits_s]
    if {![string is integer -strict $bits_s] || $bits_s < 1} { error "BITS must be a positive count, got '$bits_s'" }
    set out ""
    set worst ""
    foreach wavefile $waves {
        set name [file rootname [file tail $wavefile]]
        set w [wave::read $wavefile]
        foreach c {i(vvddm) i(vvddp)} {
            if {$c ni [wave::columns $w]} { error "$wavefile: no column '$c'" }
        }
        set t0 [wave::tmin $w]
        set t1 [wave::tmax $w]
        # second half, once the floating nodes have settled; sources deliver negative current
        set half [expr {($t0 + $t1) / 2.0}]
        set three [expr {($half + $t1) / 2.0}]
        set cells [expr {-[wave::avg $w i(vvddm) $half $t1]}]
        set prewd [expr {-[wave::avg $w i(vvddp) $half $t1]}]
        set third [expr {-[wave::avg $w i(vvddm) $half $three] - [wave::avg $w i(vvddp) $half $three]}]
        set fourth [expr {-[wave::avg $w i(vvddm) $three $t1] - [wave::avg $w i(vvddp) $three $t1]}]
        set per_bit [expr {($cells + $prewd) * 1e9 / $bits_s}]
        if {$third == 0} { error "$wavefile: no current in the third quarter" }
        append out [format "%s_na_per_bit = %.6g\n" $name $per_bit]
        append out [format "%s_cell_na_per_bit = %.6g\n" $name [expr {$cells * 1e9 / $bits_s}]]
        append out [format "%s_prewd_na = %.6g\n" $name [expr {$prewd * 1e9}]]
        append out [format "%s_settle_pct = %.4f\n" $name [expr {100.0 * ($fourth - $third) / $third}]]
        if {$worst eq "" || $per_bit > $worst} {
            set worst $per_bit
            set worst_name $name
        }
    }
    append out [format "array_na_per_bit = %.6g\n" $worst]
    append out "note: worst pattern $worst_name\n"
    set out
}
