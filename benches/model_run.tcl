# Model bench: block runs at the corner, the model in Icarus, and a transistor access run

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]
source [file join $here bisect.tcl]
source [file join $here ng.tcl]
source [file join $here write_time.tcl]
source [file join $here model.tcl]
source [file join $here schedule.tcl]

# characterised rectangle
set grid_vddm {1.08 1.14 1.2 1.5 1.89}
set grid_vddl {1.62 1.98}
set strike_vddm 1.14
set offset_vddm 1.14
set strike_window 1e-3
set tmax 0.2n

# seven more columns' extracted wiring, on the nets that switch in the block runs
proc write_loads {netlist file} {
    set ports {wwl0 rwl0 clk wr vref sae d}
    set top {wwl0 wwl0 rwl0 rwl0 clk clki wr wr vref vref sae sae d d}
    set loads [model::port_loads $netlist revlo_column $ports]
    set fh [open $file w]
    puts $fh "* seven columns' wiring on each switching port, summed from the extracted revlo_column"
    foreach p $ports {
        set c [expr {7 * [dict get $loads $p]}]
        puts $fh [format "cload_%s %s 0 %.4e" $p [dict get $top $p] $c]
    }
    close $fh
}

# one block run at the rails; returns the terms of both reads and both writes
proc block_point {vddm vddl tag} {
    ng::send "alterparam vdd=$vddm"
    ng::send "alterparam vddl=$vddl"
    ng::send "alterparam q0=1"
    ng::send "reset"
    ng::send [format "alter vvref = %.9f" [expr {$vddm - 0.15}]]
    ng::send "tran 20p 83n 0 $::tmax"
    ng::send "wrdata blocks_$tag.txt v(vddm) v(vddl) v(vref_s) v(clk) v(rwl0) v(sae) v(xcol.rbl) v(xcol.xsa_ref) v(so) v(sob) v(dout)"
    ng::send "let q = v(xcol.xb0_q)"
    ng::send "let qb1 = v(xcol.xb0_qb1)"
    ng::send "let qb2 = v(xcol.xb0_qb2)"
    ng::send "wrdata write_$tag.txt v(q) v(qb1) v(qb2)"
    ng::send "destroy all"
    set w [wave::read blocks_$tag.txt]
    foreach {name want} [list v(vddm) $vddm v(vddl) $vddl v(vref_s) [expr {$vddm - 0.15}]] {
        if {abs([wave::at $w $name 0] - $want) > 1e-6} {
            error "block run $tag: $name is [wave::at $w $name 0] V, not $want V"
        }
    }
    set r1 [model::block_read $w $vddm $vddl 0 12e-9 1]
    set r0 [model::block_read $w $vddm $vddl 37e-9 52e-9 0]
    set half [expr {$vddl / 2.0}]
    set e0 [model::Cross $w v(clk) $half rise 17e-9 27e-9 "CLK of the write of 0"]
    set e1 [model::Cross $w v(clk) $half rise 57e-9 67e-9 "CLK of the write of 1"]
    set ww [wave::read write_$tag.txt]
    lassign [write_time $ww [expr {$e0 * 1e9}] 0 $vddm] t_w0 ok0
    lassign [write_time $ww [expr {$e1 * 1e9}] 1 $vddm] t_w1 ok1
    # a write not complete by the edge + 20 ns is written as 20 ns, which the model takes as a
    # failed write (ss 1.08 V: the write of a 1 does not complete)
    foreach ok [list $ok0 $ok1] bit {0 1} {
        if {!$ok} { puts stderr "note: block run $tag: the write of $bit is not complete by the edge + 20 ns" }
    }
    return [dict create r1 $r1 r0 $r0 t_write0 $t_w0 t_write1 $t_w1]
}

