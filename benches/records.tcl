# Shared parts of the long records: corner tables and the record's header

package require Tcl 8.6

namespace eval records {}

# records::tables dir -> list of corner and params.txt path, one folder per corner. Folders
# named CORNER_vdd_V are the same corner run again at one row's supply (the strike recovery
# row's ss_vdd_1.14), so they are left out.
proc records::tables {dir} {
    if {![file isdirectory $dir]} { error "no folder '$dir' of parameter tables" }
    set found {}
    foreach folder [lsort [glob -nocomplain -type d -directory $dir *]] {
        if {[string match *_vdd_* [file tail $folder]]} continue
        set params [file join $folder params.txt]
        if {[file isfile $params]} { lappend found [file tail $folder] $params }
    }
    if {[llength $found] == 0} { error "no CORNER/params.txt under '$dir'" }
    return $found
}

# The first comment line of a table, which says whether it is a test table.
proc records::first_comment {params} {
    set fh [open $params]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^\s*#\s*(.*\S)} $line -> comment]} { return $comment }
    }
    return "none"
}

proc records::git {root args} {
    if {[catch {exec git -C $root {*}$args 2>@1} out]} { return "" }
    return [string trim $out]
}

# Where the tables came from: their last commit when tracked, else the files' dates.
proc records::origin {root dir} {
    set tracked [records::git $root ls-files -- $dir]
    if {$tracked ne ""} {
        set commit [records::git $root log -1 --format=%h -- $dir]
        set dirty [records::git $root status --porcelain -- $dir]
        set text "commit $commit"
        if {$dirty ne ""} { append text ", with uncommitted changes" }
        return $text
    }
    set newest 0
    foreach {corner params} [records::tables $dir] {
        set newest [expr {max($newest, [file mtime $params])}]
    }
    return "not in git; the folder of a sign-off run, newest table\
            [clock format $newest -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
}

# records::header title command root dir tables -> Markdown lines
proc records::header {title command root dir tables} {
    set head [records::git $root rev-parse --short HEAD]
    if {[records::git $root status --porcelain --untracked-files=no] ne ""} {
        append head " with uncommitted changes"
    }
    lappend out "# $title" ""
    lappend out "| | |" "|---|---|"
    lappend out "| command | `$command` |"
    lappend out "| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |"
    lappend out "| run at | commit $head |"
    lappend out "| tables | `$dir`, [records::origin $root $dir] |"
    foreach {corner params} $tables {
        lappend out "| corner $corner | [records::first_comment $params] |"
    }
    lappend out ""
    return $out
}

proc records::write {path lines} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}
