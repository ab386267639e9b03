#!/usr/bin/env tclsh
# figures of the delay bench, from the schedule and the waveforms its deck wrote

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "delay_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# a held output may stray by a fifth of the supply before a DAC switch gate notices
set hold_band 0.2

if {[catch {
    set handle [open [file join $folder schedule.txt]]
    set schedule [split [string trim [read $handle]] \n]
    close $handle
    set waves(500) [measure::read_table [file join $folder waves_500.txt] 8]
    set waves(700) [measure::read_table [file join $folder waves_700.txt] 8]
} message]} {
    fail $message
}

# columns: time, clk at the pin, then d and db of slices 1, 8 and 15
set columns {1 {2 3} 8 {4 5} 15 {6 7}}
foreach rate {500 700} {
    set times($rate) [measure::column $waves($rate) 0]
    set clock($rate) [measure::column $waves($rate) 1]
    foreach {slice pair} $columns {
        set d($rate,$slice) [measure::column $waves($rate) [lindex $pair 0]]
        set db($rate,$slice) [measure::column $waves($rate) [lindex $pair 1]]
    }
}

set delays(500) {}
set delays(700) {}
set violations 0
set events 0
foreach line $schedule {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 6} {
        fail "schedule line is garbled: $line"
    }
    lassign $line kind slice code edge threshold period
    set rate [expr {$period > 1.9e-9 ? 500 : 700}]
    if {![dict exists $columns $slice] || $kind ni {-2 -1 1 2}} {
        fail "schedule line names no known event: $line"
    }
    set level [expr {$kind > 0}]
    incr events

    if {abs($kind) == 1} {
        # opposite previous decision: delay to the later of d and db
        if {[catch {measure::clock_to_code $times($rate) $clock($rate) $d($rate,$slice) $db($rate,$slice) $vdd [expr {$edge - 0.2e-9}]} delay]} {
            fail "slice $slice code $code at $edge: $delay"
        }
        set after [expr {$edge + $delay + 0.05e-9}]
        if {[measure::level [measure::value_at $times($rate) $d($rate,$slice) $after] $vdd] != $level} {
            fail "slice $slice code $code at $edge: d took the wrong level"
        }
        lappend delays($rate) $delay
        puts [format "delay_%d_%d_%s_%d_%s = %.4f" $rate $slice [expr {$code < 0 ? "m" : "p"}] [expr {abs(int($code))}] \
            [expr {$kind > 0 ? "rise" : "fall"}] [expr {1e9 * $delay}]]
    } else {
        # repeated decision: d and db must stay near their rails through the whole cycle
        set from [expr {$edge - 0.2e-9}]
        set to [expr {$edge + $period}]
        if {[catch {expr {max([measure::excursion $times($rate) $d($rate,$slice) $from $to $level $vdd], \
                [measure::excursion $times($rate) $db($rate,$slice) $from $to [expr {!$level}] $vdd])}} worst]} {
            fail "slice $slice code $code at $edge: $worst"
        }
        if {$worst > $hold_band} {
            incr violations
            puts [format "note: slice %d code %d at %.4g s: a held output strayed by %.0f %% of the supply" $slice $code $edge [expr {100 * $worst}]]
        }
    }
}
if {$events == 0 || [llength $delays(500)] == 0 || [llength $delays(700)] == 0} {
    fail "the schedule holds no delay events"
}

lassign [measure::worst $delays(500)] worst_500
lassign [measure::worst $delays(700)] worst_700
puts [format "delay_ns = %.4f" [expr {1e9 * $worst_500}]]
puts [format "delay_700_ns = %.4f" [expr {1e9 * $worst_700}]]
puts "hold_violations = $violations"