# Word 0 holding 1, read with VREF raised by voff, cycle 0 alone
proc probe_read1 {vddm voff} {
    ng::send [format "alter vvref = %.9f" [expr {$vddm - 0.15 + $voff}]]
    ng::send "tran 20p 11.6n 0 $::tmax"
    ng::send "let rbl = v(xcol.rbl)"
    ng::send "let xsa.ref = v(xcol.xsa_ref)"
    ng::send "wrdata probe.txt v(sae) v(rbl) v(xsa.ref) v(so) v(sob)"
    ng::send "destroy all"
    return [bisect::sense [wave::read probe.txt] $vddm 2e-9 11.5e-9]
}

# Nominal sense offset, by bisection on VREF about the read-1 gap, as the margin bench finds
# it. It is found once, at VDDM 1.14 V, and stands for the whole rectangle: at VDDM 1.5 V
# and above the read-1 RBL sits so close to VDDM that the reference switch cannot follow
# VREF there, and a read-0 search measures RBL's slew through the decision, not an offset.
proc offset_at {vddm vddl gap1} {
    ng::send "alterparam vdd=$vddm"
    ng::send "alterparam vddl=$vddl"
    ng::send "alterparam q0=1"
    ng::send "reset"
    set search [bisect::widening [list probe_read1 $vddm] $gap1 {{0.05 6} {0.15 8}}]
    return [dict get $search vos]
}

# Hold current per bit of the column (cells, precharge and write driver, sense amplifier) at
# vddm, averaged over the second microsecond of a 2 us hold, as the leakage bench does
proc hold_current {vddm} {
    ng::send "alterparam vdd=$vddm"
    ng::send "reset"
    ng::send "tran 10n 2u 0 20n"
    ng::send "wrdata hold.txt v(vddmc) i(vvddmc)"
    ng::send "destroy all"
    set w [wave::read hold.txt]
    if {abs([wave::at $w v(vddmc) 1e-6] - $vddm) > 1e-6} { error "hold run: VDDM is not $vddm V" }
    return [expr {-[wave::avg $w i(vvddmc) 1e-6 2e-6] / 8.0}]
}

# Recovery of the eight strike cases at vddm: the struck node back on its logic side of
# VDDM/2, and Q back within 10% of its rail, each for good within a 1 ms hold. A node that
# floats in hold may stay across mid-rail all that time while Q holds (QB1 of a stored 1,
# lifted to 2.2 V, is still at 1.2 V after 1 ms at tt): it is written as none.
proc strike_cases {vddm vddl} {
    ng::send "alterparam vdd=$vddm"
    ng::send "alterparam vddl=$vddl"
    ng::send "reset"
    ng::send "tran 10p $::strike_window 0 10u"
    set vectors {}
    foreach c {qb1s1 qb1s0 qb2s1 qb2s0 as1 as0 bs1 bs0} {
        regexp {^(qb1|qb2|a|b)s([01])$} $c -> node bit
        lappend vectors "v(x$c.xc.$node)" "v(x$c.xc.q)"
    }
    ng::send "wrdata strike.txt $vectors"
    ng::send "destroy all"
    set w [wave::read strike.txt]
    set out {}
    foreach c {qb1s1 qb1s0 qb2s1 qb2s0 as1 as0 bs1 bs0} {
        regexp {^(qb1|qb2|a|b)s([01])$} $c -> node bit
        set t_node [model::back_on_side $w v(x$c.xc.$node) 2e-9 $::strike_window [expr {$vddm / 2}]]
        set t_q [model::back_in_band $w v(x$c.xc.q) 2e-9 $::strike_window [expr {0.1 * $vddm}]]
        if {$t_q eq ""} { error "strike on $node holding $bit: Q is not back by the end of the hold" }
        lappend out $node $bit $t_node $t_q
    }
    return $out
}

