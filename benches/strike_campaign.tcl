# LFSR-driven strike campaign in the model at VDDM 1.14 V, with each corner's parameter table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root benches records.tcl]

set nodes {qb1 qb2 a b}
set seed 1D872B41

proc main {argv} {
    global root nodes seed
    set strikes 10000
    set command "tclsh benches/strike_campaign.tcl [join $argv]"
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -strikes { set strikes $value }
            -command { set command $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $argv] != 2} {
        error "usage: tclsh strike_campaign.tcl ?-strikes N? ?-command TEXT? PARAMS_DIR RECORD"
    }
    lassign $argv dir record
    if {![string is integer -strict $strikes] || $strikes <= 0} { error "not a strike count: '$strikes'" }
    set tables [records::tables $dir]

    set build [file join $root build strike_campaign]
    file mkdir $build
    set sources [list $root/model/revlo_params.sv $root/model/revlo_model.sv \
                     $root/rtl/revlo_ctrl.sv $root/rtl/revlo_bist.sv $root/benches/strike_campaign.sv]
    if {[catch {exec iverilog -g2012 -grelative-include -Wall -o $build/strike_campaign.vvp {*}$sources 2>@1} out]} {
        error "iverilog failed: $out"
    }

    set names {strikes reads other_errors refused model_errors}
    foreach node $nodes {
        foreach state {0 1} { lappend names strikes_${node}_$state errors_${node}_$state }
    }

    set lines [records::header "Strike campaign in the model" $command $root $dir $tables]
    lappend lines "Each strike hits a cell drawn by a Galois LFSR (x^32 + x^22 + x^2 + x + 1, seed 0x$seed):\
                   its word, bit, node and stored bit, with the word's other bits and the strike's time\
                   in the low phase drawn too. The word is written first, then struck, and read once\
                   the table's recovery time for that node and state has passed. The seven other words\
                   are read after it. VDDM is 1.14 V, VDDL 1.8 V and the cycle 20 ns."
    lappend lines ""
    set falls {}
    set total_errors 0
    foreach {corner params} $tables {
        lappend lines "## Corner $corner" ""
        if {[catch {exec vvp -n $build/strike_campaign.vvp +revlo_params=$params \
                        +strikes=$strikes +seed=$seed 2>@1} out]} {
            error "vvp failed on corner $corner: [lrange [split $out \n] end-3 end]"
        }
        if {[regexp -line {^recovery_supply = 0$} $out]} {
            lappend lines "Not run: the table has no strike recovery at VDDM 1.14 V." ""
            lappend falls "| $corner | not run: no recovery at 1.14 V in the table |"
            puts "fail: $corner: no recovery at 1.14 V"
            incr total_errors
            continue
        }
        set found [figures::parse $out $corner [list recovery_supply {*}$names]]
        foreach line [figures::notes $out] {
            if {[string match "fail: *" $line]} {
                lappend falls "| $corner | [string range $line 6 end] |"
                puts "fail: $corner: [string range $line 6 end]"
            }
        }
        lappend lines "[dict get $found strikes] strikes, [dict get $found reads] reads,\
                       [dict get $found other_errors] errors in words not struck,\
                       [dict get $found refused] strikes refused by the model,\
                       [dict get $found model_errors] errors flagged by the model." ""
        lappend lines "| node | stored bit | strikes | errors |" "|---|---|---|---|"
        set sum 0
        foreach node $nodes {
            foreach state {0 1} {
                lappend lines "| $node | $state | [dict get $found strikes_${node}_$state] |\
                               [dict get $found errors_${node}_$state] |"
                incr total_errors [dict get $found errors_${node}_$state]
                incr sum [dict get $found strikes_${node}_$state]
            }
        }
        if {$sum != [dict get $found strikes]} {
            error "corner $corner: strikes by node add up to $sum, not [dict get $found strikes]"
        }
        incr total_errors [expr {[dict get $found other_errors] + [dict get $found refused] \
                                     + [dict get $found model_errors]}]
        lappend lines ""
    }
    lappend lines "## Failures" ""
    if {[llength $falls] == 0} {
        lappend lines "None."
    } else {
        lappend lines "In the order they fell:" "" "| corner | failure |" "|---|---|"
        lappend lines {*}$falls
    }
    records::write $record $lines
    puts "campaign_errors = $total_errors"
    puts "record = $record"
}

if {[catch {main $argv} message]} {
    puts stderr "strike_campaign: $message"
    exit 1
}
