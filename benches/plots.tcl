# Datasheet plots from one sign-off run's spec folder

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval plots {
    variable order {tt ss ff fs sf}
    variable colours {tt "#000000" ss "#1f4fbf" ff "#c0281e" fs "#1e8c3a" sf "#b86e00"}
    variable spare {"#7a3fb0" "#008b8b" "#8b5a2b" "#d0409a"}
    variable strike_nodes {qb1 qb2 a b}
    variable strike_end 20e-9
}

# --- readers ----------------------------------------------------------------

# Lines with text left once a # comment is cut off: {lineno fields}.
proc plots::Lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set hash [string first # $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} { lappend out [list $n $fields] }
    }
    return $out
}

proc plots::Number {s where} {
    if {![wave::IsNumber $s]} {
        error "$where: not a number: '$s'"
    }
    return [expr {double($s)}]
}

# params.txt of the model bench -> dict corner, columns, rows (numbers).
proc plots::params {path} {
    set corner ""
    set columns {}
    set rows {}
    foreach item [Lines $path] {
        lassign $item n fields
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            corner {
                if {[llength $rest] != 1} {
                    error "$path:$n: garbled corner line: '$fields'"
                }
                set corner [lindex $rest 0]
            }
            columns {
                if {[llength $columns]} {
                    error "$path:$n: second columns line"
                }
                if {[llength $rest] == 0 || [llength [lsort -unique $rest]] != [llength $rest]} {
                    error "$path:$n: garbled columns line: '$fields'"
                }
                set columns $rest
            }
            point {
                if {[llength $columns] == 0} {
                    error "$path:$n: point before the columns line"
                }
                if {[llength $rest] != [llength $columns]} {
                    error "$path:$n: point has [llength $rest] values, columns line has [llength $columns]"
                }
                set row {}
                foreach x $rest { lappend row [Number $x $path:$n] }
                lappend rows [list $n $row]
            }
            strike_window_ns {
                if {[llength $rest] != 1} {
                    error "$path:$n: garbled strike_window_ns line: '$fields'"
                }
                Number [lindex $rest 0] $path:$n
            }
            recovery {
                if {[llength $rest] != 5} {
                    error "$path:$n: garbled recovery line: '$fields'"
                }
            }
            default {
                error "$path:$n: unknown line: '$fields'"
            }
        }
    }
    if {$corner eq ""} { error "$path: no corner line" }
    if {[llength $columns] == 0} { error "$path: no columns line" }
    if {[llength $rows] == 0} { error "$path: no point lines" }
    return [dict create path $path corner $corner columns $columns rows $rows]
}

# Model access (t_sae + t_sense + t_shift) -> dict vddl -> sorted {vddm access ...}.
proc plots::access {params} {
    set path [dict get $params path]
    set columns [dict get $params columns]
    set index {}
    foreach name {vddm vddl t_sae_ns t_sense_ns t_shift_ns} {
        set i [lsearch -exact $columns $name]
        if {$i < 0} {
            error "$path: no column '$name' in the columns line"
        }
        dict set index $name $i
    }
    set lines {}
    set seen {}
    foreach item [dict get $params rows] {
        lassign $item n row
        set value {}
        dict for {name i} $index { dict set value $name [lindex $row $i] }
        set vddm [dict get $value vddm]
        set vddl [format %.4g [dict get $value vddl]]
        if {[dict exists $seen $vddm,$vddl]} {
            error "$path:$n: second point at VDDM $vddm V, VDDL $vddl V"
        }
        dict set seen $vddm,$vddl 1
        set t [expr {[dict get $value t_sae_ns] + [dict get $value t_sense_ns] + [dict get $value t_shift_ns]}]
        dict lappend lines $vddl [list $vddm $t]
    }
    set out {}
    foreach vddl [lsort -real [dict keys $lines]] {
        dict set out $vddl [concat {*}[lsort -real -index 0 [dict get $lines $vddl]]]
    }
    return $out
}

