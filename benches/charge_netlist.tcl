# Charge bench macro and stimulus: tclsh benches/charge_netlist.tcl POWER_STIMULUS OUTDIR

proc slurp {path} {
    if {[catch {open $path} fh]} { error "cannot open $path: $fh" }
    set text [read $fh]
    close $fh
    return $text
}

# cards of one .subckt NAME ... .ends block, continuation lines joined; comments dropped
proc subckt {text name path} {
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1 }
        if {!$inside || [regexp {^\s*(\*|$)} $line]} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} { error "$path: continuation line before any card" }
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { return $cards }
        lappend cards [string trim $line]
    }
    error "$path: no complete .subckt $name"
}

# ports of a .subckt card
proc ports {card} {
    set f [regexp -all -inline {\S+} $card]
    set out {}
    foreach p [lrange $f 2 end] {
        if {[string match *=* $p]} break
        lappend out $p
    }
    return $out
}

# An X card -> {name nodes subckt params}. Every device in these netlists is an X card (kit
# devices are subcircuits), so any other element is refused rather than guessed at.
proc xcard {card path} {
    set f [regexp -all -inline {\S+} $card]
    if {![string match -nocase x* [lindex $f 0]]} { error "$path: not a subcircuit instance: '$card'" }
    set i 1
    while {$i < [llength $f] && ![string match *=* [lindex $f $i]]} { incr i }
    if {$i < 3} { error "$path: instance with no nodes: '$card'" }
    list [lindex $f 0] [lrange $f 1 $i-2] [lindex $f $i-1] [lrange $f $i end]
}

proc xjoin {name nodes sub params} { join [list $name {*}$nodes $sub {*}$params] }

# positions of VDDM in a node list
proc supply_at {nodes} { lsearch -all -nocase -exact $nodes VDDM }

proc relative_to {out here} {
    set from [file split [file dirname [file normalize $out]]]
    set to [file split $here]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} { incr common }
    file join {*}[lrepeat [expr {[llength $from] - $common}] ..] {*}[lrange $to $common end]
}

# revlo_prewd with MPB2 (source and body) on a port of its own, VDDM_MPB2, after VDDM
proc prewd_copy {cards path} {
    set header [lindex $cards 0]
    set p [ports $header]
    set at [supply_at $p]
    if {[llength $at] != 1} { error "$path: revlo_prewd has [llength $at] VDDM ports" }
    set out [list [join [list .subckt revlo_prewd_charge {*}[linsert $p [expr {$at + 1}] VDDM_MPB2]]]]
    set found 0
    foreach card [lrange $cards 1 end] {
        lassign [xcard $card $path] name nodes sub params
        if {[string equal -nocase $name XMPB2]} {
            incr found
            if {![llength [supply_at $nodes]]} { error "$path: XMPB2 is not on VDDM" }
            foreach i [supply_at $nodes] { lset nodes $i VDDM_MPB2 }
        }
        lappend out [xjoin $name $nodes $sub $params]
    }
    if {$found != 1} { error "$path: $found devices XMPB2 in revlo_prewd" }
    lappend out ".ends revlo_prewd_charge"
    return $out
}

# revlo_column on the schematic leaves, each block on its own VDDM port, with the drawn
# bit-line wiring
set column_blocks {revlo_bitcell VDDM_CELLS revlo_prewd VDDM_PREWD revlo_sa VDDM_SA}

proc column_copy {cards path prewd_at} {
    global column_blocks
    set p [ports [lindex $cards 0]]
    set at [supply_at $p]
    if {[llength $at] != 1} { error "$path: revlo_column has [llength $at] VDDM ports" }
    set out [list [join [list .subckt revlo_column_charge \
        {*}[lreplace $p $at $at VDDM_CELLS VDDM_MPB2 VDDM_PREWD VDDM_SA]]]]
    set count [dict create]
    foreach card [lrange $cards 1 end] {
        lassign [xcard $card $path] name nodes sub params
        set at [supply_at $nodes]
        if {[llength $at]} {
            if {![dict exists $column_blocks $sub]} {
                error "$path: $name ($sub) takes VDDM and belongs to no block"
            }
            foreach i $at { lset nodes $i [dict get $column_blocks $sub] }
            dict incr count $sub
        }
        if {$sub eq "revlo_prewd"} {
            if {[lsearch -exact $at $prewd_at] < 0} { error "$path: $name has no VDDM at its VDDM port" }
            set nodes [linsert $nodes [expr {$prewd_at + 1}] VDDM_MPB2]
            set sub revlo_prewd_charge
        }
        lappend out [xjoin $name $nodes $sub $params]
    }
    foreach {sub want} {revlo_bitcell 8 revlo_prewd 1 revlo_sa 1} {
        set n [expr {[dict exists $count $sub] ? [dict get $count $sub] : 0}]
        if {$n != $want} { error "$path: $n instances of $sub on VDDM, not $want" }
    }
    lappend out "xwire RBL WBL VSS revlo_bitline" ".ends revlo_column_charge"
    return $out
}

