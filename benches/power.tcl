# Average VDDM current of the power bench

source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main power "tclsh power.tcl WAVE FROM_NS TO_NS" 3 {
    lassign $argv wavefile from_s to_s
    set from [wave::number $from_s "FROM_NS"]
    set to [wave::number $to_s "TO_NS"]
    if {$to <= $from} { error "the window must end after it starts ($from_s to $to_s ns)" }
    set w [wave::read $wavefile]
    if {"i(vvddm)" ni [wave::columns $w]} { error "$wavefile: no column 'i(vvddm)'" }
    if {$from * 1e-9 < [wave::tmin $w] || $to * 1e-9 > [wave::tmax $w] * (1 + 1e-9)} {
        error [format "%s: the window %g to %g ns is not inside the wave (%g to %g ns)" $wavefile \
                   $from $to [expr {[wave::tmin $w] * 1e9}] [expr {[wave::tmax $w] * 1e9}]]
    }
    # ngspice gives a source's current negative while it delivers
    set avg [wave::avg $w i(vvddm) [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    format "ivddm_avg_ua = %.4f\n" [expr {-$avg * 1e6}]
}
