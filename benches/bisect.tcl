# Signed sense-amplifier offset by bisection on the VREF offset

namespace eval bisect {}

# bisect::offset probe lo hi steps -> dict vos step lo hi undecided probes
#
# probe is a command prefix called with one VREF offset (V). It returns a dict:
#   read1    1 when the amplifier read 1, else 0
#   gap      V(RBL) - V(REF) at the SAE edge (V)
#   settled  1 when an output had passed VDDM/2 at the decision time
# The amplifier must read 1 at lo and 0 at hi. The ends are probed only when the search
# never moved off them, because every probe costs a transient. Raising VREF can only
# lower the gap, so a gap that does not fall strictly between the gaps already seen on
# either side is an error. vos is the mean of the gaps at the two ends of the last
# bracket, step their difference.
proc bisect::offset {probe lo hi steps} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        error "offset search: want lo < hi, got '$lo' and '$hi'"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "offset search: want a step count of at least 1, got '$steps'"
    }
    set undecided 0
    set probes 0
    set g_lo ""
    set g_hi ""

    for {set k 0} {$k < $steps} {incr k} {
        set mid [expr {($lo + $hi) / 2.0}]
        set r [bisect::Probe $probe $mid]
        incr probes
        set g [dict get $r gap]
        bisect::Between $mid $g $g_lo $g_hi
        if {![dict get $r settled]} { incr undecided }
        if {[dict get $r read1]} {
            set lo $mid
            set g_lo $g
        } else {
            set hi $mid
            set g_hi $g
        }
    }

    # ends the search never left
    if {$g_lo eq ""} {
        set r [bisect::Probe $probe $lo]
        incr probes
        set g_lo [dict get $r gap]
        bisect::Between $lo $g_lo "" $g_hi
        if {![dict get $r settled]} { incr undecided }
        if {![dict get $r read1]} {
            error [format "offset search: no bracket, reads 0 at the low end (VREF %+.1f mV, gap %+.2f mV)" \
                       [expr {$lo * 1e3}] [expr {$g_lo * 1e3}]]
        }
    }
    if {$g_hi eq ""} {
        set r [bisect::Probe $probe $hi]
        incr probes
        set g_hi [dict get $r gap]
        bisect::Between $hi $g_hi $g_lo ""
        if {![dict get $r settled]} { incr undecided }
        if {[dict get $r read1]} {
            error [format "offset search: no bracket, reads 1 at the high end (VREF %+.1f mV, gap %+.2f mV)" \
                       [expr {$hi * 1e3}] [expr {$g_hi * 1e3}]]
        }
    }
    return [dict create vos [expr {($g_lo + $g_hi) / 2.0}] step [expr {$g_lo - $g_hi}] \
                lo $lo hi $hi undecided $undecided probes $probes]
}

# bisect::sense table vddm t0 t_decide -> dict read1 gap settled t_sae
#
# One read in a wrdata table with v(sae), v(rbl), v(xsa.ref), v(so) and v(sob): the
# gap V(RBL) - V(REF) where SAE first rises through VDDM/2 after t0, and the latch's
# decision at t_decide, which SO above SOB reads as 1.
proc bisect::sense {table vddm t0 t_decide} {
    foreach c {v(sae) v(rbl) v(xsa.ref) v(so) v(sob)} {
        if {$c ni [wave::columns $table]} { error "[dict get $table path]: no column '$c'" }
    }
    set half [expr {$vddm / 2.0}]
    set t_sae [wave::cross $table v(sae) $half rise $t0 $t_decide]
    if {$t_sae eq ""} {
        error [format "%s: SAE does not rise through %.3f V between %g and %g ns" \
                   [dict get $table path] $half [expr {$t0 * 1e9}] [expr {$t_decide * 1e9}]]
    }
    set gap [expr {[wave::at $table v(rbl) $t_sae] - [wave::at $table v(xsa.ref) $t_sae]}]
    set so [wave::at $table v(so) $t_decide]
    set sob [wave::at $table v(sob) $t_decide]
    return [dict create read1 [expr {$so > $sob}] gap $gap \
                settled [expr {$so > $half || $sob > $half}] t_sae $t_sae]
}

proc bisect::Probe {probe voff} {
    set r [{*}$probe $voff]
    foreach key {read1 gap settled} {
        if {![dict exists $r $key]} {
            error [format "offset search: probe at VREF %+.3f mV gave no '%s'" [expr {$voff * 1e3}] $key]
        }
        if {![string is double -strict [dict get $r $key]]} {
            error [format "offset search: probe at VREF %+.3f mV gave %s '%s', not a number" \
                       [expr {$voff * 1e3}] $key [dict get $r $key]]
        }
    }
    return $r
}

# a gap must lie below the gap of the read-1 end and above that of the read-0 end
proc bisect::Between {voff g g_lo g_hi} {
    if {($g_lo ne "" && !($g < $g_lo)) || ($g_hi ne "" && !($g > $g_hi))} {
        set lo_s [expr {$g_lo eq "" ? "none" : [format %+.3f [expr {$g_lo * 1e3}]]}]
        set hi_s [expr {$g_hi eq "" ? "none" : [format %+.3f [expr {$g_hi * 1e3}]]}]
        error [format "offset search: non-monotonic step at VREF %+.3f mV: gap %+.3f mV is not below %s and above %s mV" \
                   [expr {$voff * 1e3}] [expr {$g * 1e3}] $lo_s $hi_s]
    }
}

# bisect::widening probe centre spans -> the dict of bisect::offset
#
# spans is a list of {half steps}, narrowest first. Each is searched as centre +- half in
# steps bisections until one brackets the offset; a search with no bracket passes on to the
# next span, and the last span's error stands. Any other error stands at once. probes and
# undecided count every probe of every span.
proc bisect::widening {probe centre spans} {
    if {[llength $spans] < 1} { error "offset search: no span given" }
    variable calls 0
    variable unsettled 0
    foreach span $spans {
        lassign $span half steps
        set code [catch {bisect::offset [list bisect::Counted $probe] \
                             [expr {$centre - $half}] [expr {$centre + $half}] $steps} r opts]
        if {$code == 0} {
            dict set r probes $calls
            dict set r undecided $unsettled
            return $r
        }
        if {![string match "offset search: no bracket*" $r] || $span eq [lindex $spans end]} {
            return -options $opts $r
        }
    }
}

proc bisect::Counted {probe voff} {
    variable calls
    variable unsettled
    set r [bisect::Probe $probe $voff]
    incr calls
    if {![dict get $r settled]} { incr unsettled }
    return $r
}