# One `key = number` line of a command.log.
proc plots::logvalue {path key} {
    set found {}
    foreach item [Lines $path] {
        lassign $item n fields
        if {[lindex $fields 0] ne $key} continue
        if {[llength $fields] != 3 || [lindex $fields 1] ne "="} {
            error "$path:$n: garbled $key line: '$fields'"
        }
        if {[llength $found]} {
            error "$path:$n: second $key line (first on line [lindex $found 0])"
        }
        set found [list $n [Number [lindex $fields 2] $path:$n]]
    }
    if {[llength $found] == 0} {
        error "$path: no $key line"
    }
    return [lindex $found 1]
}

# `.param NAME=X` of a run folder's header.spice.
proc plots::header_param {path name} {
    set found {}
    foreach item [Lines $path] {
        lassign $item n fields
        if {[string tolower [lindex $fields 0]] ne ".param"} continue
        set text [join [lrange $fields 1 end] " "]
        if {![regexp -nocase "^$name\\s*=" $text]} continue
        if {![regexp -nocase "^$name\\s*=\\s*(\\S+)\$" $text -> value]} {
            error "$path:$n: garbled .param $name line"
        }
        if {[llength $found]} {
            error "$path:$n: second .param $name line"
        }
        set found [list [Number $value $path:$n]]
    }
    if {[llength $found] == 0} {
        error "$path: no .param $name line"
    }
    return [lindex $found 0]
}

# Corner folders of spec/model, in the usual order -> {corners skipped}.
proc plots::corners {model} {
    variable order
    if {![file isdirectory $model]} {
        error "$model: no such folder"
    }
    set corners {}
    set skipped {}
    foreach dir [lsort [glob -nocomplain -types d -directory $model *]] {
        set name [file tail $dir]
        if {[string match *_vdd_* $name]} {
            lappend skipped $name
        } elseif {[regexp {^[a-z]+$} $name]} {
            lappend corners $name
        } else {
            error "$dir: neither a corner nor a _vdd_ folder"
        }
    }
    if {[llength $corners] == 0} {
        error "$model: no corner folders"
    }
    set sorted {}
    foreach c $order { if {$c in $corners} { lappend sorted $c } }
    foreach c $corners { if {$c ni $order} { lappend sorted $c } }
    return [list $sorted $skipped]
}

# Everything the access plot needs -> dict corner -> dict lines, mark, note.
proc plots::model {spec} {
    set model [file join $spec model]
    lassign [corners $model] corners skipped
    set out {}
    foreach corner $corners {
        set dir [file join $model $corner]
        set params [params [file join $dir params.txt]]
        if {[dict get $params corner] ne $corner} {
            error "[file join $dir params.txt]: corner [dict get $params corner] in folder $corner"
        }
        set lines [access $params]
        foreach vddl {1.62 1.98} {
            if {![dict exists $lines $vddl]} {
                error "[file join $dir params.txt]: no points at VDDL $vddl V"
            }
        }
        set extra {}
        foreach vddl [dict keys $lines] {
            if {$vddl ni {1.62 1.98}} { lappend extra $vddl }
        }
        set entry [dict create lines $lines mark {} note {} extra $extra]
        set log [file join $dir command.log]
        if {[file exists $log]} {
            set t [logvalue $log tr_access_ns]
            set vddm [header_param [file join $dir header.spice] vdd]
            dict set entry mark [list $vddm $t]
        } else {
            dict set entry note "$log missing, no transistor marker"
        }
        dict set out $corner $entry
    }
    return [dict create corners $out skipped $skipped]
}

# A line of values.csv split into its fields (double quotes, "" inside).
proc plots::CsvFields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set i 0
    set len [string length $line]
    while {$i < $len} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            if {$field ne ""} { error "$where: quote inside a field" }
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
        incr i
    }
    if {$quoted} { error "$where: unclosed quote" }
    lappend fields $field
    return $fields
}

