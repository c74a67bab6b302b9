# model.test -- model/revlo_model.sv and its table reader, through benches/model_access.sv

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_model]
file delete -force $tmp
file mkdir $tmp

set vvp [file join $tmp model_access.vvp]
exec iverilog -g2012 -grelative-include -o $vvp $root/model/revlo_params.sv $root/model/revlo_model.sv \
    $root/rtl/revlo_ctrl.sv $root/rtl/revlo_bist.sv $root/benches/model_access.sv

# exit code and output of the access bench
proc access {params vddm vddl} {
    set code [catch {exec vvp -n $::vvp +revlo_params=$params +vddm=$vddm +vddl=$vddl 2>@1} out]
    return [list $code $out]
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out -> value]} { return none }
    return $value
}

# A copy of a table with one piece of text replaced.
proc variant {name from to} {
    set fh [open [file join $::cases small.txt]]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} { error "no '$from' in small.txt" }
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
    return $path
}

set SMALL [file join $cases small.txt]

# small.txt: t_sae 2.0 / 1.6 at VDDM 1.14 (VDDL 1.62 / 1.98), 1.0 / 0.8 at VDDM 1.54
test model-1 {corner point: access is t_sae + t_sense + t_shift} -body {
    lassign [access $SMALL 1.14 1.62] code out
    list $code [figure $out access_ns] [figure $out t_sae_ns] [figure $out t_sense_ns] [figure $out t_shift_ns]
} -result {0 3.5000 2.0000 0.5000 1.0000}

test model-2 {a quarter along VDDL only} -body {
    lassign [access $SMALL 1.14 1.71] code out
    list $code [figure $out access_ns] [figure $out t_sae_ns] [figure $out t_rwl_ns]
} -result {0 3.3000 1.9000 0.7500}

test model-3 {a quarter along VDDM only} -body {
    lassign [access $SMALL 1.24 1.62] code out
    list $code [figure $out access_ns] [figure $out t_sae_ns] [figure $out t_sense_ns]
} -result {0 3.2000 1.7500 0.4500}

test model-4 {centre: margin the lower, write the slower, leakage per bit} -body {
    lassign [access $SMALL 1.34 1.80] code out
    list $code [figure $out margin_mv] [figure $out write_ns] [figure $out leakage_na_per_bit] \
        [figure $out strike_recovery_ns]
} -result {0 150.0000 1.5000 0.4000 1.2000}

# the same tables with the two margin and the two write columns named the other way round
test model-5 {margin and write time: the worst whichever column holds it} -body {
    set swapped [variant swapped.txt "t_write0_ns t_write1_ns margin0_mv margin1_mv" \
                     "t_write1_ns t_write0_ns margin1_mv margin0_mv"]
    lassign [access $swapped 1.34 1.80] code out
    list $code [figure $out margin_mv] [figure $out write_ns]
} -result {0 150.0000 1.5000}

test model-6 {worst recovery on another node} -body {
    set other [variant recovery.txt "recovery 1.14 qb1 0 0.40" "recovery 1.14 qb1 0 1.70"]
    lassign [access $other 1.34 1.80] code out
    figure $out strike_recovery_ns
} -result 1.7000

test model-7 {no recovery at 1.14 V: no strike figure} -body {
    set moved [variant moved.txt "recovery 1.14" "recovery 1.54"]
    lassign [access $moved 1.34 1.80] code out
    list $code [figure $out strike_recovery_ns] [figure $out access_ns]
} -result {0 none 2.5500}

test model-6b {a node not back within the window counts as the window, with a note} -body {
    set open [variant open.txt "recovery 1.14 qb1 0 0.40" "strike_window_ns 5000\nrecovery 1.14 qb1 0 none"]
    lassign [access $open 1.34 1.80] code out
    list $code [figure $out strike_recovery_ns] [regexp -line {^note: a struck node was not back} $out]
} -result {0 5000.0000 1}