# The macro with each VDDM block behind a 0 V source of its own: vtimer, and vcells_J, vmpb2_J,
# vprewd_J and vsa_J in column J. A source's current is positive into its block.
proc macro_copy {cards path column_at} {
    set out [list [regsub {^\.subckt\s+revlo_macro\s} [lindex $cards 0] ".subckt revlo_macro_charge "]]
    set sources {}
    set columns {}
    set timers 0
    foreach card [lrange $cards 1 end] {
        lassign [xcard $card $path] name nodes sub params
        set at [supply_at $nodes]
        if {$sub eq "revlo_column"} {
            if {![regexp -nocase {^xcol([0-7])$} $name -> j]} { error "$path: column instance '$name'" }
            if {$j in $columns} { error "$path: $name twice" }
            if {$at ne [list $column_at]} { error "$path: $name is not on VDDM at its VDDM port" }
            lappend columns $j
            set nodes [lreplace $nodes $column_at $column_at VDDM_CELLS_$j VDDM_MPB2_$j VDDM_PREWD_$j VDDM_SA_$j]
            set sub revlo_column_charge
            foreach block {cells mpb2 prewd sa} {
                lappend sources "v${block}_$j VDDM VDDM_[string toupper $block]_$j 0"
            }
        } elseif {$sub eq "revlo_timer" && [llength $at]} {
            incr timers
            foreach i $at { lset nodes $i VDDM_TIMER }
            lappend sources "vtimer VDDM VDDM_TIMER 0"
        } elseif {[llength $at]} {
            error "$path: $name ($sub) takes VDDM and belongs to no block"
        }
        lappend out [xjoin $name $nodes $sub $params]
    }
    if {[lsort $columns] ne {0 1 2 3 4 5 6 7}} { error "$path: columns [lsort $columns], not 0 to 7" }
    if {$timers != 1} { error "$path: $timers timers on VDDM" }
    return [list {*}$out "* block supplies" {*}$sources ".ends revlo_macro_charge"]
}

# The power stimulus for the schematic columns: its .ic lines name the extracted column's flat
# cell nodes (xb0_q), which become the hierarchical ones (xb0.q). Every other line is kept.
proc stimulus_copy {text path} {
    set out [list "* generated by benches/charge_netlist.tcl from $path, cell nodes made hierarchical"]
    set n 0
    set count 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        if {$n == 1 && [string match {\* generated by*} $line]} continue
        if {[regexp -nocase {^\.ic\s} $line]} {
            set new ".ic"
            foreach item [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![regexp {^v\((xdut\.xcol[0-7]\.xb[0-7])_(q|qb1|qb2|a|b)\)=(\S+)$} $item -> cell node value]} {
                    error "$path:$n: not a cell node of the extracted column: '$item'"
                }
                append new " v($cell.$node)=$value"
                incr count
            }
            set line $new
        }
        lappend out $line
    }
    if {!$count} { error "$path: no .ic lines" }
    return [join $out \n]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh benches/charge_netlist.tcl POWER_STIMULUS OUTDIR" }
    lassign $argv stimulus dir
    set here [file dirname [file dirname [file normalize [info script]]]]
    set files [dict create \
        macro [file join $here spice revlo_macro.spice] \
        column [file join $here spice revlo_column.spice] \
        prewd [file join $here build cells revlo_prewd.spice]]
    set macro [subckt [slurp [dict get $files macro]] revlo_macro spice/revlo_macro.spice]
    set column [subckt [slurp [dict get $files column]] revlo_column spice/revlo_column.spice]
    # xschem comments out the subckt lines of a leaf
    set leaf [regsub -all -line {^\*\*(\.subckt|\.ends)} [slurp [dict get $files prewd]] {\1}]
    set prewd [subckt $leaf revlo_prewd build/cells/revlo_prewd.spice]

    set prewd_at [supply_at [ports [lindex $prewd 0]]]
    set column_at [supply_at [ports [lindex $column 0]]]
    set out [file join $dir revlo_macro_charge.spice]
    set rel [file join [relative_to $out $here] spice]
    set body [list \
        "* generated by benches/charge_netlist.tcl from spice/revlo_macro.spice, spice/revlo_column.spice and build/cells/revlo_prewd.spice" \
        ".include [file join $rel revlo_logic.spice]" \
        ".include [file join $rel revlo_bitline.spice]" "" \
        {*}[prewd_copy $prewd build/cells/revlo_prewd.spice] "" \
        {*}[column_copy $column spice/revlo_column.spice $prewd_at] "" \
        {*}[macro_copy $macro spice/revlo_macro.spice $column_at]]
    set stim [stimulus_copy [slurp $stimulus] $stimulus]

    write_file $out [join $body \n]
    write_file [file join $dir charge.spice] $stim
}

if {[catch {main $argv} message]} {
    puts stderr "charge_netlist: $message"
    exit 1
}
