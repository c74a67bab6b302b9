# critical_charge.test -- benches/critical_charge.tcl: charge search, run log, record

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches critical_charge.tcl]
set cases_dir [file join $root tests cases critical_charge]
set start [pwd]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] revlo_tests_[pid]_critical]
file delete -force $tmp
file mkdir $tmp

# A cell that reads wrong at its threshold (fC) and above; a case not listed never does.
# Every call is kept, so that a test can see what each run asked for.
proc stub {thresholds charges} {
    lappend ::calls $charges
    set out {}
    dict for {c q} $charges {
        dict set out $c [expr {[dict exists $thresholds $c] && $q >= [dict get $thresholds $c]}]
    }
    return $out
}

proc search {thresholds cases} {
    set ::calls {}
    critical::search [list stub $thresholds] $cases 0 2000 25
}

proc case_of {r c} {
    set x [dict get $r cases $c]
    list [dict get $x state] [dict get $x low] [dict get $x high]
}

# 1000 W, 500 R, 750 W, 625 R, 687 R, 718 R, 734 R: the bracket 734 to 750 holds 737
test search-1 {one case lands on its threshold within 25 fC} -body {
    set r [search {qb1s1 737} qb1s1]
    list [case_of $r qb1s1] [dict get $r runs]
} -result {{found 734 750} 7}

# 1000 R, 1500 W, 1250 R, 1375 R, 1437 R, 1468 R, 1484 R
test search-2 {a threshold above the first midpoint} -body {
    set r [search {qb1s1 1500} qb1s1]
    list [case_of $r qb1s1] [dict get $r runs]
} -result {{found 1484 1500} 7}

# 1000 W, 500 W, 250 R, 375 W, 312 W, 281 R, 296 R
test search-3 {two cases with unequal thresholds keep their own brackets} -body {
    set r [search {as1 300 bs0 1500} {as1 bs0}]
    list [case_of $r as1] [case_of $r bs0] [dict get $r runs] [llength $::calls]
} -result {{found 296 312} {found 1484 1500} 7 7}

test search-4 {the same two thresholds the other way round} -body {
    set r [search {as1 1500 bs0 300} {as1 bs0}]
    list [case_of $r as1] [case_of $r bs0] [dict get $r runs]
} -result {{found 1484 1500} {found 296 312} 7}

test search-5 {each run holds every case at its own midpoint} -body {
    search {as1 300 bs0 1500} {as1 bs0}
    lrange $::calls 0 2
} -result {{as1 1000 bs0 1000} {as1 500 bs0 1500} {as1 250 bs0 1250}}

# never right: 1000 down to 15 all wrong, then 0 is run and reads right
test search-6 {a threshold below the last midpoint runs the low end} -body {
    set r [search {qb2t0 10} qb2t0]
    list [case_of $r qb2t0] [dict get $r runs] [lindex $::calls end]
} -result {{found 0 15} 8 {qb2t0 0}}

test search-7 {a case right at 2 pC is above it; the other case stands at 0 fC in that run} -body {
    set r [search {qb1s1 737} {qb1s1 at0}]
    list [case_of $r qb1s1] [case_of $r at0] [dict get $r runs] [lindex $::calls end]
} -result {{found 734 750} {above 1984 2000} 8 {qb1s1 0 at0 2000}}

test search-8 {a case wrong only at the high end} -body {
    set r [search {at0 1995} at0]
    list [case_of $r at0] [dict get $r runs]
} -result {{found 1984 2000} 8}

test search-bad-1 {a case wrong at every charge fails at 0 fC} -body {
    search {qb1s0 0} qb1s0
} -returnCodes error -result {charge search: case qb1s0 reads wrong at 0 fC}

# qb1s1 never reads wrong, so the ends are run, and bs1 stands at 0 fC there
test search-bad-2 {a case wrong at 0 fC but right at its low midpoints fails} -body {
    proc odd {charges} {
        set out {}
        dict for {c q} $charges {
            dict set out $c [expr {$c eq "bs1" && ($q == 0 || $q >= 700)}]
        }
        return $out
    }
    critical::search odd {qb1s1 bs1} 0 2000 25
} -returnCodes error -result {charge search: case bs1 reads wrong at 0 fC}

