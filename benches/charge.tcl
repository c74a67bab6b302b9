# VDDM charge of the charge bench by block, over the power bench's window

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval charge {
    variable kinds {cells mpb2 prewd sa}
    variable pins {clk we re a2 a1 a0 d0 d1 d2 d3 d4 d5 d6 d7}
}

# Pin sources of a stimulus as written by stim.tcl -> dict pin -> {t v t v ...}, t in s, v 0 or 1
proc charge::pwl {path} {
    variable pins
    set out [dict create]
    foreach item [wave::lines $path "stimulus"] {
        lassign $item n f
        set line [join $f]
        if {[regexp {^(\*|\.param\s|\.ic\s)} $line]} continue
        if {![regexp -nocase {^vs_(\w+) s_(\w+) 0 pwl\((.*)\)$} $line -> name node points]} {
            error "$path:$n: cannot read '$line'"
        }
        if {$name ne $node} { error "$path:$n: source vs_$name drives s_$node" }
        if {[dict exists $out $name]} { error "$path:$n: pin $name twice" }
        set points [regexp -all -inline {\S+} $points]
        if {![llength $points] || [llength $points] % 2} { error "$path:$n: pwl of $name has an odd count" }
        set list {}
        set last -1
        foreach {t v} $points {
            if {![regexp {^([0-9.]+)n$} $t -> ns] || ![string is double -strict $ns]} {
                error "$path:$n: pin $name: not a time in ns: '$t'"
            }
            set t [expr {$ns * 1e-9}]
            if {$t < $last} { error "$path:$n: pin $name: time decreases at $ns ns" }
            set last $t
            switch -- $v {
                0 { lappend list $t 0 }
                \{vddl\} { lappend list $t 1 }
                default { error "$path:$n: pin $name: level '$v' is neither 0 nor {vddl}" }
            }
        }
        dict set out $name $list
    }
    foreach p $pins {
        if {![dict exists $out $p]} { error "$path: no source for pin $p" }
    }
    return $out
}

# Q of each cell from the stimulus's .ic lines -> dict "word bit" -> 0 or 1
proc charge::hold_state {path} {
    set out [dict create]
    foreach item [wave::lines $path "stimulus"] {
        lassign $item n f
        if {[string tolower [lindex $f 0]] ne ".ic"} continue
        foreach x [lrange $f 1 end] {
            if {![regexp {^v\(xdut\.xcol([0-7])\.xb([0-7])\.(\w+)\)=(\S+)$} $x -> j i node value]} {
                error "$path:$n: not a cell node: '$x'"
            }
            if {$node ne "q"} continue
            switch -- $value {
                0 { dict set out "$i $j" 0 }
                \{vdd\} { dict set out "$i $j" 1 }
                default { error "$path:$n: Q of word $i bit $j starts at '$value'" }
            }
        }
    }
    return $out
}

# level of a pin at t; a pin changing at t is an error
proc charge::level {points pin t} {
    set v [lindex $points 1]
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        if {$tb eq ""} break
        if {$va != $vb && $ta <= $t && $t < $tb} {
            error [format "pin %s changes at the clock edge at %g ns" $pin [expr {$t * 1e9}]]
        }
        if {$tb <= $t} { set v $vb }
    }
    return $v
}

# Cycles of the stimulus: each from a falling clock edge (t = 0 for the first) to the next,
# with one rising edge inside -> list of dicts start end rise op addr data
proc charge::cycles {pwl} {
    set clk [dict get $pwl clk]
    if {[lindex $clk 0] != 0 || [lindex $clk 1] != 0} { error "the clock does not start low at t = 0" }
    set bounds {0.0}
    set rises {}
    foreach {ta va} [lrange $clk 0 end-2] {tb vb} [lrange $clk 2 end] {
        if {$tb eq ""} break
        if {$va < $vb} { lappend rises $ta }
        if {$va > $vb} { lappend bounds $ta }
    }
    set out {}
    foreach t0 [lrange $bounds 0 end-1] t1 [lrange $bounds 1 end] {
        set inside {}
        foreach r $rises { if {$r > $t0 && $r < $t1} { lappend inside $r } }
        if {[llength $inside] != 1} {
            error [format "the clock rises %d times between %g and %g ns" [llength $inside] \
                       [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]]
        }
        set r [lindex $inside 0]
        set at {}
        foreach p {we re a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0} { dict set at $p [level [dict get $pwl $p] $p $r] }
        set op [dict get {00 idle 10 write 01 read 11 both} "[dict get $at we][dict get $at re]"]
        set addr [expr {4 * [dict get $at a2] + 2 * [dict get $at a1] + [dict get $at a0]}]
        set data 0
        foreach p {d7 d6 d5 d4 d3 d2 d1 d0} { set data [expr {2 * $data + [dict get $at $p]}] }
        lappend out [dict create start $t0 end $t1 rise $r op $op addr $addr data $data]
    }
    return $out
}

