# Stands in for `signoff sim` in the critical-charge tests: a case reads wrong at or above its
# threshold in STUB_THRESHOLDS (case fC pairs; a case not listed never does). STUB_MODE fail
# exits 1, nolog writes no run log, nan writes nan for the first case's RBL, drift names the
# run folder in the deck's header.

set out ""
set corner ""
set vdd ""
set charges {}
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest option value]
    switch -- $option {
        --out { set out $value }
        --corner { set corner $value }
        -j {}
        --at {
            if {[regexp {^vdd=(.*)$} $value -> vdd]} continue
            if {![regexp {^q_([a-z0-9]+)=([0-9]+)f$} $value -> c q]} { puts "stub: bad --at $value"; exit 2 }
            dict set charges $c $q
        }
        default { puts "stub: unknown option $option"; exit 2 }
    }
}
set mode ""
if {[info exists env(STUB_MODE)]} { set mode $env(STUB_MODE) }
if {$mode eq "fail"} { puts "cell $corner: ngspice: ERROR: fatal error in ngspice, exit(1)"; exit 1 }

set thresholds ""
if {[info exists env(STUB_THRESHOLDS)]} { set thresholds $env(STUB_THRESHOLDS) }
set run [file join $out spec cell ${corner}_stub]
file delete -force $out
file mkdir $run [file join $out netlists]
close [open [file join $out netlists revlo_bitcell.schematic.spice] w]
set fh [open [file join $run run.sp] w]
if {$mode eq "drift"} {
    puts $fh "* run at $corner, $vdd V, stub [file tail $out]"
} else {
    puts $fh "* run at $corner, $vdd V, stub"
}
close $fh
if {$mode eq "nolog"} exit

set fh [open [file join $run run.log] w]
puts $fh "vref = [expr {$vdd - 0.15}]"
puts $fh "vh = [expr {$vdd / 2.0}]"
set first 1
dict for {c q} $charges {
    set wrong [expr {[dict exists $thresholds $c] && $q >= [dict get $thresholds $c]}]
    set high [expr {[string index $c end] eq "1" ? !$wrong : $wrong}]
    set rbl [expr {$high ? $vdd + 0.02 : 0.2}]
    if {$mode eq "nan" && $first} { set rbl nan }
    puts $fh "rbl_$c           =  $rbl"
    puts $fh "qend_$c = [expr {$high ? $vdd : 0.0}]"
    set first 0
}
puts $fh "ngspice-45 done"
close $fh
puts "cell $corner: stub run"