# values.csv -> list of {lineno row where value unit netlist}.
proc plots::values {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        set line [string trimright $line \r]
        set fields [CsvFields $line $path:$n]
        if {$n == 1} {
            if {$fields ne {row where value unit netlist}} {
                error "$path:1: header is '$line', not row,where,value,unit,netlist"
            }
            continue
        }
        if {[llength $fields] != 5} {
            error "$path:$n: [llength $fields] fields, header has 5"
        }
        lappend out [list $n {*}$fields]
    }
    return $out
}

# The one values.csv row named row -> {lineno where value}.
proc plots::value_row {path rows row} {
    set found {}
    foreach r $rows {
        if {[lindex $r 1] ne $row} continue
        if {[llength $found]} {
            error "$path:[lindex $r 0]: second $row row"
        }
        set found [list [lindex $r 0] [lindex $r 2] [Number [lindex $r 3] $path:[lindex $r 0]]]
    }
    if {[llength $found] == 0} {
        error "$path: no $row row"
    }
    return $found
}

# Mean and sample standard deviation.
proc plots::stats {xs} {
    set n [llength $xs]
    if {$n < 2} { error "stats of $n values" }
    set sum 0.0
    foreach x $xs { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $n}]
    set sq 0.0
    foreach x $xs { set sq [expr {$sq + ($x - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sq / ($n - 1))}]]
}

# Mismatch samples of spec/margin, checked against values.csv ->
# dict prefix, read, write (lists in sample order), read_stats, write_stats.
proc plots::margins {spec} {
    set dir [file join $spec margin]
    if {![file isdirectory $dir]} {
        error "$dir: no such folder"
    }
    set samples {}
    set prefix ""
    foreach sub [glob -nocomplain -types d -directory $dir *] {
        set name [file tail $sub]
        if {![regexp {^(.+)_sample_([1-9][0-9]*)$} $name -> p k]} {
            error "$sub: not a sample folder"
        }
        if {$prefix eq ""} {
            set prefix $p
        } elseif {$p ne $prefix} {
            error "$sub: samples of both $prefix and $p"
        }
        dict set samples $k $sub
    }
    set count [dict size $samples]
    if {$count == 0} {
        error "$dir: no sample folders"
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $samples $k]} {
            error "[file join $dir ${prefix}_sample_$k]: no such folder (samples 1 to $count expected)"
        }
    }

    set read {}
    set write {}
    for {set k 1} {$k <= $count} {incr k} {
        set log [file join [dict get $samples $k] command.log]
        lappend read [logvalue $log read_margin_mv]
        lappend write [logvalue $log write_slack_ns]
    }
    set out [dict create prefix $prefix count $count read $read write $write \
                 read_stats [stats $read] write_stats [stats $write]]

    # The sign-off's own figures must be these samples' figures.
    set csv [file join $spec values.csv]
    set rows [values $csv]
    foreach {row key} {read_margin_mean read_stats write_time_mean write_stats} {
        lassign [value_row $csv $rows $row] n where value
        if {![regexp {of ([0-9]+) samples} $where -> of]} {
            error "$csv:$n: no sample count in '$where'"
        }
        if {$of != $count} {
            error "$csv:$n: $row is of $of samples, $dir holds $count"
        }
        set mean [lindex [dict get $out $key] 0]
        if {abs($mean - $value) > 1e-4 * abs($value) + 1e-9} {
            error "$csv:$n: $row is $value, the samples' mean is $mean"
        }
    }
    return $out
}