test search-bad-3 {a verdict missing a case fails} -body {
    proc short {charges} { dict create qb1s1 0 }
    critical::search short {qb1s1 qb2s1} 0 2000 25
} -returnCodes error -result {charge search: no verdict for case qb2s1 at 1000 fC}

test search-bad-4 {a garbled verdict fails} -body {
    proc garbled {charges} { dict create qb1s1 maybe }
    critical::search garbled qb1s1 0 2000 25
} -returnCodes error -result {charge search: verdict 'maybe' for case qb1s1 at 1000 fC is not 0 or 1}

test search-bad-5 {a judge that gives no dict fails} -body {
    proc nodict {charges} { return "a b c" }
    critical::search nodict qb1s1 0 2000 25
} -returnCodes error -match glob -result {charge search: the judge gave no dict*}

test search-bad-6 {a range upside down fails} -body {
    critical::search {stub {}} qb1s1 2000 0 25
} -returnCodes error -match glob -result {charge search: want tol*}

test search-bad-7 {a charge that is not whole fC fails} -body {
    critical::search {stub {}} qb1s1 0 2e-12 25
} -returnCodes error -match glob -result {charge search: hi must be a whole number of fC*}

# ---- least critical charge
test least-1 {the lower of two, in both orders, above the range left out} -body {
    set a [dict create as1 {state found low 296 high 312} bs0 {state found low 1484 high 1500} \
               at0 {state above low 1984 high 2000}]
    set b [dict create as1 {state found low 1484 high 1500} bs0 {state found low 296 high 312} \
               at0 {state above low 1984 high 2000}]
    list [critical::least $a] [critical::least $b]
} -result {{as1 312} {bs0 312}}

test least-2 {every case above the range: none} -body {
    critical::least [dict create at0 {state above low 1984 high 2000}]
} -result {}

# ---- run log
set ok [file join $cases_dir run_ok.log]
proc variant {name from to} {
    set fh [open $::ok]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} { error "variant $name: '$from' not in the test log" }
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
    return $path
}

test log-1 {the deck's rule on each case} -body {
    critical::read_log $ok $critical::cases
} -result {qb1s1 read qb1s0 {} qb2s1 {} qb2s0 {} as1 {} as0 state bs1 {} bs0 {} qb1t0 {} qb2t0 {} at0 {} bt0 read}

test log-2 {a stored 1 whose Q ends low is wrong by its state, and by its read too} -body {
    set path [variant q_low.log "qend_qb2s1 = 1.1399999998e+00" "qend_qb2s1 = 3.1e-02"]
    set both [variant both.log "qend_qb1s1 = 1.1105407701e+00" "qend_qb1s1 = 3.1e-02"]
    list [dict get [critical::read_log $path qb2s1] qb2s1] [dict get [critical::read_log $both qb1s1] qb1s1]
} -result {state {read state}}

test log-3 {a stored 0 read just below VREF is right, just above it wrong} -body {
    set below [variant below.log "rbl_qb2t0           =  5.563230e-01" "rbl_qb2t0           =  9.899e-01"]
    set above [variant above.log "rbl_qb2t0           =  5.563230e-01" "rbl_qb2t0           =  9.901e-01"]
    list [dict get [critical::read_log $below qb2t0] qb2t0] [dict get [critical::read_log $above qb2t0] qb2t0]
} -result {{} read}

test log-4 {VREF from the log: the same RBL is right under a lower VREF} -body {
    set path [variant vref.log "vref = 9.9000000000e-01" "vref = 4.0000000000e-01"]
    dict get [critical::read_log $path qb1s1] qb1s1
} -result {}

test log-bad-1 {a missing log fails} -body {
    critical::read_log [file join $tmp none.log] qb1s1
} -returnCodes error -match glob -result {cannot open run log*}

test log-bad-2 {a missing value fails} -body {
    critical::read_log [variant noqend.log "qend_bs0 = 1.1116522958e-10" ""] $critical::cases
} -returnCodes error -match glob -result {*: no value for qend_bs0}

test log-bad-3 {nan fails} -body {
    critical::read_log [variant nan.log "rbl_as1           =  1.160820e+00" "rbl_as1           =  nan"] as1
} -returnCodes error -match glob -result {*:*: rbl_as1 is not a number: 'nan'}

test log-bad-4 {a garbled number fails} -body {
    critical::read_log [variant garbled.log "vh = 5.7000000000e-01" "vh = 5.7e-01V"] qb1s1
} -returnCodes error -match glob -result {*: vh is not a number: '5.7e-01V'}

