# Margin bench: one ngspice session over benches/margin.sp for one sample

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here bisect.tcl]
source [file join $here ng.tcl]

# One read of word 0 from the hold state, cycle 0 alone, written to file with the vectors
# the decision needs and extra ones: the wave and the decision, taken 0.5 ns before CLK falls
proc read_word0 {vddm file extra} {
    ng::send "tran 20p 11.6n 0 $::tmax"
    ng::send "wrdata $file v(sae) v(rbl) v(xsa.ref) v(so) v(sob) $extra"
    ng::send "destroy all"
    set w [wave::read $file]
    return [list $w [bisect::sense $w $vddm 2e-9 11.5e-9]]
}

# word 0 holding 1 with VREF raised by voff (V); alter needs no reset
proc probe_read1 {vddm voff} {
    ng::send [format "alter vvref = %.9f" [expr {$vddm - 0.15 + $voff}]]
    return [lindex [read_word0 $vddm step.txt ""] 1]
}

# Steps of at most 0.2 ns: over three samples the figures stayed within 0.5 mV (margin) and
# 80 ps (write slack) of 0.1 ns steps, in half the time.
set tmax 0.2n

wave::main margin_run "tclsh benches/margin_run.tcl (as a command bench)" 0 {
    set header [env_file SIGNOFF_HEADER]
    set netlist [env_file SIGNOFF_NETLIST]
    set vddm [env_number SIGNOFF_VDD]
    set vddl [env_number SIGNOFF_VDDL]
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    cd $::env(SIGNOFF_DIR)

    set fh [open margin_run.sp w]
    puts $fh "Revlo margin bench: read margin at sense enable, sense amplifier offset, write time"
    puts $fh ".include $header"
    puts $fh ".include $netlist"
    puts $fh ".include [file join $::here margin.sp]"
    puts $fh ".end"
    close $fh
    ng::start margin_run.sp margin_ngspice.log

    # read-1, then write-0 and write-1, from the hold state word 0 = 1, others 0
    ng::send "tran 20p 63n 0 $::tmax"
    ng::send "wrdata main.txt v(clk) v(sae) v(rbl) v(xsa.ref) v(so) v(sob) v(xb0.a) v(xb0.b) v(xb1.a) v(xb1.b)"
    ng::send "let q = v(xb0.q)"
    ng::send "let qb1 = v(xb0.qb1)"
    ng::send "let qb2 = v(xb0.qb2)"
    ng::send "wrdata write.txt v(q) v(qb1) v(qb2)"
    ng::send "destroy all"
    set main [wave::read main.txt]
    set read1 [bisect::sense $main $vddm 2e-9 11.5e-9]
    set t_clk [wave::cross $main v(clk) [expr {$vddl / 2}] rise 0 11e-9]
    set w0 [wave::cross $main v(clk) [expr {$vddl / 2}] rise 17e-9 27e-9]
    set w1 [wave::cross $main v(clk) [expr {$vddl / 2}] rise 37e-9 47e-9]
    foreach t [list $t_clk $w0 $w1] {
        if {$t eq ""} { error "main.txt: a CLK edge is missing" }
    }
    if {![dict get $read1 read1]} { error "read-1 of word 0 reads 0" }

    # signed offset: the gap at VREF raised by voff is about the read-1 gap less voff, so
    # the search is centred there; 50 mV either side in 6 steps, then 150 mV in 8
    set g1 [dict get $read1 gap]
    set search [bisect::widening [list probe_read1 $vddm] $g1 {{0.05 6} {0.15 8}}]

    # read-0 from the hold state word 0 = 0, others 1
    ng::send [format "alter vvref = %.9f" [expr {$vddm - 0.15}]]
    ng::send "alterparam q0=0"
    ng::send "reset"
    lassign [read_word0 $vddm read0.txt "v(xb0.a) v(xb0.b)"] rd0 read0
    if {[dict get $read0 read1]} { error "read-0 of word 0 reads 1" }
    ng::stop

    set fh [open margin.kv w]
    puts $fh "rbl1_ref [dict get $read1 gap]"
    puts $fh "ref_rbl0 [expr {-[dict get $read0 gap]}]"
    puts $fh "vos [dict get $search vos]"
    puts $fh "w0_edge [expr {$w0 * 1e9}]"
    puts $fh "w1_edge [expr {$w1 * 1e9}]"
    close $fh

    set out ""
    append out [format "sae_delay_ns = %.4f\n" [expr {([dict get $read1 t_sae] - $t_clk) * 1e9}]]
    append out [format "rbl0_swing_v = %.4f\n" [expr {[wave::at $rd0 v(rbl) 0] - [wave::at $rd0 v(rbl) [dict get $read0 t_sae]]}]]
    append out [format "vos_step_mv = %.4f\n" [expr {[dict get $search step] * 1e3}]]
    append out [format "undecided = %d\n" [dict get $search undecided]]
    append out [format "offset_runs = %d\n" [dict get $search probes]]
    append out [format "hold_b_q1_v = %.4f\n" [wave::at $main v(xb0.b) 0]]
    append out [format "hold_a_q0_v = %.4f\n" [wave::at $main v(xb1.a) 0]]
    append out [format "hold_a_q0_read0_v = %.4f\n" [wave::at $rd0 v(xb0.a) 0]]
    if {[catch {exec [info nameofexecutable] [file join $::here margin.tcl] margin.kv write.txt $vddm} figures]} {
        error "margin.tcl: $figures"
    }
    append out $figures\n
    set out
}
