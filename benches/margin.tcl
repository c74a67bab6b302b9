# Read margin at sense enable and write time of the bitcell

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here write_time.tcl]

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
