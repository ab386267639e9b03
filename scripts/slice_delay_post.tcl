#!/usr/bin/env tclsh
# figures of the slice delay bench, from the schedule and the waveforms its deck wrote

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

namespace eval slice_delay {
    # columns of waves.txt after time: clk at the slice pin, d and db, for each slice
    variable columns {1 {1 2 3} 8 {4 5 6} 15 {7 8 9}}
}

proc slice_delay::read_schedule {path} {
    if {![file readable $path]} {
        error "slice_delay: no schedule at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    variable columns
    set events {}
    foreach line $lines {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 5} {
            error "slice_delay: schedule line is garbled: $line"
        }
        lassign $line kind slice code edge threshold
        foreach value $line {
            if {![string is double -strict $value]} {
                error "slice_delay: schedule line is garbled: $line"
            }
        }
        set slice [expr {int($slice)}]
        if {![dict exists $columns $slice] || $kind ni {-1 1}} {
            error "slice_delay: schedule line names no known event: $line"
        }
        lappend events [list [expr {int($kind)}] $slice $code $edge]
    }
    if {[llength $events] == 0} {
        error "slice_delay: the schedule holds no events"
    }
    return $events
}

# delay from the slice's own clk pin to the later of d and db, for every event. A
# decision that settles on the wrong level is an error; one not made before the next
# clock edge is counted as the whole cycle, a bound that fails any delay limit
proc slice_delay::delays {events waves vdd} {
    variable columns
    set times [measure::column $waves 0]
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach event $events {
        lassign $event kind slice code edge
        lassign [dict get $columns $slice] clock_column d_column db_column
        set clock [measure::column $waves $clock_column]
        set d [measure::column $waves $d_column]
        set db [measure::column $waves $db_column]
        set from [expr {$edge - 0.2e-9}]
        if {[catch {measure::crossing $times $clock $half rise $from} pin]} {
            error "slice_delay: slice $slice code $code at $edge: $pin"
        }
        if {[catch {measure::crossing $times $clock $half rise [expr {$pin + 0.2e-9}]} next]} {
            set next {}
        }
        set decided [expr {![catch {measure::clock_to_code $times $clock $d $db $vdd $from} delay]}]
        if {$next ne "" && (!$decided || $pin + $delay > $next)} {
            lappend result [list $slice $code $kind [expr {$next - $pin}] late]
            continue
        }
        if {!$decided} {
            error "slice_delay: slice $slice code $code at $edge: $delay"
        }
        set after [expr {$pin + $delay + 0.25e-9}]
        if {[catch {measure::value_at $times $d $after} level]} {
            error "slice_delay: slice $slice code $code at $edge: $level"
        }
        if {[measure::level $level $vdd] != ($kind > 0)} {
            error "slice_delay: slice $slice code $code at $edge: d took the wrong level"
        }
        lappend result [list $slice $code $kind $delay]
    }
    return $result
}

proc slice_delay::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "slice_delay: $name is not set"
        }
    }
    set events [read_schedule [file join $env(SIGNOFF_DIR) schedule.txt]]
    set waves [measure::read_table [file join $env(SIGNOFF_DIR) waves.txt] 10]
    set values {}
    foreach entry [delays $events $waves $env(SIGNOFF_VDD)] {
        lassign $entry slice code kind delay late
        if {$late ne ""} {
            puts [format "note: slice %d code %d: no decision within the cycle, counted as %.4f ns" $slice [expr {int($code)}] [expr {1e9 * $delay}]]
        }
        puts [format "delay_%d_%s_%d_%s = %.4f" $slice [expr {$code < 0 ? "m" : "p"}] [expr {abs(int($code))}] \
            [expr {$kind > 0 ? "rise" : "fall"}] [expr {1e9 * $delay}]]
        lappend values $delay
    }
    lassign [measure::worst $values] worst
    puts [format "delay_ns = %.4f" [expr {1e9 * $worst}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch slice_delay::main message]} {
        puts stderr $message
        exit 1
    }
}