# Reads of a schedule -> list of {t_s byte}
proc charge::reads {path} {
    set out {}
    foreach item [wave::lines $path "schedule"] {
        lassign $item n f
        switch -- [lindex $f 0] {
            figure {}
            read {
                lassign $f - t hex
                if {[llength $f] < 4 || ![regexp {^[0-9a-fA-F]{2}$} $hex]} {
                    error "$path:$n: cannot read '[join $f]'"
                }
                lappend out [list [expr {[wave::number $t "$path:$n: read time"] * 1e-9}] [expr {"0x$hex"}]]
            }
            default { error "$path:$n: cannot read '[join $f]'" }
        }
    }
    return $out
}

# Each cycle of the window with the word of a read: the word as the writes before it left it,
# which the schedule's read after that clock edge must agree with
proc charge::window_cycles {cycles state reads from to} {
    set bounds {}
    foreach c $cycles { lappend bounds [dict get $c start] [dict get $c end] }
    foreach {t what} [list $from start $to end] {
        if {![llength [lmap b $bounds { if {abs($b - $t) < 1e-15} { set b } else continue }]]} {
            error [format "the window's %s at %g ns is not a cycle boundary" $what [expr {$t * 1e9}]]
        }
    }
    set out {}
    foreach c $cycles k [lsearch -all $cycles *] {
        set op [dict get $c op]
        set addr [dict get $c addr]
        set start [format %g [expr {[dict get $c start] * 1e9}]]
        if {[dict get $c start] >= $from - 1e-15 && [dict get $c end] <= $to + 1e-15} {
            if {$op eq "read"} {
                set word 0
                for {set j 7} {$j >= 0} {incr j -1} {
                    if {![dict exists $state "$addr $j"]} {
                        error "cycle at $start ns reads word $addr bit $j, which nothing has set"
                    }
                    set word [expr {2 * $word + [dict get $state "$addr $j"]}]
                }
                set next [expr {$k + 1 < [llength $cycles] ? [dict get [lindex $cycles $k+1] rise] : Inf}]
                set seen {}
                foreach r $reads {
                    lassign $r t byte
                    if {$t > [dict get $c rise] && $t <= $next} { lappend seen $byte }
                }
                if {[llength $seen] != 1} { error "the schedule has [llength $seen] reads of the cycle at $start ns" }
                if {[lindex $seen 0] != $word} {
                    error [format "the cycle at %s ns reads %02x, the schedule expects %02x" $start $word [lindex $seen 0]]
                }
                dict set c word $word
            } elseif {$op ne "write"} {
                error "cycle at $start ns is [dict get {idle "an idle" both "a write with RE high"} $op] cycle, neither a write nor a read"
            }
            lappend out $c
        }
        if {$op in {write both}} {
            for {set j 0} {$j < 8} {incr j} { dict set state "$addr $j" [expr {([dict get $c data] >> $j) & 1}] }
        }
    }
    if {![llength $out]} { error "no cycle in the window" }
    return $out
}

# Integral of a column over [a, b], segment by segment. ngspice writes a breakpoint twice, and
# the zero-width step between the two rows adds nothing, so a cycle's charge ends with the
# value just before its closing breakpoint and the next starts with the value after it.
proc charge::integral {time v a b} {
    set n [llength $time]
    set q 0.0
    for {set i [wave::Index $time $a]} {$i < $n - 1} {incr i} {
        set ta [lindex $time $i]
        set tb [lindex $time $i+1]
        if {$ta >= $b} break
        if {$tb <= $ta} continue
        set va [lindex $v $i]
        set vb [lindex $v $i+1]
        set lo [expr {max($ta, $a)}]
        set hi [expr {min($tb, $b)}]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set q [expr {$q + 0.5 * ($va + $slope * ($lo - $ta) + $va + $slope * ($hi - $ta)) * ($hi - $lo)}]
    }
    return $q
}

# wave column of a block; ngspice gives a source's current positive from + to -, so into a
# block and out of the bench's own VDDM source
proc charge::column {block} {
    if {$block eq "vddm"} { return i(vvddm) }
    if {$block eq "timer"} { return i(v.xdut.vtimer) }
    return "i(v.xdut.v$block)"
}