test model-6c {a recovery of none with no window fails, naming the line} -body {
    set open [variant nowindow.txt "recovery 1.14 qb1 0 0.40" "recovery 1.14 qb1 0 none"]
    lassign [access $open 1.34 1.80] code out
    list $code [string match "*nowindow.txt:8: a recovery of none needs the strike_window_ns line*" $out]
} -result {1 1}

test model-8 {a read margin at 0 mV reads unknown, and the bench fails} -body {
    set flat [variant flat.txt "150.0 100.0" "150.0 0.0"]
    lassign [access $flat 1.14 1.62] code out
    list $code [regexp {read of word 0 gave xx} $out]
} -result {1 1}

test model-9 {wordline no earlier than SAE reads unknown} -body {
    set late [variant late.txt "point 1.14 1.62 0.80 2.00" "point 1.14 1.62 2.00 2.00"]
    lassign [access $late 1.14 1.62] code out
    list $code [regexp {read of word 0 gave xx} $out]
} -result {1 1}

test model-10 {SAE after the falling edge reads unknown} -body {
    set slow [variant slow.txt "point 1.14 1.62 0.80 2.00" "point 1.14 1.62 0.80 10.50"]
    lassign [access $slow 1.14 1.62] code out
    list $code [regexp {read of word 0 gave xx} $out]
} -result {1 1}

test model-11 {a write longer than the high phase leaves the word unknown} -body {
    set long [variant long.txt "point 1.14 1.62 0.80 2.00 0.50 1.00 1.00 2.00" \
                  "point 1.14 1.62 0.80 2.00 0.50 1.00 1.00 10.50"]
    lassign [access $long 1.14 1.62] code out
    list $code [regexp {read of word 0 gave xx} $out]
} -result {1 1}

set n 0
foreach {vddm vddl pattern} {
    1.13 1.80 {*VDDM 1.1300 V outside 1.140 to 1.540 V*}
    1.55 1.80 {*VDDM 1.5500 V outside 1.140 to 1.540 V*}
    1.34 1.60 {*VDDL 1.6000 V outside 1.620 to 1.980 V*}
    1.34 2.00 {*VDDL 2.0000 V outside 1.620 to 1.980 V*}
} {
    test model-range-[incr n] "outside the rectangle at $vddm $vddl fails" -body {
        lassign [access $SMALL $vddm $vddl] code out
        list $code [string match $pattern $out] [regexp {access_ns} $out]
    } -result {1 1 0}
}

set n 0
foreach {file pattern} {
    bad_keyword.txt   {*bad_keyword.txt:6: unknown keyword 'pointt'*}
    bad_fields.txt    {*bad_fields.txt:5: 'point' takes 12 fields, line has 11*}
    bad_number.txt    {*bad_number.txt:6: not a number: '1.0x'*}
    bad_rectangle.txt {*bad_rectangle.txt: no point at vddm 1.54 vddl 1.98*}
    bad_duplicate.txt {*bad_duplicate.txt:7: point at vddm 1.54 vddl 1.62 given twice*}
    bad_column.txt    {*bad_column.txt:3: unknown column 't_sens_ns'*}
    bad_recovery.txt  {*bad_recovery.txt: no recovery of b holding 1 at 1.14 V*}
    bad_node.txt      {*bad_node.txt:15: unknown node 'qb3'*}
    bad_state.txt     {*bad_state.txt:15: stored bit must be 0 or 1, got '2'*}
    bad_order.txt     {*bad_order.txt:3: point before the columns line*}
    bad_nocorner.txt  {*bad_nocorner.txt: no corner line*}
    bad_empty.txt     {*bad_empty.txt: no corner line*}
    none.txt          {*none.txt: cannot open the parameter table*}
} {
    test model-bad-[incr n] "$file fails, naming the file and line" -body {
        lassign [access [file join $cases $file] 1.34 1.80] code out
        list $code [string match $pattern $out] [regexp {access_ns} $out]
    } -result {1 1 0}
}

test model-bad-args {no +vddm fails} -body {
    set code [catch {exec vvp -n $vvp +revlo_params=$SMALL +vddl=1.8 2>@1} out]
    list $code [string match {*no +vddm=V*} $out]
} -result {1 1}

file delete -force $tmp
cleanupTests
