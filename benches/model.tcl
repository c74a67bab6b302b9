# Figures of the model bench's block runs and transistor access run

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval model {}

# A capacitor value as the extraction writes it, with an optional scale suffix
proc model::Farads {s what} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m)?$} $s -> x suffix]} {
        error "$what: not a capacitance: '$s'"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]
    return [expr {[wave::number $x $what] * $scale}]
}

# model::port_loads netlist subckt ports -> dict port -> capacitance (F) on that port net
#
# Sums every capacitor of the subcircuit with one terminal on the port, whatever the other
# terminal, so coupling to the block's own nets counts as load. A port with no capacitor is
# an error: its wiring would silently be left out.
proc model::port_loads {netlist subckt ports} {
    set lines [wave::lines $netlist "netlist"]
    set inside 0
    set found 0
    set loads [dict create]
    foreach p $ports { dict set loads [string tolower $p] 0.0 }
    foreach item $lines {
        lassign $item n f
        set key [string tolower [lindex $f 0]]
        if {$key eq ".subckt"} {
            set inside [expr {[string tolower [lindex $f 1]] eq [string tolower $subckt]}]
            if {$inside} { set found 1 }
            continue
        }
        if {$key eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match c* $key]} continue
        if {[llength $f] < 4} { error "$netlist:$n: capacitor line with [llength $f] fields" }
        lassign $f - a b v
        set c [Farads $v "$netlist:$n"]
        foreach node [list [string tolower $a] [string tolower $b]] {
            if {[dict exists $loads $node]} { dict set loads $node [expr {[dict get $loads $node] + $c}] }
        }
    }
    if {!$found} { error "$netlist: no subcircuit $subckt" }
    dict for {p c} $loads {
        if {$c <= 0} { error "$netlist: no capacitor on port $p of $subckt" }
    }
    return $loads
}

proc model::Need {w names} {
    foreach c $names {
        if {$c ni [wave::columns $w]} { error "[dict get $w path]: no column '$c'" }
    }
}

proc model::Cross {w name level dir t0 t1 what} {
    set t [wave::cross $w $name $level $dir $t0 $t1]
    if {$t eq ""} {
        error [format "%s: %s does not %s through %.3f V between %.3f and %.3f ns" \
                   [dict get $w path] $what $dir $level [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]]
    }
    return $t
}

# model::block_read w vddm vddl t0 t1 bit -> dict t_rwl t_sae t_sense t_shift gap (s, V)
#
# One read of the block runs' column in [t0,t1] that must return bit, else an error that
# gives the gap. Times from the CLK
# rise at VDDL/2: the read wordline at VDDL/2, SAE at VDDM/2, then the sense output that
# goes high (SO for a 1, SOB for a 0) at VDDM/2, then Q at VDDL/2. gap is RBL less the
# sampled reference at the SAE edge.
proc model::block_read {w vddm vddl t0 t1 bit} {
    Need $w {v(clk) v(rwl0) v(sae) v(xcol.rbl) v(xcol.xsa_ref) v(so) v(sob) v(dout)}
    if {$bit ni {0 1}} { error "block_read: bit must be 0 or 1, got '$bit'" }
    set hl [expr {$vddl / 2.0}]
    set hm [expr {$vddm / 2.0}]
    set tclk [Cross $w v(clk) $hl rise $t0 $t1 "CLK"]
    set trwl [Cross $w v(rwl0) $hl rise $tclk $t1 "RWL0"]
    set tsae [Cross $w v(sae) $hm rise $tclk $t1 "SAE"]
    set gap [expr {[wave::at $w v(xcol.rbl) $tsae] - [wave::at $w v(xcol.xsa_ref) $tsae]}]

    # the decision 0.5 ns before the window ends, where CLK falls and resets the amplifier
    set td [expr {$t1 - 0.5e-9}]
    set read [expr {[wave::at $w v(so) $td] > [wave::at $w v(sob) $td]}]
    if {$read != $bit} {
        error [format "%s: a read of %d returned %d, RBL - REF %+.1f mV at SAE" \
                   [dict get $w path] $bit $read [expr {$gap * 1e3}]]
    }
    set out [expr {$bit ? "v(so)" : "v(sob)"}]
    set tso [Cross $w $out $hm rise $tsae $t1 "the sense output $out"]
    set tq [Cross $w v(dout) $hl [expr {$bit ? "rise" : "fall"}] $tso $t1 "Q"]
    return [dict create t_rwl [expr {$trwl - $tclk}] t_sae [expr {$tsae - $tclk}] \
                t_sense [expr {$tso - $tsae}] t_shift [expr {$tq - $tso}] gap $gap]
}

