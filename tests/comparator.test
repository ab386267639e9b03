package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a piecewise-linear wave on a 1 ps grid: pairs of time and value, held flat outside them
proc wave {stop points} {
    set times {}
    set values {}
    for {set step 0} {$step * 1e-12 <= $stop + 1e-15} {incr step} {
        set t [expr {$step * 1e-12}]
        lappend times $t
        set value [lindex $points 1]
        foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            if {$t > $t1} {
                set value $v1
            }
        }
        lappend values $value
    }
    list $times $values
}

# a clock rising at 1 ns in a 2 ns cycle, and d switching at a given time to a given level
proc decision {switch_at from to} {
    lassign [wave 3.2e-9 {0 0 1.0e-9 0 1.05e-9 1.2 2.0e-9 1.2 2.05e-9 0 3.0e-9 0 3.05e-9 1.2}] times clock
    lassign [wave 3.2e-9 [list 0 $from $switch_at $from [expr {$switch_at + 0.05e-9}] $to]] - d
    list $times $clock $d
}

# decisions judged at fixed times after the pin's edge

test judge-1 {a decision before clk falls is in time} -body {
    lassign [decision 1.6e-9 0 1.2] times clock d
    measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 1 1e-9
} -result {in time}

test judge-2 {a decision after clk falls but before the next edge is late} -body {
    lassign [decision 2.3e-9 0 1.2] times clock d
    measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 1 1e-9
} -result late

test judge-3 {a decision on the other level is wrong, in either direction} -body {
    lassign [decision 1.6e-9 0 1.2] times clock d
    set rising [catch {measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 0 1e-9} message options]
    set first [list $rising [dict get $options -errorcode]]
    lassign [decision 1.6e-9 1.2 0] times clock d
    catch {measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 1 1e-9} message options
    list $first [dict get $options -errorcode]
} -result {{1 WRONG} WRONG}

test judge-4 {an output left between levels is undecided, not late} -body {
    lassign [decision 1.6e-9 0 0.6] times clock d
    catch {measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 1 1e-9} message options
    dict get $options -errorcode
} -result UNDECIDED

test judge-5 {a deadline outside the cycle fails} -body {
    lassign [decision 1.6e-9 0 1.2] times clock d
    measure::judge_decision $times $clock $d 1.2 0.5e-9 2e-9 1 2.5e-9
} -returnCodes error -match glob -result {*outside the cycle*}

test judge-6 {a waveform that ends before the cycle does fails} -body {
    lassign [decision 1.6e-9 0 1.2] times clock d
    measure::judge_decision [lrange $times 0 2500] [lrange $clock 0 2500] [lrange $d 0 2500] 1.2 0.5e-9 2e-9 1 1e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# thresholds written by the delay bench

test thresholds-1 {thresholds read by period and code} -body {
    set table [measure::read_thresholds [file join $cases thresholds_good.txt] 3]
    list [dict keys $table] [dict get $table 2e-09 -15]
} -result {{2e-09 1.429e-09} {-0.296125 -0.012375 0.266875}}

test thresholds-2 {a missing threshold file fails} -body {
    measure::read_thresholds [file join $cases no_such_thresholds.txt] 3
} -returnCodes error -match glob -result {*no thresholds*}

test thresholds-3 {a short line fails} -body {
    measure::read_thresholds [file join $cases thresholds_short.txt] 3
} -returnCodes error -match glob -result {*line 3 has 4 fields*}

test thresholds-4 {a garbled value fails} -body {
    measure::read_thresholds [file join $cases thresholds_garbled.txt] 3
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test thresholds-5 {a file with no thresholds fails} -body {
    measure::read_thresholds [file join $cases table_empty.txt] 3
} -returnCodes error -match glob -result {*no thresholds*}

# take-over and gain

test takeover-1 {take-over is the first output at a quarter of the supply, outp first} -body {
    lassign [wave 2e-9 {0 0 1.0e-9 0 1.05e-9 1.2}] times clock
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.6}] - outp
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.6e-9 0.6}] - outn
    lassign [measure::takeover $times $clock $outp $outn 1.2 0.5e-9] start take
    list [close_to $start 1.025e-9 1e-13] [close_to $take 1.3e-9 1e-13]
} -result {1 1}

test takeover-2 {take-over is the first output at a quarter of the supply, outn first} -body {
    lassign [wave 2e-9 {0 0 1.0e-9 0 1.05e-9 1.2}] times clock
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.6e-9 0.6}] - outp
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.6}] - outn
    lassign [measure::takeover $times $clock $outp $outn 1.2 0.5e-9] start take
    close_to $take 1.3e-9 1e-13
} -result 1

test takeover-3 {outputs that never rise fail} -body {
    lassign [wave 2e-9 {0 0 1.0e-9 0 1.05e-9 1.2}] times clock
    set flat [lrepeat [llength $times] 0.0]
    measure::takeover $times $clock $flat $flat 1.2 0.5e-9
} -returnCodes error -match glob -result {*neither latch output*}

test decided-1 {the decision is the first output past half the supply, outn first} -body {
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.5 1.6e-9 0.3}] times outp
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.5 1.6e-9 1.1}] - outn
    close_to [measure::decided $times $outp $outn 1.2 1.3e-9] 1.43333e-9 1e-14
} -result 1

test decided-2 {the decision is the first output past half the supply, outp first} -body {
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.5 1.6e-9 1.1}] times outp
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.5 1.8e-9 1.1}] - outn
    close_to [measure::decided $times $outp $outn 1.2 1.3e-9] 1.43333e-9 1e-14
} -result 1

test decided-3 {outputs that both stay below half the supply fail} -body {
    lassign [wave 2e-9 {0 0 1.2e-9 0 1.4e-9 0.5 1.6e-9 0.3}] times outp
    measure::decided $times $outp $outp 1.2 1.3e-9
} -returnCodes error -match glob -result {*neither latch output crossed*}

test gain-1 {a gain of three, with the probes in either order} -body {
    list [measure::gain 1e-3 3e-3 -1e-3 -3e-3] [measure::gain -1e-3 -3e-3 1e-3 3e-3]
} -result {3.0 3.0}

test gain-2 {an inverting stage reads a negative gain} -body {
    measure::gain 1e-3 -2e-3 -1e-3 2e-3
} -result -2.0

test gain-3 {equal inputs fail} -body {
    measure::gain 1e-3 3e-3 1e-3 2e-3
} -returnCodes error -match glob -result {*unequal*}

# whole noise

test total-1 {a flat density over 1 GHz gives density times sqrt(1 GHz)} -body {
    set frequencies {}
    set densities {}
    for {set f 0} {$f <= 1e9} {set f [expr {$f + 1e7}]} {
        lappend frequencies $f
        lappend densities 1e-9
    }
    close_to [measure::total_noise $frequencies $densities] [expr {1e-9 * sqrt(1e9)}] 1e-9
} -result 1

test total-2 {a density twice as large gives twice the noise} -body {
    set ratio [expr {[measure::total_noise {0 1e9 2e9} {2e-9 2e-9 2e-9}] / [measure::total_noise {0 1e9 2e9} {1e-9 1e-9 1e-9}]}]
    close_to $ratio 2.0 1e-9
} -result 1

test total-3 {a negative density fails} -body {
    measure::total_noise {0 1e9} {1e-9 -1e-9}
} -returnCodes error -match glob -result {*negative*}

test total-4 {falling frequencies fail} -body {
    measure::total_noise {1e9 0} {1e-9 1e-9}
} -returnCodes error -match glob -result {*rise*}

cleanupTests
