package require Tcl 8.6
package provide vanflash::spice_pipe 1.0

# ngspice in pipe mode, driven one command batch at a time, so that a search can
# pause a transient, alter its sources and resume it

namespace eval spice {
    variable marker "@@vanflash_batch_end@@"
    variable error_pattern {(?i)^\s*(error\M|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open|could not find}
}

proc spice::start {deck log} {
    if {![file readable $deck]} {
        error "spice: no deck at $deck"
    }
    # line buffering, so that a batch's end marker is never held back
    set channel [open [list | stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set logfile [open $log w]
    return [dict create channel $channel log $logfile]
}

# send commands and return what ngspice printed for them; any error line fails the run
proc spice::batch {session commands} {
    variable marker
    variable error_pattern
    set channel [dict get $session channel]
    set log [dict get $session log]
    foreach command $commands {
        puts $log "> $command"
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            flush $log
            error "spice: ngspice ended before the batch was done; see the log"
        }
        puts $log $line
        if {[string first $marker $line] >= 0 && ![string match "*echo $marker*" $line]} {
            break
        }
        if {[regexp $error_pattern $line]} {
            flush $log
            error "spice: $line"
        }
        lappend lines $line
    }
    flush $log
    return $lines
}

# values printed as "name = number" in a batch's output
proc spice::values {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][\w\[\]().-]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc spice::value {lines name} {
    set found [values $lines]
    set name [string tolower $name]
    if {![dict exists $found $name]} {
        error "spice: ngspice printed no value for $name"
    }
    return [dict get $found $name]
}

proc spice::stop {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    close [dict get $session log]
}