# the macro deck for the access run, with the column taken from the netlist
proc macro_deck {file header netlist} {
    set text "Revlo model bench: transistor access run\n.include $header\n.include $netlist\n"
    foreach f {spice/revlo_logic.spice spice/revlo_macro.spice} {
        set fh [open [file join $::root $f]]
        foreach line [split [read $fh] \n] {
            if {[regexp -nocase {^\s*\.include} $line]} continue
            # ngspice lowercases the deck, so the logic is reached through a link in the run
            # folder rather than by the project's own path
            append text [string map [list {$ROOT/build/rtl/revlo_cosim.vvp} revlo_cosim.vvp] $line] \n
        }
        close $fh
    }
    append text ".include [file join $::root build stim access.spice]\n"
    set fh [open [file join $::here access.sp]]
    set body [split [read $fh] \n]
    close $fh
    set extra "v(xdut.sae)"
    for {set b 0} {$b < 8} {incr b} { append extra " v(xdut.so$b) v(xdut.sob$b)" }
    set wr 0
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        # the deck's defaults for a hand run would override the corner's rails
        if {[regexp -nocase {^\s*\.param vdd=} $line]} continue
        if {[regexp {^wrdata access.txt } $line]} {
            set line "$line $extra"
            incr wr
        }
        append text $line \n
    }
    if {$wr != 1} { error "benches/access.sp: want one `wrdata access.txt` line, found $wr" }
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# an ngspice session on name.sp, the corner's header and netlist above one of the bench's decks
proc session {name title deck header netlist} {
    set fh [open $name.sp w]
    puts $fh "Revlo model bench: $title"
    puts $fh ".include $header"
    puts $fh ".include $netlist"
    puts $fh ".include [file join $::here $deck]"
    puts $fh ".end"
    close $fh
    ng::start $name.sp ${name}_ngspice.log
}

proc interp_ns {x} { return [format %.4f [expr {$x * 1e9}]] }

