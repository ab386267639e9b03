#!/usr/bin/env tclsh
# figures of the delay bench, from the thresholds, schedule and waveforms its deck wrote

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

# a decision still on its way when clk falls at the pin is late, one that ends on the other
# level is wrong
set slices {1 8 15}

if {[catch {
    set handle [open [file join $folder schedule.txt]]
    set schedule [split [string trim [read $handle]] \n]
    close $handle
    set thresholds [measure::read_thresholds [file join $folder thresholds.txt] 3]
} message]} {
    fail $message
}

# thresholds at code 0 and 500 MHz, against (k - 8) x 40 mV at the inputs, and the trim
# reach of the full codes; a run at 27 C and 1.2 V makes the 700 MHz figures alone
if {[dict exists $thresholds 2e-09]} {
    if {![dict exists $thresholds 2e-09 0]} {
        fail "thresholds.txt holds no code 0 at 500 MHz"
    }
    set errors {}
    foreach slice $slices value [dict get $thresholds 2e-09 0] {
        set error [expr {1e3 * ($value - ($slice - 8) * 0.04)}]
        puts [format "threshold_error_%d_mv = %.3f" $slice $error]
        if {$slice != 8} {
            lappend errors $error
        }
    }
    puts [format "threshold_error_mv = %.3f" [expr {abs([lindex [measure::worst $errors] 0])}]]
    foreach code {15 -15} {
        if {![dict exists $thresholds 2e-09 $code]} {
            fail "thresholds.txt holds no code $code at 500 MHz"
        }
        foreach slice $slices zero [dict get $thresholds 2e-09 0] value [dict get $thresholds 2e-09 $code] {
            puts [format "trim_shift_%d_%s_mv = %.2f" $slice [expr {$code < 0 ? "m15" : "p15"}] [expr {1e3 * ($value - $zero)}]]
        }
    }
}

# the waveforms of each rate that the schedule names
set rates {}
foreach line $schedule {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 6} {
        fail "schedule line is garbled: $line"
    }
    set rate [expr {[lindex $line 5] > 1.9e-9 ? 500 : 700}]
    if {$rate ni $rates} {
        lappend rates $rate
    }
}
if {[llength $rates] == 0} {
    fail "the schedule holds no delay events"
}
if {[dict exists $thresholds 2e-09] != (500 in $rates)} {
    fail "the thresholds and the schedule disagree on the 500 MHz run"
}

# columns: time, clk at the pin, then d and db of slices 1, 8 and 15
set columns {1 {2 3} 8 {4 5} 15 {6 7}}
foreach rate $rates {
    if {[catch {measure::read_table [file join $folder waves_$rate.txt] 8} table]} {
        fail $table
    }
    set times($rate) [measure::column $table 0]
    set clock($rate) [measure::column $table 1]
    foreach {slice pair} $columns {
        set d($rate,$slice) [measure::column $table [lindex $pair 0]]
        set db($rate,$slice) [measure::column $table [lindex $pair 1]]
    }
    set delays($rate) {}
}

set violations 0
set late 0
foreach line $schedule {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    lassign $line kind slice code edge threshold period
    set rate [expr {$period > 1.9e-9 ? 500 : 700}]
    if {![dict exists $columns $slice] || $kind ni {-2 -1 1 2}} {
        fail "schedule line names no known event: $line"
    }
    set level [expr {$kind > 0}]
    set name [format "slice %d code %d at %.4g s" $slice $code $edge]

    if {abs($kind) == 1} {
        # opposite previous decision: judged at fixed times, delay to the later of d and db
        if {[catch {measure::judge_decision $times($rate) $clock($rate) $d($rate,$slice) $vdd \
                [expr {$edge - 0.2e-9}] $period $level [expr {$period / 2}]} timing]} {
            fail "$name: $timing"
        }
        if {$timing eq "late"} {
            incr late
            puts "note: $name decided after clk fell at the pin"
        }
        if {[catch {measure::clock_to_code $times($rate) $clock($rate) $d($rate,$slice) $db($rate,$slice) $vdd [expr {$edge - 0.2e-9}]} delay]} {
            fail "$name: $delay"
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
            fail "$name: $worst"
        }
        if {$worst > $hold_band} {
            incr violations
            puts [format "note: %s: a held output strayed by %.0f %% of the supply" $name [expr {100 * $worst}]]
        }
    }
}

if {500 in $rates} {
    puts [format "delay_ns = %.4f" [expr {1e9 * [lindex [measure::worst $delays(500)] 0]}]]
}
if {700 in $rates} {
    puts [format "delay_700_ns = %.4f" [expr {1e9 * [lindex [measure::worst $delays(700)] 0]}]]
}
puts "late_decisions = $late"
puts "hold_violations = $violations"