# strike.txt -> dict node -> bit -> {struck q}, each a {t v ...} list up to end (s).
proc plots::strike {path end} {
    variable strike_nodes
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set table [wave::read $path]
    set header 0
    foreach item [Lines $path] { set header [lindex $item 0]; break }
    set names [wave::columns $table]
    if {[wave::tmax $table] < $end} {
        error [format "%s: table ends at %.4g ns, before %.4g ns" $path \
                   [expr {[wave::tmax $table] * 1e9}] [expr {$end * 1e9}]]
    }
    set time [dict get $table time]
    set last [lsearch -bisect -real $time $end]
    set out {}
    foreach node $strike_nodes {
        foreach bit {1 0} {
            foreach {key name} [list struck v(x${node}s$bit.xc.$node) q v(x${node}s$bit.xc.q)] {
                if {$name ni $names} {
                    error "$path:$header: no column '$name'"
                }
                set v [dict get $table cols $name]
                set pts {}
                for {set i 0} {$i <= $last} {incr i} {
                    lappend pts [lindex $time $i] [lindex $v $i]
                }
                dict set out $node $bit $key $pts
            }
        }
    }
    return $out
}

# --- plots --------------------------------------------------------------------

proc plots::Colour {corner k} {
    variable colours
    variable spare
    if {[dict exists $colours $corner]} { return [dict get $colours $corner] }
    return [lindex $spare [expr {$k % [llength $spare]}]]
}

proc plots::Block {name pts} {
    set s "\$$name << EOD\n"
    foreach {x y} $pts { append s "$x $y\n" }
    append s "EOD\n"
    return $s
}

proc plots::Terminal {png} {
    return "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' linewidth 1.2\nset output '$png'\n"
}