wave::main model_run "tclsh benches/model_run.tcl (as a command bench)" 0 {
    set header [env_file SIGNOFF_HEADER]
    set netlist [env_file SIGNOFF_NETLIST]
    set vddm [env_number SIGNOFF_VDD]
    set vddl [env_number SIGNOFF_VDDL]
    set corner $::env(SIGNOFF_CORNER)
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    cd $::env(SIGNOFF_DIR)

    # block runs over the rectangle
    write_loads $netlist model_loads.spice
    session blocks "block runs" model_blocks.sp $header $netlist
    set points {}
    foreach vm $::grid_vddm {
        foreach vl $::grid_vddl {
            set p [block_point $vm $vl ${vm}_$vl]
            if {$vm == $::offset_vddm && $vl == [lindex $::grid_vddl 0]} {
                set vos [offset_at $vm $vl [dict get $p r1 gap]]
            }
            lappend points $vm $vl $p
        }
    }
    ng::stop

    session hold "hold runs" model_leak.sp $header $netlist
    set leak [dict create]
    foreach vm $::grid_vddm { dict set leak $vm [hold_current $vm] }
    ng::stop

    session strike "strike runs" model_strike.sp $header $netlist
    set recovery [strike_cases $::strike_vddm $vddl]
    ng::stop

    # parameter table
    set fh [open params.txt w]
    puts $fh "# model parameters from the block runs at corner $corner"
    puts $fh [format "# sense offset %.2f mV, found at VDDM %s V" [expr {$vos * 1e3}] $::offset_vddm]
    puts $fh "corner $corner"
    puts $fh "columns vddm vddl t_rwl_ns t_sae_ns t_sense_ns t_shift_ns t_write0_ns t_write1_ns margin0_mv margin1_mv leak_na"
    foreach {vm vl p} $points {
        set r1 [dict get $p r1]
        set r0 [dict get $p r0]
        set m1 [expr {([dict get $r1 gap] - $vos) * 1e3}]
        set m0 [expr {(-[dict get $r0 gap] + $vos) * 1e3}]
        set t_rwl [expr {max([dict get $r1 t_rwl], [dict get $r0 t_rwl])}]
        set t_sae [expr {max([dict get $r1 t_sae], [dict get $r0 t_sae])}]
        set t_sense [expr {max([dict get $r1 t_sense], [dict get $r0 t_sense])}]
        set t_shift [expr {max([dict get $r1 t_shift], [dict get $r0 t_shift])}]
        puts $fh [format "point %s %s %s %s %s %s %.4f %.4f %.2f %.2f %.4f" $vm $vl \
                      [interp_ns $t_rwl] [interp_ns $t_sae] [interp_ns $t_sense] [interp_ns $t_shift] \
                      [dict get $p t_write0] [dict get $p t_write1] $m0 $m1 [expr {[dict get $leak $vm] * 1e9}]]
    }
    puts $fh [format "strike_window_ns %.0f" [expr {$::strike_window * 1e9}]]
    foreach {node bit t_node t_q} $recovery {
        set node_ns none
        if {$t_node ne ""} { set node_ns [format %.4f [expr {$t_node * 1e9}]] }
        puts $fh [format "recovery %s %s %s %s %.4f" $::strike_vddm $node $bit $node_ns [expr {$t_q * 1e9}]]
    }
    close $fh

    # transistor access run on the extracted column
    macro_deck access.sp $header $netlist
    file delete revlo_cosim.vvp
    file link -symbolic revlo_cosim.vvp [file join $::root build rtl revlo_cosim.vvp]
    if {![file readable revlo_cosim.vvp]} { error "no build/rtl/revlo_cosim.vvp: run make rtl" }
    if {[catch {exec ngspice -b access.sp > access_ngspice.log 2>@1} msg]} {
        error "transistor access run failed: $msg"
    }
    foreach line [split [read [set fh [open access_ngspice.log]]] \n] {
        if {[regexp $ng::fatal $line]} {
            close $fh
            error "transistor access run: [string trim $line] (access_ngspice.log)"
        }
    }
    close $fh
    set w [wave::read access.txt]
    set events {}
    foreach event [access_schedule [file join $::root build stim access.sched]] {
        lassign $event n t0 t1 bit dir
        lappend events [model::macro_read $w $vddm $vddl [expr {$t0 * 1e-9}] [expr {$t1 * 1e-9}] $bit $dir]
    }
    set tr [model::worst $events]

    # the model in Icarus on that table, at the corner's rails
    set sources {}
    foreach f {model/revlo_params.sv model/revlo_model.sv rtl/revlo_ctrl.sv rtl/revlo_bist.sv benches/model_access.sv} {
        lappend sources [file join $::root $f]
    }
    if {[catch {exec iverilog -g2012 -grelative-include -o model_access.vvp {*}$sources 2>@1} msg]} {
        error "iverilog failed on the model: $msg"
    }
    if {[catch {exec vvp -n model_access.vvp +revlo_params=params.txt +vddm=$vddm +vddl=$vddl 2>@1} text]} {
        error "the model failed at VDDM $vddm V, VDDL $vddl V: $text"
    }
    set fh [open model.txt w]
    puts -nonewline $fh $text
    close $fh
    set names {access_ns t_sae_ns t_sense_ns t_shift_ns t_rwl_ns margin_mv write_ns leakage_na_per_bit strike_recovery_ns}
    set m [model::figures $text model.txt $names]

    # each term of the model beside the transistor figure
    set out ""
    foreach line [split $text \n] {
        if {[string match "note: *" $line]} { append out $line \n }
    }
    foreach {name key} {access t_access sae t_sae sense t_sense shift t_shift} {
        set mine [expr {$name eq "access" ? [dict get $m access_ns] : [dict get $m t_${name}_ns]}]
        append out [format "%s_ns = %.4f\n" $name $mine]
        append out [format "tr_%s_ns = %.4f\n" $name [expr {[dict get $tr $key] * 1e9}]]
    }
    append out [format "access_error_pct = %.3f\n" [model::error_pct [dict get $m access_ns] [expr {[dict get $tr t_access] * 1e9}]]]
    foreach name {t_rwl_ns margin_mv write_ns leakage_na_per_bit} {
        append out [format "%s = %.4f\n" $name [dict get $m $name]]
    }
    if {[dict exists $m strike_recovery_ns]} {
        append out [format "strike_recovery_ns = %.4f\n" [dict get $m strike_recovery_ns]]
    }
    set out
}
