# March C- in the model across VDDM and VDDL, with each corner's parameter table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root benches records.tcl]

# grid
set vddm_values {}
for {set k 0} {$k <= 27} {incr k} { lappend vddm_values [format %.2f [expr {1.08 + 0.03 * $k}]] }
set vddl_values {}
for {set k 0} {$k <= 6} {incr k} { lappend vddl_values [format %.2f [expr {1.62 + 0.06 * $k}]] }

# The model's excursion report, which an outside point prints.
set model_error {{^ERROR: .*revlo_model} {^\s+Time: [0-9]+\s+Scope: }}

proc outcome {found} {
    if {[dict get $found outside]} { return outside }
    if {![dict get $found done]} { return "no DONE" }
    if {[dict get $found fail]} { return "FAIL, FA [dict get $found fail_address]" }
    return pass
}

proc main {argv} {
    global root vddm_values vddl_values model_error
    set command "tclsh benches/march_sweep.tcl [join $argv]"
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -vddm { set vddm_values $value }
            -vddl { set vddl_values $value }
            -command { set command $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $argv] != 2} {
        error "usage: tclsh march_sweep.tcl ?-vddm LIST? ?-vddl LIST? ?-command TEXT? PARAMS_DIR RECORD"
    }
    lassign $argv dir record
    foreach v [list {*}$vddm_values {*}$vddl_values] {
        if {![string is double -strict $v]} { error "not a supply: '$v'" }
    }
    set tables [records::tables $dir]

    set build [file join $root build march_sweep]
    file mkdir $build
    set sources [list $root/model/revlo_params.sv $root/model/revlo_model.sv \
                     $root/rtl/revlo_ctrl.sv $root/rtl/revlo_bist.sv $root/benches/march_sweep.sv]
    if {[catch {exec iverilog -g2012 -Wall -o $build/march_sweep.vvp {*}$sources 2>@1} out]} {
        error "iverilog failed: $out"
    }

    set lines [records::header "March C- sweep in the model" $command $root $dir $tables]
    lappend lines "Each point runs the self-test once in model/revlo_model.sv, VREF at VDDM - 0.15 V,\
                   20 ns cycle. A point outside a table's supplies is reported as outside."
    lappend lines ""
    set falls {}
    set counts [dict create pass 0 outside 0 failed 0]
    foreach {corner params} $tables {
        lappend lines "## Corner $corner" ""
        lappend lines "| VDDM (V) | [join $vddl_values { | }] |"
        lappend lines "|---[string repeat {|---} [llength $vddl_values]]|"
        foreach vddm $vddm_values {
            set row "| $vddm |"
            foreach vddl $vddl_values {
                set name "$corner $vddm $vddl"
                if {[catch {exec vvp -n $build/march_sweep.vvp +revlo_params=$params \
                                +vddm=$vddm +vddl=$vddl 2>@1} out]} {
                    error "vvp failed at $name: [lrange [split $out \n] end-3 end]"
                }
                set found [figures::parse $out $name {done fail fail_address outside cycles} $model_error]
                set result [outcome $found]
                if {$result eq "pass"} {
                    dict incr counts pass
                } elseif {$result eq "outside"} {
                    dict incr counts outside
                } else {
                    dict incr counts failed
                    lappend falls "| $corner | $vddm | $vddl | $result |"
                    puts "fail: $name: $result"
                }
                append row " $result |"
            }
            lappend lines $row
        }
        lappend lines ""
    }
    lappend lines "## Failures" ""
    if {[llength $falls] == 0} {
        lappend lines "None."
    } else {
        lappend lines "In the order they fell:" "" "| corner | VDDM (V) | VDDL (V) | result |" "|---|---|---|---|"
        lappend lines {*}$falls
    }
    records::write $record $lines
    puts "points_pass = [dict get $counts pass]"
    puts "points_outside = [dict get $counts outside]"
    puts "points_failed = [dict get $counts failed]"
    puts "record = $record"
}

if {[catch {main $argv} message]} {
    puts stderr "march_sweep: $message"
    exit 1
}