proc plots::Gnuplot {script png} {
    set exe [auto_execok gnuplot]
    file delete -force $png
    if {[catch {exec {*}$exe << $script 2>@1} msg]} {
        error "gnuplot for $png: $msg"
    }
    if {[string trim $msg] ne ""} {
        puts "gnuplot for $png: [string trim $msg]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    return [file size $png]
}

proc plots::draw_access {model png} {
    set corners [dict get $model corners]
    set s [Terminal $png]
    append s "set xlabel 'VDDM (V)'\nset ylabel 'read access (ns)'\n"
    append s "set key outside right top Left reverse samplen 2 spacing 1.1\nset grid lc rgb '#dddddd'\n"
    set left 1.14
    set right 1.89
    set top 8.0
    dict for {corner entry} $corners {
        set pts [dict get $entry mark]
        dict for {vddl line} [dict get $entry lines] { lappend pts {*}$line }
        foreach {x y} $pts {
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
            set top [expr {max($top, $y)}]
        }
    }
    set pad [expr {0.04 * ($right - $left)}]
    append s "set xrange \[[expr {$left - $pad}]:[expr {$right + $pad}]\]\n"
    append s "set yrange \[0:[expr {int(ceil($top * 1.12))}]\]\nset mxtics 2\n"
    set plot {}
    set k 0
    set marks {}
    dict for {corner entry} $corners {
        set colour [Colour $corner $k]
        dict for {vddl pts} [dict get $entry lines] {
            set name a_${corner}_[string map {. _} $vddl]
            append s [Block $name $pts]
            if {abs($vddl - 1.62) < 1e-6} {
                lappend plot "\$$name with linespoints lc rgb '$colour' dt 1 pt 7 ps 0.5 title '$corner'"
            } elseif {abs($vddl - 1.98) < 1e-6} {
                lappend plot "\$$name with linespoints lc rgb '$colour' dt 2 pt 7 ps 0.5 notitle"
            }
        }
        if {[llength [dict get $entry mark]]} {
            append s [Block m_$corner [dict get $entry mark]]
            lappend marks "\$m_$corner with points lc rgb '$colour' pt 9 ps 1.6 notitle"
        }
        incr k
    }
    lappend plot "NaN with lines lc rgb '#555555' dt 1 title 'VDDL 1.62 V'"
    lappend plot "NaN with lines lc rgb '#555555' dt 2 title 'VDDL 1.98 V'"
    if {[llength $marks]} {
        lappend plot {*}$marks "NaN with points lc rgb '#555555' pt 9 ps 1.6 title 'macro, transistors'"
    }
    lappend plot "8 with lines lc rgb '#c00000' lw 1.5 dt 3 title 'limit 8 ns'"
    append s "plot [join $plot ", \\\n  "]\n"
    return [Gnuplot $s $png]
}

# Histogram on a round bin width, about twelve bins over the data -> {width {centre count ...}}.
proc plots::Bins {xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    set span [expr {max($hi - $lo, 1e-12)}]
    set raw [expr {$span / 12.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach m {1 2 5 10} {
        set step [expr {$m * $decade}]
        if {$step >= $raw} break
    }
    set start [expr {floor($lo / $step) * $step}]
    set counts {}
    foreach x $xs {
        set b [expr {int(floor(($x - $start) / $step))}]
        dict incr counts $b
    }
    set pts {}
    dict for {b c} $counts {
        lappend pts [expr {$start + ($b + 0.5) * $step}] $c
    }
    return [list $step $pts]
}

set plots::mean_style "lc rgb '#1f4fbf' lw 1.5 dt 1"
set plots::floor_style "lc rgb '#1f4fbf' lw 1.5 dt 2"
set plots::limit_style "lc rgb '#c00000' lw 1.5 dt 1"

proc plots::Histogram {name xs stats label} {
    variable mean_style
    variable floor_style
    variable limit_style
    lassign $stats mean sigma
    set floor [expr {$mean - 6 * $sigma}]
    lassign [Bins $xs] step pts
    set hi [tcl::mathfunc::max {*}$xs]
    set lo [expr {min(0.0, $floor)}]
    set pad [expr {0.06 * ($hi - $lo)}]
    set s [Block $name $pts]
    append s "set xlabel '$label'\nset xrange \[[expr {$lo - $pad}]:[expr {$hi + $pad}]\]\n"
    append s "set boxwidth [expr {0.9 * $step}]\nunset arrow\n"
    foreach x [list $mean $floor 0] style [list $mean_style $floor_style $limit_style] {
        append s "set arrow from $x, graph 0 to $x, graph 1 nohead $style\n"
    }
    append s "plot \$$name with boxes lc rgb '#7f9fd8' notitle\n"
    return $s
}

proc plots::draw_margin {margins png} {
    variable mean_style
    variable floor_style
    variable limit_style
    set s [Terminal $png]
    set count [dict get $margins count]
    append s "set multiplot\nset ylabel 'samples (of $count)'\nunset key\n"
    append s "set style fill solid 0.5\nset grid ytics lc rgb '#dddddd'\n"
    append s "set yrange \[0:*\]\nset offsets 0, 0, 2, 0\n"
    append s "set origin 0, 0.08\nset size 0.5, 0.92\n"
    append s [Histogram read [dict get $margins read] [dict get $margins read_stats] \
                  "read margin (mV)"]
    append s "set origin 0.5, 0.08\n"
    append s [Histogram write [dict get $margins write] [dict get $margins write_stats] \
                  "write slack to 10 ns (ns)"]

    # legend of both panels in a strip of its own
    append s "set origin 0, 0\nset size 1, 0.1\nunset arrow\nunset border\nunset tics\nunset grid\n"
    append s "unset xlabel\nunset ylabel\nset xrange \[0:1\]\nset yrange \[0:1\]\n"
    append s "set lmargin 0\nset rmargin 0\nset tmargin 0\nset bmargin 0\n"
    append s "set key center center horizontal maxrows 1 samplen 2 width -1\n"
    append s "plot NaN with boxes lc rgb '#7f9fd8' title 'samples', \\\n"
    append s "  NaN with lines $mean_style title 'mean', \\\n"
    append s "  NaN with lines $floor_style title 'mean - 6 sigma', \\\n"
    append s "  NaN with lines $limit_style title 'limit 0'\n"
    append s "unset multiplot\n"
    return [Gnuplot $s $png]
}

proc plots::draw_strike {waves node vddm png} {
    set label [string toupper $node]
    set s [Terminal $png]
    append s "set xlabel 'time (ns)'\nset ylabel 'voltage (V)'\n"
    append s "set key outside right top Left reverse samplen 2 spacing 1.1\nset grid lc rgb '#dddddd'\n"
    append s "set xrange \[0:20\]\nset offsets 0, 0, 0.1, 0.1\n"
    # the rail first and wide, so that it shows beside a Q lying on it
    set plot [list "$vddm with lines lc rgb '#c8c8c8' lw 5 title 'VDDM $vddm V'"]
    foreach bit {1 0} colour {"#1f4fbf" "#c0281e"} {
        foreach key {struck q} dt {1 2} {
            set pts {}
            foreach {t v} [dict get $waves $node $bit $key] {
                lappend pts [format %.6g [expr {$t * 1e9}]] $v
            }
            set name w_${key}_$bit
            append s [Block $name $pts]
            set title [expr {$key eq "q" ? "Q" : $label}]
            lappend plot "\$$name with lines lc rgb '$colour' lw 1.3 dt $dt title '$title, stored $bit'"
        }
    }
    append s "plot [join $plot ", \\\n  "]\n"
    return [Gnuplot $s $png]
}

# --- command ------------------------------------------------------------------

proc plots::main {spec outdir} {
    variable strike_nodes
    variable strike_end
    if {![file isdirectory $spec]} {
        error "$spec: no such folder"
    }

    # read every input before drawing anything
    set model [model $spec]
    set margins [margins $spec]
    set strike_dir [file join $spec model ss]
    set waves [strike [file join $strike_dir strike.txt] $strike_end]
    set header [file join $strike_dir header.spice]
    if {[file exists $header]} {
        set vddm [header_param $header vdd]
        puts "strike: VDDM $vddm V from $header"
    } else {
        # the strike condition of the rows, used while the folder has no header
        set vddm 1.14
        puts "strike: $header missing, VDDM taken as 1.14 V"
    }

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found (Debian package gnuplot-nox)"
    }
    file mkdir $outdir
    set png [file join $outdir access_vddm.png]
    set size [draw_access $model $png]
    set corners [dict get $model corners]
    puts "$png ($size bytes): model access from [file join $spec model]/{[join [dict keys $corners] ,]}/params.txt"
    dict for {corner entry} $corners {
        if {[llength [dict get $entry extra]]} {
            puts "  $corner: points at VDDL [join [dict get $entry extra] {, }] V not drawn"
        }
        if {[llength [dict get $entry mark]]} {
            lassign [dict get $entry mark] v t
            puts "  $corner: transistor access $t ns at VDDM $v V"
        } else {
            puts "  $corner: [dict get $entry note]"
        }
    }
    if {[llength [dict get $model skipped]]} {
        puts "  not corners, left out: [join [dict get $model skipped] {, }]"
    }

    set png [file join $outdir margin_spread.png]
    set size [draw_margin $margins $png]
    lassign [dict get $margins read_stats] rm rs
    lassign [dict get $margins write_stats] wm ws
    puts "$png ($size bytes): [dict get $margins count] samples from\
          [file join $spec margin [dict get $margins prefix]]_sample_1 to _[dict get $margins count]"
    puts [format "  read margin mean %.2f mV, sigma %.2f mV; write slack mean %.4f ns, sigma %.4f ns" \
              $rm $rs $wm $ws]

    foreach node $strike_nodes {
        set png [file join $outdir strike_$node.png]
        set size [draw_strike $waves $node $vddm $png]
        puts "$png ($size bytes): [file join $strike_dir strike.txt], $node struck, stored 1 and 0, 0 to 20 ns"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/plots.tcl SPEC \[OUTDIR\]"
        exit 1
    }
    set outdir [expr {[llength $argv] == 2 ? [lindex $argv 1]
                      : [file join [file dirname [file dirname [file normalize [info script]]]] doc]}]
    if {[catch {plots::main [lindex $argv 0] $outdir} msg]} {
        puts stderr "plots: $msg"
        exit 1
    }
}
