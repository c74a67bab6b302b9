# Write completion from the cell's Q, QB1 and QB2

# Last time in [s0,s1] at which column name enters its band and stays
# there to s1 (band: <= th for side lo, >= th for side hi); "" if it is
# outside the band at s1.
proc band_entry {w name th side s0 s1} {
    set pts [wave::Window $w $name $s0 $s1 "write window $name"]
    set entry ""
    set prev_in 0
    set tp ""
    set vp ""
    foreach {t v} $pts {
        set in [expr {$side eq "lo" ? $v <= $th : $v >= $th}]
        if {$in && $tp eq ""} {
            set entry $t
        } elseif {$in && !$prev_in} {
            # interpolated crossing of th between the two samples
            set entry [expr {$tp + ($th - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set prev_in $in
        set tp $t
        set vp $v
    }
    if {!$prev_in} { return "" }
    return $entry
}

# Write time (ns) of the write started at edge_ns toward value bit: the last moment in
# [edge, edge + 20 ns] at which Q, QB1 and QB2 all enter, and then stay inside, 10% of their
# final rails. A write not complete by then counts as 20 ns.
proc write_time {w edge_ns bit vddm} {
    set s0 [expr {$edge_ns * 1e-9}]
    set s1 [expr {($edge_ns + 20.0) * 1e-9}]
    if {$s1 > [wave::tmax $w] * (1 + 1e-9)} {
        error [format "write-%d at %g ns: wave ends at %g ns, before edge + 20 ns" \
                   $bit $edge_ns [expr {[wave::tmax $w] * 1e9}]]
    }
    if {$s0 < [wave::tmin $w]} {
        error [format "write-%d at %g ns: edge is before the wave starts" $bit $edge_ns]
    }
    set lo [expr {0.1 * $vddm}]
    set hi [expr {0.9 * $vddm}]
    if {$bit} {
        set bands [list v(q) $hi hi v(qb1) $lo lo v(qb2) $lo lo]
    } else {
        set bands [list v(q) $lo lo v(qb1) $hi hi v(qb2) $hi hi]
    }
    set done $s0
    foreach {name th side} $bands {
        set e [band_entry $w $name $th $side $s0 $s1]
        if {$e eq ""} { return [list 20.0 0] }
        set done [expr {max($done, $e)}]
    }
    return [list [expr {($done - $s0) * 1e9}] 1]
}