# The table: dict of blocks (block -> avg_ua, and charges: kind -> pC per cycle of that kind),
# the macro's charge per cycle (macro: ops, pc), and the totals
proc charge::table {wavefile stimulus schedule from_ns to_ns} {
    variable kinds
    set from [expr {[wave::number $from_ns "FROM_NS"] * 1e-9}]
    set to [expr {[wave::number $to_ns "TO_NS"] * 1e-9}]
    if {$to <= $from} { error "the window must end after it starts ($from_ns to $to_ns ns)" }
    set pwl [pwl $stimulus]
    set cycles [window_cycles [cycles $pwl] [hold_state $stimulus] [reads $schedule] $from $to]

    set w [wave::read $wavefile]
    set blocks [list timer]
    for {set j 0} {$j < 8} {incr j} { foreach k $kinds { lappend blocks ${k}_$j } }
    foreach b [list vddm {*}$blocks] {
        if {[column $b] ni [wave::columns $w]} { error "$wavefile: no column '[column $b]'" }
    }
    if {$from < [wave::tmin $w] || $to > [wave::tmax $w] * (1 + 1e-9)} {
        error [format "%s: the window %s to %s ns is not inside the wave (%g to %g ns)" $wavefile \
                   $from_ns $to_ns [expr {[wave::tmin $w] * 1e9}] [expr {[wave::tmax $w] * 1e9}]]
    }
    set to [expr {min($to, [wave::tmax $w])}]
    set time [dict get $w time]

    set result [dict create]
    set sum 0.0
    set macro [lrepeat [llength $cycles] 0.0]
    foreach b $blocks {
        set v [dict get $w cols [column $b]]
        set avg [expr {[integral $time $v $from $to] / ($to - $from) * 1e6}]
        set sum [expr {$sum + $avg}]
        set q [dict create]
        foreach c $cycles i [lsearch -all $cycles *] {
            set t0 [dict get $c start]
            set t1 [dict get $c end]
            set pc [expr {[integral $time $v $t0 [expr {min($t1, $to)}]] * 1e12}]
            if {$b eq "timer"} {
                set kind [dict get $c op]
            } else {
                set j [lindex [split $b _] 1]
                set value [dict get $c [expr {[dict get $c op] eq "write" ? "data" : "word"}]]
                set kind [dict get $c op][expr {($value >> $j) & 1}]
            }
            dict lappend q $kind $pc
            lset macro $i [expr {[lindex $macro $i] + $pc}]
        }
        dict set result blocks $b [dict create avg_ua $avg charges $q]
    }
    set vddm [expr {-[integral $time [dict get $w cols [column vddm]] $from $to] / ($to - $from) * 1e6}]
    if {$vddm <= 0} { error [format "the VDDM source delivers %.4f uA" $vddm] }
    set diff [expr {100.0 * ($sum - $vddm) / $vddm}]
    if {abs($diff) > 0.1} {
        error [format "the blocks sum to %.4f uA and the VDDM source gives %.4f uA, %.3f%% apart (over 0.1%%)" \
                   $sum $vddm $diff]
    }
    dict set result sum_ua $sum
    dict set result vddm_ua $vddm
    dict set result diff_pct $diff
    set ops {}
    foreach c $cycles { lappend ops [dict get $c op] }
    dict set result macro [dict create ops $ops pc $macro]
    return $result
}

proc charge::mean {list} { expr {[tcl::mathop::+ {*}$list] / [llength $list]} }

# Lines "name = number": each block, each kind of block over the columns (current summed, charge
# per column and cycle), the macro's charge per cycle, and the totals
proc charge::report {t} {
    variable kinds
    set out ""
    set order {write1 write0 read1 read0 write read}
    dict for {b r} [dict get $t blocks] {
        set name [expr {$b eq "timer" ? "timer" : "col[lindex [split $b _] 1]_[lindex [split $b _] 0]"}]
        append out [format "%s_avg_ua = %.4f\n" $name [dict get $r avg_ua]]
        foreach k $order {
            if {[dict exists $r charges $k]} {
                append out [format "%s_%s_pc = %.5f\n" $name $k [mean [dict get $r charges $k]]]
            }
        }
    }
    foreach k $kinds {
        set avg 0.0
        set q [dict create]
        dict for {b r} [dict get $t blocks] {
            if {![string match ${k}_* $b]} continue
            set avg [expr {$avg + [dict get $r avg_ua]}]
            dict for {kind list} [dict get $r charges] { dict lappend q $kind {*}$list }
        }
        append out [format "%s_avg_ua = %.4f\n" $k $avg]
        foreach kind $order {
            if {[dict exists $q $kind]} { append out [format "%s_%s_pc = %.5f\n" $k $kind [mean [dict get $q $kind]]] }
        }
    }
    # the macro per cycle: every block's charge in that cycle
    set per [dict create]
    foreach op [dict get $t macro ops] pc [dict get $t macro pc] { dict lappend per $op $pc }
    foreach op {write read} {
        if {[dict exists $per $op]} { append out [format "macro_%s_pc = %.5f\n" $op [mean [dict get $per $op]]] }
    }
    set diff [format %.4f [dict get $t diff_pct]]
    if {$diff == 0} { set diff 0.0000 }
    append out [format "blocks_avg_ua = %.4f\nvddm_avg_ua = %.4f\nblocks_vddm_diff_pct = %s\n" \
                    [dict get $t sum_ua] [dict get $t vddm_ua] $diff]
    return $out
}

wave::main charge "tclsh charge.tcl WAVE STIMULUS SCHEDULE FROM_NS TO_NS" 5 {
    charge::report [charge::table {*}$argv]
}
