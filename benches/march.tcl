# Outcome of the March C- self-test at the end of the march bench

source [file join [file dirname [file normalize [info script]]] wave.tcl]

proc level {v vddl} {
    if {$v >= 0.9 * $vddl} { return 1 }
    if {$v <= 0.1 * $vddl} { return 0 }
    return x
}

wave::main march "tclsh march.tcl WAVE VDDL" 2 {
    lassign $argv wavefile vddl_s
    set vddl [wave::number $vddl_s "VDDL"]
    if {$vddl <= 0} { error "VDDL must be positive, got $vddl_s" }
    set w [wave::read $wavefile]
    foreach c {v(done) v(fail) v(fa2) v(fa1) v(fa0)} {
        if {$c ni [wave::columns $w]} { error "$wavefile: no column '$c'" }
    }
    set t [wave::tmax $w]
    set done [level [wave::at $w v(done) $t] $vddl]
    set fail [level [wave::at $w v(fail) $t] $vddl]
    set fa {}
    foreach c {v(fa2) v(fa1) v(fa0)} { append fa [level [wave::at $w $c $t] $vddl] }
    set out ""
    if {$done eq "x" || $fail eq "x"} { append out "note: DONE or FAIL undecided at the end\n" }
    append out "march_pass = [expr {$done eq "1" && $fail eq "0"}]\n"
    append out [format "done_v = %.4f\n" [wave::at $w v(done) $t]]
    append out [format "fail_v = %.4f\n" [wave::at $w v(fail) $t]]
    if {[string is integer -strict "0b$fa"]} {
        append out "first_fail_address = [expr {"0b$fa"}]\n"
    } else {
        append out "note: first failing address undecided ($fa)\n"
    }
    set out
}
