# Tests of benches/wave.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches wave.tcl]

proc near {x want tol} {
    if {$x eq "" || abs($x - $want) > $tol} { return "got '$x', want $want +- $tol" }
    return ok
}

# wave_basic.txt, 1.8 V, ns:
#   v(a)  0 until 1, ramp to 1.0 V at 2, flat to 3, ramp down to 0 at 4
#   v(b)  1.8 V until 2, ramp to 0 at 3, back to 1.8 V at 3 (repeated time
#         point, as ngspice writes a breakpoint), flat after
#   i(v1) a current column
set W [wave::read [file join $cases wave_basic.txt]]

test wave-read-1 {header names in file order, time first} -body {
    wave::columns $W
} -result {time v(a) v(b) i(v1)}

test wave-read-2 {repeated time point accepted; span of the table} -body {
    list [expr {[wave::tmin $W] * 1e9}] [format %.3f [expr {[wave::tmax $W] * 1e9}]]
} -result {0.0 5.000}

test wave-at-1 {interpolates a quarter of the way up the ramp} -body {
    near [wave::at $W v(a) 1.25e-9] 0.25 1e-9
} -result ok

test wave-at-2 {falling ramp, midway} -body {
    near [wave::at $W v(a) 3.5e-9] 0.5 1e-9
} -result ok

test wave-at-3 {at a repeated time point the later row wins} -body {
    list [near [wave::at $W v(b) 2.5e-9] 0.9 1e-9] [near [wave::at $W v(b) 3e-9] 1.8 1e-9]
} -result {ok ok}

test wave-at-4 {current column by its ngspice name} -body {
    near [wave::at $W i(v1) 1.5e-9] -1.5e-6 1e-15
} -result ok

test wave-at-5 {missing column} -body {
    wave::at $W v(c) 1e-9
} -returnCodes error -match glob -result {*no column 'v(c)'*}

test wave-at-6 {time before the table} -body {
    wave::at $W v(a) -1e-9
} -returnCodes error -match glob -result {*outside the wave*}

test wave-at-7 {time after the table} -body {
    wave::at $W v(a) 5.1e-9
} -returnCodes error -match glob -result {*outside the wave*}

test wave-at-8 {a ns time rounded past the last point is the last point} -body {
    near [wave::at $W v(b) [expr {5.0 * 1e-9 * (1 + 1e-15)}]] 1.8 1e-9
} -result ok

test wave-cross-1 {rising 50% crossing} -body {
    near [wave::cross $W v(a) 0.5 rise 0 5e-9] 1.5e-9 1e-15
} -result ok

test wave-cross-2 {falling crossing of the same level is the other edge} -body {
    near [wave::cross $W v(a) 0.5 fall 0 5e-9] 3.5e-9 1e-15
} -result ok

test wave-cross-3 {level is honoured (a quarter, not half)} -body {
    near [wave::cross $W v(a) 0.25 rise 0 5e-9] 1.25e-9 1e-15
} -result ok

test wave-cross-4 {no rising crossing after the window start: empty} -body {
    wave::cross $W v(a) 0.5 rise 2e-9 5e-9
} -result {}

test wave-cross-5 {window start inside a ramp: the crossing after it} -body {
    list [near [wave::cross $W v(b) 0.9 fall 0 5e-9] 2.5e-9 1e-15] \
         [wave::cross $W v(b) 0.9 fall 2.6e-9 5e-9]
} -result {ok {}}

test wave-cross-6 {a step at a repeated time point crosses at that time} -body {
    near [wave::cross $W v(b) 0.9 rise 0 5e-9] 3e-9 1e-15
} -result ok

test wave-cross-7 {window end honoured} -body {
    wave::cross $W v(a) 0.5 rise 0 1.4e-9
} -result {}

test wave-cross-8 {bad direction} -body {
    wave::cross $W v(a) 0.5 up 0 5e-9
} -returnCodes error -match glob -result {*rise or fall*}

test wave-cross-9 {window outside the table} -body {
    wave::cross $W v(a) 0.5 rise 0 9e-9
} -returnCodes error -match glob -result {*outside the wave*}

test wave-avg-1 {trapezoidal average over the whole table} -body {
    near [wave::avg $W v(a) 0 5e-9] 0.4 1e-9
} -result ok

test wave-avg-2 {average over a window cut inside the samples} -body {
    near [wave::avg $W v(a) 1.5e-9 2.5e-9] 0.875 1e-9
} -result ok

test wave-avg-3 {window outside the table} -body {
    wave::avg $W v(a) 1e-9 6e-9
} -returnCodes error -match glob -result {*outside the wave*}

test wave-avg-4 {empty window} -body {
    wave::avg $W v(a) 2e-9 2e-9
} -returnCodes error -match glob -result {*empty window*}

foreach {name file pattern} {
    1 no_such_file.txt   {cannot open wave*}
    2 bad_empty.txt      {*no header*}
    3 bad_noheader.txt   {*no header*}
    4 bad_nottime.txt    {*does not start with `time`*}
    5 bad_fields.txt     {*bad_fields.txt:3: row has 2 fields, header has 3}
    6 bad_number.txt     {*bad_number.txt:3: not a number: '0.0000000O'}
    7 bad_nan.txt        {*not a number: 'nan'}
    8 bad_decreasing.txt {*bad_decreasing.txt:4: time decreases*}
    9 bad_onerow.txt     {*1 data row(s), need at least 2}
} {
    test wave-read-bad-$name "garbled table $file is refused" -body {
        wave::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