test log-bad-5 {a value printed twice fails} -body {
    critical::read_log [variant twice.log "vh = 5.7000000000e-01" "vh = 5.7e-01\nvh = 5.7e-01"] qb1s1
} -returnCodes error -match glob -result {*: vh printed twice}

test log-bad-6 {a log that stops before ngspice is done fails} -body {
    critical::read_log [variant cut.log "ngspice-45 done" ""] qb1s1
} -returnCodes error -match glob -result {*ngspice did not finish*}

test log-bad-7 {an ngspice error fails} -body {
    critical::read_log [variant error.log "No. of Data Rows : 718" "Error: measure  rbl_bs0  failed"] qb1s1
} -returnCodes error -match glob -result {*ngspice: 'Error: measure  rbl_bs0  failed'}

test log-bad-8 {an empty log fails} -body {
    set path [file join $tmp empty.log]
    close [open $path w]
    critical::read_log $path qb1s1
} -returnCodes error -match glob -result {*ngspice did not finish*}

# ---- the whole target on a stand-in for signoff sim
set critical::program [list [info nameofexecutable] [file join $cases_dir signoff_stub.tcl]]
set record [file join $tmp record.md]
proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

test main-1 {record and printout from stub runs} -setup {
    set env(STUB_THRESHOLDS) {qb1s1 737 as0 300}
    set env(STUB_MODE) ""
} -body {
    critical::main [list -corners ss -command "make critical-charge" [file join $tmp runs] $record]
    set text [slurp $record]
    list [regexp {\n\| qb1s1 \| QB1 \| hold \| 1 \| 750 \| 734 to 750 \| read and state \|\n} $text] \
        [regexp {\n\| as0 \| A \| hold \| 0 \| 312 \| 296 to 312 \| read and state \|\n} $text] \
        [regexp {\n\| bt0 \| B \| write-1 traffic \| 0 \| above 2000 \| right at 2000 \|  \|\n} $text] \
        [regexp {\| corner ss \| run at ss, 1.14 V, stub; schematic of revlo_bitcell; 8 runs, [0-9]+ s CPU \|} $text] \
        [regexp {At ss the least critical charge is 312 fC \(as0\)\.} $text] \
        [regexp {generated by `make critical-charge`} $text] \
        [llength [glob -directory [file join $tmp runs ss] run*]]
} -match glob -output {*ss qb1s1: 750 fC (734 to 750, wrong by read and state)*ss as0: 312 fC (296 to 312, wrong by read and state)*ss: 8 runs, * s CPU*} \
  -result {1 1 1 1 1 1 8}

test main-bad-1 {a failed run stops the target, no record} -setup {
    set env(STUB_MODE) fail
    file delete -force $record
} -body {
    critical::main [list -corners ss [file join $tmp runs] $record]
} -cleanup {
    set env(STUB_MODE) ""
} -returnCodes error -match glob -result {signoff sim failed at ss*}

test main-bad-2 {a run without a log stops the target} -setup {
    set env(STUB_MODE) nolog
} -body {
    critical::main [list -corners ss [file join $tmp runs] $record]
} -cleanup {
    set env(STUB_MODE) ""
} -returnCodes error -match glob -result {*want one spec/cell/*/run.log, found 0}

test main-bad-3 {nan in a run stops the target} -setup {
    set env(STUB_MODE) nan
} -body {
    list [catch {critical::main [list -corners ss [file join $tmp runs] $record]} message] $message \
        [file exists $record]
} -cleanup {
    set env(STUB_MODE) ""
} -match glob -result {1 {*rbl_qb1s1 is not a number: 'nan'} 0}

test main-bad-4 {runs of one corner that differ in their header stop the target} -setup {
    set env(STUB_MODE) drift
} -body {
    critical::main [list -corners ss [file join $tmp runs] $record]
} -cleanup {
    set env(STUB_MODE) ""
} -returnCodes error -match glob -result {ss run 2: header 'run at ss, 1.14 V, stub run2' differs*}

test main-bad-5 {no arguments: usage, exit 1} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches critical_charge.tcl] 2>@1} out] $out
} -match glob -result {1 {critical_charge: usage:*}}

cd $start
unset -nocomplain env(STUB_MODE) env(STUB_THRESHOLDS)
file delete -force $tmp
cleanupTests