# model::macro_read w vddm vddl t0 t1 bit dir -> dict t_access t_sae t_sense t_shift (s)
#
# One access event of the transistor macro, as the access bench defines it: the CLK rise
# at VDDL/2 to Q(bit) at VDDL/2 in direction dir, split at SAE and at the column's sense
# output that goes high (SO for a rising Q, SOB for a falling one).
proc model::macro_read {w vddm vddl t0 t1 bit dir} {
    if {![regexp {^[0-7]$} $bit]} { error "macro_read: bit must be 0..7, got '$bit'" }
    if {$dir ni {rise fall}} { error "macro_read: dir must be rise or fall, got '$dir'" }
    set out [expr {$dir eq "rise" ? "v(xdut.so$bit)" : "v(xdut.sob$bit)"}]
    Need $w [list v(clk) v(q$bit) v(xdut.sae) $out]
    set hl [expr {$vddl / 2.0}]
    set hm [expr {$vddm / 2.0}]
    set tclk [Cross $w v(clk) $hl rise $t0 $t1 "CLK"]
    set tsae [Cross $w v(xdut.sae) $hm rise $tclk $t1 "SAE"]
    set tso [Cross $w $out $hm rise $tsae $t1 "the sense output $out"]
    set tq [Cross $w v(q$bit) $hl $dir $tso $t1 "Q$bit"]
    return [dict create t_access [expr {$tq - $tclk}] t_sae [expr {$tsae - $tclk}] \
                t_sense [expr {$tso - $tsae}] t_shift [expr {$tq - $tso}]]
}

# model::worst events -> the event dict with the largest t_access
proc model::worst {events} {
    if {[llength $events] == 0} { error "worst of no access events" }
    set best [lindex $events 0]
    foreach e [lrange $events 1 end] {
        if {[dict get $e t_access] > [dict get $best t_access]} { set best $e }
    }
    return $best
}

# model::back_in_band w name t_on t_end band -> s after t_on, or "" if not back by t_end
#
# From the strike's onset t_on to the moment after which the column stays within band (V)
# of its level at onset, up to t_end. Q is judged so, at 10% of VDDM.
proc model::back_in_band {w name t_on t_end band} {
    Need $w [list $name]
    set pre [wave::at $w $name $t_on]
    set back $t_on
    set inside 1
    set tp ""
    foreach {t v} [wave::Window $w $name $t_on $t_end "recovery of $name"] {
        set in [expr {abs($v - $pre) <= $band}]
        if {$in && !$inside} {
            set edge [expr {$v > $pre ? $pre + $band : $pre - $band}]
            set back [expr {$tp + ($edge - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set inside $in
        set tp $t
        set vp $v
    }
    if {!$inside} { return "" }
    return [expr {$back - $t_on}]
}

# model::back_on_side w name t_on t_end mid -> s after t_on, or "" if not back by t_end
#
# From t_on to the moment after which the column stays on the side of mid that it was on at
# onset. A feedback node that floats in hold has no level to return to, only a logic side:
# QB1 of a stored 1 settles near 0.3 V after a strike lifts it, not back at 0 V.
proc model::back_on_side {w name t_on t_end mid} {
    Need $w [list $name]
    set high [expr {[wave::at $w $name $t_on] > $mid}]
    set back $t_on
    set inside 1
    set tp ""
    foreach {t v} [wave::Window $w $name $t_on $t_end "recovery of $name"] {
        set in [expr {($v > $mid) == $high}]
        if {$in && !$inside} {
            set back [expr {$tp + ($mid - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set inside $in
        set tp $t
        set vp $v
    }
    if {!$inside} { return "" }
    return [expr {$back - $t_on}]
}

# model::figures text source names -> dict name value, from the model's access bench
#
# Every line is a figure `name = number` or a note; any other line, a name not in names, a
# figure printed twice or one never printed fails. strike_recovery_ns may be absent.
proc model::figures {text source names} {
    set found [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line]
        if {$line eq "" || [string match "note: *" $line]} continue
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "$source:$n: unparsed line: '$line'"
        }
        if {$name ni $names} { error "$source:$n: unknown figure '$name'" }
        if {[dict exists $found $name]} { error "$source:$n: $name printed twice" }
        dict set found $name [wave::number $value "$source:$n: $name"]
    }
    foreach name $names {
        if {$name ne "strike_recovery_ns" && ![dict exists $found $name]} {
            error "$source: no figure '$name'"
        }
    }
    return $found
}

# model::error_pct model transistor -> |model - transistor| / transistor, in percent
proc model::error_pct {model transistor} {
    if {!($transistor > 0)} { error "transistor access $transistor ns is not positive" }
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
}
