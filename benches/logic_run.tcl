# Logic bench: the self-checking testbench around the model, and the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]

proc main {argv} {
    global root env
    if {[llength $argv] > 1} { error "usage: tclsh logic_run.tcl ?PARAMS?" }
    set params [file join $root tests cases model test params.txt]
    if {[llength $argv] == 1} { set params [file normalize [lindex $argv 0]] }
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir

    set rtl [list $root/rtl/revlo_ctrl.sv $root/rtl/revlo_bist.sv]
    set model [list $root/model/revlo_params.sv $root/model/revlo_model.sv {*}$rtl]

    set out [figures::icarus $dir logic_tb [list {*}$model $root/benches/logic_tb.sv] \
                 [list +revlo_params=$params]]
    set bench [figures::parse $out logic_tb {checks failures}]
    set notes [figures::notes $out]

    set out [figures::icarus $dir logic_reset_tb [list {*}$rtl $root/benches/logic_reset_tb.sv] {}]
    set reset [figures::parse $out logic_reset_tb {points unknown_outputs}]
    lappend notes {*}[figures::notes $out]

    if {[dict get $bench checks] == 0} { error "logic_tb made no checks" }
    if {[dict get $reset points] == 0} { error "logic_reset_tb looked at no point" }
    foreach line $notes { puts stderr $line }
    puts "failures = [dict get $bench failures]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[catch {main $argv} message]} {
    puts stderr "logic: $message"
    exit 1
}
