# One ngspice session in pipe mode, driven a command at a time

namespace eval ng {
    variable chan ""
    variable log ""
}

# Lines of ngspice output that void a run, as the sign-off command reads its own logs
set ng::fatal {^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|measure .* failed}

proc ng::start {deck logfile} {
    variable chan
    variable log
    set log [open $logfile w]
    set chan [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $chan -buffering line
    ng::send "set wr_singlescale"
    ng::send "set wr_vecnames"
}

# Sends one command and returns its output lines. The echoed marker ends the output;
# the prompt line that repeats the command is dropped.
proc ng::send {command} {
    variable chan
    variable log
    variable fatal
    puts $chan $command
    puts $chan "echo @@done@@"
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq "@@done@@"} break
        if {[string match "ngspice * -> *" $line]} continue
        if {[regexp $fatal $line]} {
            error "ngspice failed on '$command': [string trim $line]"
        }
        lappend out $line
    }
    return $out
}

proc ng::stop {} {
    variable chan
    variable log
    puts $chan quit
    catch {close $chan}
    close $log
}

# signoff environment
proc env_number {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    return [wave::number $::env($name) $name]
}

proc env_file {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    if {![file readable $::env($name)]} { error "$name: cannot read '$::env($name)'" }
    return $::env($name)
}
