package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# tables

test table-1 {a table reads as rows of numbers} -body {
    set rows [measure::read_table [file join $cases table_good.txt]]
    list [llength $rows] [measure::column $rows 1]
} -result {3 {0.1 0.2 -0.3}}

test table-2 {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-3 {a garbled line fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test table-6 {a nan from a failed quantity fails} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*line 1 is not numeric*}

test table-4 {a ragged table fails} -body {
    measure::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*columns*}

test table-5 {an empty table fails} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*no data*}

# levels and codes

test level-1 {levels at 1.2 V} -body {
    list [measure::level 1.0 1.2] [measure::level 0.2 1.2] [measure::level 0.6 1.2] [measure::level 0.85 1.2]
} -result {1 0 x 1}

test code-1 {correct codes give no error} -body {
    set result [measure::code_errors {0 3 15} {{0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {1 1 1 0 0 0 0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}]
    dict get $result errors
} -result 0

test code-2 {a bubble counts once, as a bubble} -body {
    set result [measure::code_errors {3 3} {{1 1 1 0 0 0 0 0 0 0 0 0 0 0 0} {1 1 0 1 0 0 0 0 0 0 0 0 0 0 0}}]
    list [dict get $result errors] [dict get $result bubbles] [dict get $result wrong]
} -result {1 1 1}

test code-3 {a code one off is wrong in either direction} -body {
    set low [measure::code_errors {4} {{1 1 1 0 0 0 0 0 0 0 0 0 0 0 0}}]
    set high [measure::code_errors {2} {{1 1 1 0 0 0 0 0 0 0 0 0 0 0 0}}]
    list [dict get $low errors] [dict get $high errors]
} -result {1 1}

test code-4 {an invalid level is an error} -body {
    set result [measure::code_errors {1} {{1 x 0 0 0 0 0 0 0 0 0 0 0 0 0}}]
    list [dict get $result errors] [dict get $result invalid]
} -result {1 1}

test code-5 {unequal lists fail} -body {
    measure::code_errors {1 2} {{1 0}}
} -returnCodes error -match glob -result {*expected codes against*}

test code-6 {no cycles fail} -body {
    measure::code_errors {} {}
} -returnCodes error -match glob -result {*no cycles*}

# crossings and delay

proc ramp {start stop t0 t1 step from to} {
    set times {}
    set values {}
    for {set t $start} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        if {$t <= $t0} {
            lappend values $from
        } elseif {$t >= $t1} {
            lappend values $to
        } else {
            lappend values [expr {$from + ($to - $from) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    list $times $values
}

test crossing-1 {a rising ramp crosses half way at its middle} -body {
    lassign [ramp 0 2e-9 0.5e-9 1.5e-9 1e-11 0 1.2] times values
    close_to [measure::crossing $times $values 0.6 rise] 1.0e-9 1e-13
} -result 1

test crossing-2 {a rising ramp has no falling crossing} -body {
    lassign [ramp 0 2e-9 0.5e-9 1.5e-9 1e-11 0 1.2] times values
    measure::crossing $times $values 0.6 fall
} -returnCodes error -match glob -result {*no fall crossing*}

test crossing-3 {the search starts at its given time} -body {
    lassign [ramp 0 2e-9 0.5e-9 1.5e-9 1e-11 0 1.2] times values
    measure::crossing $times $values 0.6 rise 1.2e-9
} -returnCodes error -match glob -result {*no rise crossing*}

proc delay_case {d_time db_time} {
    lassign [ramp 0 3e-9 1.0e-9 1.05e-9 1e-12 0 1.2] times clock
    lassign [ramp 0 3e-9 $d_time [expr {$d_time + 0.05e-9}] 1e-12 0 1.2] - d
    lassign [ramp 0 3e-9 $db_time [expr {$db_time + 0.05e-9}] 1e-12 1.2 0] - db
    measure::clock_to_code $times $clock $d $db 1.2 0
}

test delay-1 {the later output sets the delay, d later} -body {
    close_to [delay_case 1.5e-9 1.4e-9] 0.5e-9 1e-13
} -result 1

test delay-2 {the later output sets the delay, db later} -body {
    close_to [delay_case 1.4e-9 1.6e-9] 0.6e-9 1e-13
} -result 1

test delay-3 {outputs switching together are refused} -body {
    lassign [ramp 0 3e-9 1.0e-9 1.05e-9 1e-12 0 1.2] times clock
    lassign [ramp 0 3e-9 1.5e-9 1.55e-9 1e-12 0 1.2] - d
    measure::clock_to_code $times $clock $d $d 1.2 0
} -returnCodes error -match glob -result {*same way*}

test delay-4 {an output that never switches fails} -body {
    lassign [ramp 0 3e-9 1.0e-9 1.05e-9 1e-12 0 1.2] times clock
    lassign [ramp 0 3e-9 1.5e-9 1.55e-9 1e-12 0 1.2] - d
    set flat [lrepeat [llength $times] 1.2]
    measure::clock_to_code $times $clock $d $flat 1.2 0
} -returnCodes error -match glob -result {*no either crossing*}

# worst

test worst-1 {the largest magnitude wins in either order} -body {
    list [measure::worst {1.0 -3.0 2.0}] [measure::worst {2.0 1.0 -3.0}] [measure::worst {-3.0 2.0 1.0}]
} -result {{-3.0 1} {-3.0 2} {-3.0 0}}

test worst-2 {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# noise

proc white {density top step} {
    set frequencies {}
    set densities {}
    for {set f 0.0} {$f <= $top} {set f [expr {$f + $step}]} {
        lappend frequencies $f
        lappend densities $density
    }
    list $frequencies $densities
}

test noise-1 {white noise through a 1 ns window gives density times sqrt(1/2T)} -body {
    lassign [white 1e-8 1e11 5e6] frequencies densities
    set sigma [measure::integrated_noise $frequencies $densities 1e-9]
    close_to $sigma [expr {1e-8 * sqrt(0.5e9)}] [expr {0.003 * 1e-8 * sqrt(0.5e9)}]
} -result 1

test noise-2 {a window twice as long gives 1/sqrt(2) of the noise} -body {
    lassign [white 1e-8 1e11 5e6] frequencies densities
    set ratio [expr {[measure::integrated_noise $frequencies $densities 2e-9] / [measure::integrated_noise $frequencies $densities 1e-9]}]
    close_to $ratio [expr {sqrt(0.5)}] 0.005
} -result 1

test noise-3 {a negative density fails} -body {
    measure::integrated_noise {0 1e9} {1e-8 -1e-8} 1e-9
} -returnCodes error -match glob -result {*negative*}

test noise-4 {falling frequencies fail} -body {
    measure::integrated_noise {1e9 0} {1e-8 1e-8} 1e-9
} -returnCodes error -match glob -result {*rise*}

# power

test power-1 {currents add at vdd} -body {
    close_to [measure::power 1.2 {1e-3 0.2e-3}] 1.44e-3 1e-9
} -result 1

test power-2 {a current of the other sign subtracts} -body {
    close_to [measure::power 1.2 {1e-3 -0.2e-3}] 0.96e-3 1e-9
} -result 1

test power-3 {a circuit that delivers power is refused} -body {
    measure::power 1.2 {-1e-3}
} -returnCodes error -match glob -result {*sign*}

test power-4 {a garbled current fails} -body {
    measure::power 1.2 {1e-3 abc}
} -returnCodes error -match glob -result {*not a number*}

# bisection

proc search {threshold expected {polarity 1} {limit 40}} {
    set state [measure::bisect_start $expected 8.0 0.25]
    for {set i 0} {$i < $limit && ![measure::bisect_done $state]} {incr i} {
        set input [measure::bisect_probe $state]
        set decision [expr {($input > $threshold) == ($polarity == 1)}]
        set state [measure::bisect_update $state $decision]
    }
    list [measure::bisect_result $state] [dict get $state steps]
}

test bisect-1 {a threshold inside the window in six steps, no end probed} -body {
    lassign [search 3.3 0.0] found steps
    list [close_to $found 3.3 0.125] $steps
} -result {1 6}

test bisect-1a {a threshold just inside the low end costs one probe of that end} -body {
    lassign [search -7.9 0.0] found steps
    list [close_to $found -7.9 0.125] $steps
} -result {1 7}

test bisect-1b {a threshold just inside the high end costs one probe of that end} -body {
    lassign [search 7.9 0.0] found steps
    list [close_to $found 7.9 0.125] $steps
} -result {1 7}

test bisect-2 {a threshold above the window is reached by widening} -body {
    lassign [search 21.7 0.0] found
    close_to $found 21.7 0.125
} -result 1

test bisect-3 {a threshold below the window is reached by widening} -body {
    lassign [search -26.0 0.0] found
    close_to $found -26.0 0.125
} -result 1

test bisect-4 {a reversed decision never brackets and fails} -body {
    search 3.3 0.0 -1 400
} -returnCodes error -match glob -result {*widenings*}

test bisect-5 {a decision that is no bit fails} -body {
    measure::bisect_update [measure::bisect_start 0 8 0.25] x
} -returnCodes error -match glob -result {*not 0 or 1*}

test bisect-6 {an unfinished search has no result} -body {
    measure::bisect_result [measure::bisect_start 0 8 0.25]
} -returnCodes error -match glob -result {*not ended*}

# a comparator whose threshold moves by memory after each decision: after a 0 it trips at
# threshold + memory, after a 1 at threshold - memory
proc remembering {threshold memory expected preset {stuck {}}} {
    set state [measure::bisect_start $expected 8.0 0.25 $preset]
    set previous 0
    set before {}
    for {set i 0} {$i < 80 && ![measure::bisect_done $state]} {incr i} {
        lassign [measure::bisect_next $state] kind input
        if {$kind eq "probe"} {
            lappend before $previous
        }
        set trip [expr {$previous ? $threshold - $memory : $threshold + $memory}]
        set decision [expr {$stuck ne "" ? $stuck : int($input > $trip)}]
        set state [measure::bisect_record $state $kind $decision]
        set previous $decision
    }
    list [measure::bisect_result $state] [lsort -unique $before] [dict get $state cycles]
}

test bisect-7 {after a 0 the search finds the threshold plus the memory} -body {
    lassign [remembering 3.3 1.5 0.0 0] found before
    list [close_to $found 4.8 0.125] $before
} -result {1 0}

test bisect-8 {after a 1 the search finds the threshold less the memory} -body {
    lassign [remembering 3.3 1.5 0.0 1] found before
    list [close_to $found 1.8 0.125] $before
} -result {1 1}

test bisect-9 {memory of the other sign is found in both orders} -body {
    lassign [remembering -2.0 -0.75 0.0 0] after_zero
    lassign [remembering -2.0 -0.75 0.0 1] after_one
    list [close_to $after_zero -2.75 0.125] [close_to $after_one -1.25 0.125]
} -result {1 1}

test bisect-10 {presets cost at most one cycle a probe} -body {
    lassign [remembering 3.3 0.0 0.0 0] found before cycles
    expr {$cycles <= 16}
} -result 1

test bisect-11 {a preset that never takes fails} -body {
    remembering 3.3 0.0 0.0 0 1
} -returnCodes error -match glob -result {*preset gave 1*}

test bisect-11a {a threshold 150 below a window of 8 is found after its preset misses four times} -body {
    lassign [remembering -150.0 0.0 0.0 0] found
    close_to $found -150.0 0.125
} -result 1

test bisect-11b {the same threshold above the window is found with a preset of 1} -body {
    lassign [remembering 150.0 0.0 0.0 1] found
    close_to $found 150.0 0.125
} -result 1

test bisect-12 {a level between 0 and 1 is followed by a preset} -body {
    set state [measure::bisect_start 0 8 0.25 0]
    set state [measure::bisect_record $state preset 0]
    set first [lindex [measure::bisect_next $state] 0]
    set state [measure::bisect_record $state probe x]
    list $first [lindex [measure::bisect_next $state] 0] [dict get $state steps]
} -result {probe preset 0}

proc remembering_pair {threshold memory expected} {
    set pair [measure::pair_start $expected 8.0 0.25]
    set previous 0
    for {set i 0} {$i < 80 && ![measure::pair_done $pair]} {incr i} {
        lassign [measure::pair_next $pair] which kind input
        if {$kind eq "probe" && $which ne [lindex {zero one} $previous]} {
            error "a probe of search $which followed a $previous"
        }
        set trip [expr {$previous ? $threshold - $memory : $threshold + $memory}]
        set decision [expr {int($input > $trip)}]
        set pair [measure::pair_record $pair $which $kind $decision]
        set previous $decision
    }
    list {*}[measure::pair_result $pair] $i
}

test pair-1 {both thresholds of a comparator with memory, in fewer cycles than two searches} -body {
    lassign [remembering_pair 3.3 1.5 0.0] after_zero after_one cycles
    lassign [remembering 3.3 1.5 0.0 0] alone_zero - zero_cycles
    lassign [remembering 3.3 1.5 0.0 1] alone_one - one_cycles
    list [close_to $after_zero 4.8 0.125] [close_to $after_one 1.8 0.125] [expr {$cycles < $zero_cycles + $one_cycles}]
} -result {1 1 1}

test pair-2 {memory of the other sign, threshold below the window} -body {
    lassign [remembering_pair -12.0 -0.75 0.0] after_zero after_one
    list [close_to $after_zero -12.75 0.125] [close_to $after_one -11.25 0.125]
} -result {1 1}

test pair-3 {a search of no known name fails} -body {
    measure::pair_record [measure::pair_start 0 8 0.25] two probe 0
} -returnCodes error -match glob -result {*'two'*}

test pair-4 {a pair that has ended takes no further cycle} -body {
    set pair [measure::pair_start 0 8 0.25]
    for {set i 0} {$i < 80 && ![measure::pair_done $pair]} {incr i} {
        lassign [measure::pair_next $pair] which kind input
        set pair [measure::pair_record $pair $which $kind [expr {$input > 0.3}]]
    }
    measure::pair_next $pair
} -returnCodes error -match glob -result {*already ended*}

test bisect-15 {a probe undecided twice ends the search at that probe} -body {
    set state [measure::bisect_start 0 8 0.25 0]
    set guard 0
    while {![measure::bisect_done $state] && [incr guard] < 80} {
        lassign [measure::bisect_next $state] kind input
        set decision [expr {abs($input - 2.0) < 0.01 ? "x" : int($input > 2.0)}]
        set state [measure::bisect_record $state $kind $decision]
    }
    list [close_to [measure::bisect_result $state] 2.0 1e-9] [expr {[dict get $state high] - [dict get $state low] <= 0.25}]
} -result {1 1}

test bisect-17 {an undecided probe off the binary grid still ends the search} -body {
    set state [measure::bisect_start 0.0073 2.5e-3 0.5e-3 0]
    set guard 0
    while {![measure::bisect_done $state] && [incr guard] < 40} {
        lassign [measure::bisect_next $state] kind input
        set decision [expr {$kind eq "probe" && abs($input - 0.0076) < 1.5e-4 ? "x" : int($input > 0.0076)}]
        set state [measure::bisect_record $state $kind $decision]
    }
    list [measure::bisect_done $state] [close_to [measure::bisect_result $state] 0.0076 1.5e-4]
} -result {1 1}

test bisect-16 {a single undecided probe is taken again} -body {
    set state [measure::bisect_start 0 8 0.25 0]
    set state [measure::bisect_record $state preset 0]
    set state [measure::bisect_record $state probe x]
    set state [measure::bisect_record $state preset 0]
    list [lindex [measure::bisect_next $state] 0] [measure::bisect_done $state]
} -result {probe 0}

test bisect-13 {a preset that is no bit fails} -body {
    measure::bisect_start 0 8 0.25 2
} -returnCodes error -match glob -result {*preset '2'*}

test bisect-14 {a cycle of no known kind fails} -body {
    measure::bisect_record [measure::bisect_start 0 8 0.25] settle 0
} -returnCodes error -match glob -result {*kind 'settle'*}



# held outputs

test excursion-1 {a dip of a quarter of the supply reads 0.25} -body {
    lassign [ramp 0 2e-9 0.9e-9 1.0e-9 1e-11 1.2 0.9] times values
    close_to [measure::excursion $times $values 0.5e-9 1.5e-9 1 1.2] 0.25 1e-9
} -result 1

test excursion-2 {a low output measured against the high rail reads far off} -body {
    lassign [ramp 0 2e-9 0.9e-9 1.0e-9 1e-11 0 0.3] times values
    list [close_to [measure::excursion $times $values 0.5e-9 1.5e-9 0 1.2] 0.25 1e-9] [close_to [measure::excursion $times $values 0.5e-9 1.5e-9 1 1.2] 1.0 1e-9]
} -result {1 1}

test excursion-3 {the window bounds the search} -body {
    lassign [ramp 0 2e-9 0.9e-9 1.0e-9 1e-11 1.2 0.9] times values
    close_to [measure::excursion $times $values 0 0.8e-9 1 1.2] 0.0 1e-9
} -result 1

test excursion-4 {a level that is no bit fails} -body {
    measure::excursion {0 1} {0 0} 0 1 x 1.2
} -returnCodes error -match glob -result {*0 or 1*}
cleanupTests
