# Read margin at sense enable and write time of the bitcell

source [file join [file dirname [file normalize [info script]]] wave.tcl]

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

wave::main margin "tclsh margin.tcl KVFILE WRITEWAVE VDDM" 3 {
    lassign $argv kvfile wavefile vddm_s
    set vddm [wave::number $vddm_s "VDDM"]
    if {$vddm <= 0} { error "VDDM must be positive, got $vddm_s" }

    set need {rbl1_ref ref_rbl0 vos w0_edge w1_edge}
    set kv [dict create]
    foreach item [wave::lines $kvfile "figures file"] {
        lassign $item n f
        set where "$kvfile:$n"
        if {[llength $f] != 2} { error "$where: want `name value`" }
        lassign $f k v
        if {$k ni $need} { error "$where: unknown name '$k' (want: $need)" }
        if {[dict exists $kv $k]} { error "$where: '$k' given twice" }
        dict set kv $k [wave::number $v "$where: $k"]
    }
    foreach k $need {
        if {![dict exists $kv $k]} { error "$kvfile: missing '$k'" }
    }
    dict with kv {}

    # a stored 1 reads right while its gap exceeds the signed offset, a stored 0 while -ref_rbl0 is below it
    set m1 [expr {$rbl1_ref - $vos}]
    set m0 [expr {$ref_rbl0 + $vos}]
    set m [expr {min($m1, $m0)}]

    # The edges are interpolated CLK crossings one 20 ns cycle apart, on steps of up to
    # 0.1 ns, so they may fall a few picoseconds short; 10 ps is allowed.
    if {$w1_edge < $w0_edge + 20.0 - 0.01} {
        error "$kvfile: w1_edge ($w1_edge ns) must be at least 20 ns after w0_edge ($w0_edge ns)"
    }
    set w [wave::read $wavefile]
    foreach c {v(q) v(qb1) v(qb2)} {
        if {$c ni [wave::columns $w]} { error "$wavefile: no column '$c'" }
    }
    set out ""
    lassign [write_time $w $w0_edge 0 $vddm] t0 ok0
    lassign [write_time $w $w1_edge 1 $vddm] t1 ok1
    if {!$ok0} { append out "note: write-0 not complete by edge + 20 ns, counted as 20 ns\n" }
    if {!$ok1} { append out "note: write-1 not complete by edge + 20 ns, counted as 20 ns\n" }

    append out [format "read_margin_mv = %.2f\n" [expr {$m * 1e3}]]
    append out [format "read1_margin_mv = %.2f\n" [expr {$m1 * 1e3}]]
    append out [format "read0_margin_mv = %.2f\n" [expr {$m0 * 1e3}]]
    append out [format "vos_mv = %.2f\n" [expr {$vos * 1e3}]]
    append out [format "t_write0_ns = %.4f\n" $t0]
    append out [format "t_write1_ns = %.4f\n" $t1]
    append out [format "write_slack_ns = %.4f\n" [expr {10.0 - max($t0, $t1)}]]
    set out
}
