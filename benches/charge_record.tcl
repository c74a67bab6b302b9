# Record of the charge bench: tclsh benches/charge_record.tcl FOLDER RECORD (as run by make charge)

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here records.tcl]

proc slurp {path what} {
    if {[catch {open $path} fh]} { error "no $what ($path)" }
    set text [read $fh]
    close $fh
    return $text
}

# "name = number" lines of a post log -> dict
proc figures {path what} {
    set d [dict create]
    foreach line [split [slurp $path $what] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set d $name [wave::number $value "$path: $name"]
        }
    }
    return $d
}

proc need {d name path} {
    if {![dict exists $d $name]} { error "$path: no figure $name" }
    dict get $d $name
}

# user and system seconds written by /usr/bin/time -f '%U %S' -> their sum. A command that exits
# non-zero gets a line saying so first (the power bench does when its row misses).
proc cpu {path what} {
    set text [regsub {^Command exited with non-zero status \d+\n} [slurp $path $what] {}]
    set f [regexp -all -inline {\S+} $text]
    if {[llength $f] != 2} { error "$path: not a line of user and system seconds" }
    expr {[wave::number [lindex $f 0] "$path: user"] + [wave::number [lindex $f 1] "$path: system"]}
}

# first line of a log, up to its first semicolon
proc first_line {path} {
    if {[catch {slurp $path log} text]} { return "no log" }
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set cut [string first "; " $line]
        return [expr {$cut < 0 ? $line : "[string range $line 0 $cut-1] and more"}]
    }
    return "an empty log"
}

proc pc {x} {
    set text [format %.4f $x]
    if {$text == 0} { return 0.0000 }
    return $text
}
proc ua {x} { format %.2f $x }

# The power bench's figure at this commit, or why there is none. signoff sim exits 1 when the
# row misses its limit, so the figure is taken from the post log whatever the exit status.
proc power_line {folder} {
    set rc [string trim [slurp [file join $folder extract.rc] "extraction status"]]
    if {$rc ni {0 1}} { error "[file join $folder extract.rc]: status '$rc'" }
    if {$rc} {
        return "Not run: the drawn column does not match its schematic at this commit, so its\
            extraction is not current (`signoff extract signoff/revlo_column.toml revlo_column`:\
            [first_line [file join $folder extract.log]])."
    }
    set rc [string trim [slurp [file join $folder power.rc] "power bench status"]]
    if {![string is integer -strict $rc]} { error "[file join $folder power.rc]: status '$rc'" }
    set logs [glob -nocomplain [file join $folder power spec power * post.log]]
    if {[llength $logs] > 1} { error "[llength $logs] post logs of the power bench under [file join $folder power]" }
    set f [expr {[llength $logs] ? [figures [lindex $logs 0] "power bench post log"] : {}}]
    if {![dict exists $f ivddm_avg_ua]} {
        if {$rc == 0} { error "the power bench passed and left no figure ivddm_avg_ua" }
        return "The power bench gave no figure (exit $rc): [first_line [file join $folder power.log]]"
    }
    set cells [file join [file dirname [lindex $logs 0]] cells.spice]
    set column [expr {[regexp -line {^\* revlo_column, extracted by Magic$} [slurp $cells "power bench cells"]] ?
                      "the extracted column" : "the schematic column"}]
    set text [format "%.2f uA from the power bench on %s (`signoff sim signoff/revlo.toml power --corner tt`,\
        %.0f s of CPU)." [dict get $f ivddm_avg_ua] $column [cpu [file join $folder power.cpu] "power bench CPU time"]]
    if {$rc != 0} {
        set row [regexp -inline -line {^row .*$} [slurp [file join $folder power.log] "power bench log"]]
        append text " signoff sim exited $rc: [expr {[llength $row] ? [lindex $row 0] : [first_line [file join $folder power.log]]}]."
    }
    return $text
}

proc main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh benches/charge_record.tcl FOLDER RECORD" }
    lassign $argv folder record
    set root [file dirname $::here]
    set post [file join $folder sim spec charge tt post.log]
    set f [figures $post "charge bench post log"]
    set seconds [cpu [file join $folder sim.cpu] "charge bench CPU time"]
    set power [power_line $folder]

    set errors [format %.0f [need $f power_read_errors $post]]
    if {$errors != 0} { error "$post: $errors read errors; the macro did not work, so its charge is no measure" }
    foreach name {blocks_avg_ua vddm_avg_ua blocks_vddm_diff_pct macro_write_pc macro_read_pc} {
        set $name [need $f $name $post]
    }
    set reads_checked [format %.0f [need $f reads_checked $post]]

    set head [records::git $root rev-parse --short HEAD]
    if {$head eq ""} { error "$root: not a git checkout" }
    # files changed or added since the commit, the record itself aside
    set changed {}
    foreach path [concat [split [records::git $root diff --name-only HEAD] \n] \
                      [split [records::git $root ls-files --others --exclude-standard] \n]] {
        if {$path ne "" && [file join $root $path] ne [file normalize $record]} { lappend changed "`$path`" }
    }
    set at "commit $head"
    if {[llength $changed]} { append at ", with changes in [join $changed {, }]" }

    set out {}
    lappend out "# VDDM charge by block" ""
    lappend out "Written by `make charge` (benches/charge_record.tcl) from the charge bench's run; not edited by hand." ""
    lappend out "| | |" "|---|---|"
    lappend out "| command | `signoff sim signoff/revlo.toml charge --corner tt --out $folder/sim` |"
    lappend out "| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |"
    lappend out "| run at | $at |"
    lappend out "| CPU time | [format %.0f $seconds] s (user and system, the whole command) |"
    lappend out "| netlist | columns on the schematic leaves with the drawn bit-line wiring (spice/revlo_bitline.spice); timer, decoder, logic and level shifters as in the power bench |"
    lappend out "| reads | $reads_checked reads checked, $errors wrong |"
    lappend out ""
    lappend out "The bench runs the power bench's stimulus, loads and window (20 to 180 ns at tt, 1.2 V,\
        27 C: four writes at 50 MHz, each flipping every bit of its word to aa, and four reads) on a\
        copy of the macro in which each VDDM block takes VDDM through its own 0 V source. The power\
        row itself runs on the extracted column."
    lappend out ""
    lappend out "| Block | Average (uA) | Write 1 (pC) | Write 0 (pC) | Read 1 (pC) | Read 0 (pC) |"
    lappend out "|---|---|---|---|---|---|"
    set tw [need $f timer_write_pc $post]
    set tr [need $f timer_read_pc $post]
    lappend out "| Read timer | [ua [need $f timer_avg_ua $post]] | [pc $tw] | [pc $tw] | [pc $tr] | [pc $tr] |"
    foreach {kind label} {cells "Cells (8 a column)" mpb2 "Write driver output (MPB2)" prewd "Rest of revlo_prewd" sa "Sense amplifier"} {
        set row "| $label | [ua [need $f ${kind}_avg_ua $post]] |"
        foreach k {write1 write0 read1 read0} { append row " [pc [need $f ${kind}_${k}_pc $post]] |" }
        lappend out $row
    }
    lappend out "| All blocks | [ua $blocks_avg_ua] | | | | |"
    lappend out ""
    lappend out "A column block's charge is per column and cycle, the mean over the columns and cycles of\
        that kind. The timer's is per cycle and does not depend on the data. Averages are summed over\
        the eight columns. Per cycle the macro draws [format %.3f $macro_write_pc] pC in a write and\
        [format %.3f $macro_read_pc] pC in a read. The blocks sum to [ua $blocks_avg_ua] uA and the bench's own\
        VDDM source gives [ua $vddm_avg_ua] uA ([format %.4f $blocks_vddm_diff_pct]% apart; the post\
        script fails above 0.1%)."
    lappend out ""
    lappend out "A cycle runs from one falling clock edge to the next, as in the stimulus, so the restore\
        after an operation lands in the cycle that follows it. In the power pattern every column reads\
        the value it was just written, so a read 1 cycle carries the write driver's WBN restore after writing a 1, and\
        a write 0 cycle carries the RBL precharge after reading a 0."
    lappend out ""
    lappend out "## By column (uA)" ""
    lappend out "| Column | Cells | MPB2 | Rest of revlo_prewd | Sense amplifier |" "|---|---|---|---|---|"
    for {set j 0} {$j < 8} {incr j} {
        set row "| $j |"
        foreach kind {cells mpb2 prewd sa} { append row " [ua [need $f col${j}_${kind}_avg_ua $post]] |" }
        lappend out $row
    }
    lappend out ""
    lappend out "## Power row at this commit" "" $power ""
    records::write $record $out
}

if {[catch {main $argv} message]} {
    puts stderr "charge_record: $message"
    exit 1
}
