package require Tcl 8.6
package provide vanflash::measure 1.0

namespace eval measure {
    namespace export *
}

# tables written by ngspice's wrdata

proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set row {}
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "measure: $path line $number is not numeric: $line"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns == 0} {
            set columns [llength $row]
        } elseif {[llength $row] != $columns} {
            error "measure: $path line $number has [llength $row] columns, not $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# logic levels and codes

# a bit between 30 % and 70 % of the supply is not a valid level
proc measure::level {value vdd} {
    if {$value >= 0.7 * $vdd} {
        return 1
    }
    if {$value <= 0.3 * $vdd} {
        return 0
    }
    return x
}

# bits are d1 first; a valid thermometer code is ones below zeros
proc measure::thermometer {bits} {
    set code 0
    set seen_zero 0
    foreach bit $bits {
        switch -- $bit {
            1 {
                if {$seen_zero} {
                    return -code error -errorcode BUBBLE "bubble in $bits"
                }
                incr code
            }
            0 {
                set seen_zero 1
            }
            default {
                return -code error -errorcode INVALID "invalid level in $bits"
            }
        }
    }
    return $code
}

proc measure::code_errors {expected observed} {
    if {[llength $expected] == 0} {
        error "measure: no cycles to judge"
    }
    if {[llength $expected] != [llength $observed]} {
        error "measure: [llength $expected] expected codes against [llength $observed] observed"
    }
    set errors 0
    set bubbles 0
    set invalid 0
    set wrong {}
    set cycle 0
    foreach code $expected bits $observed {
        if {[catch {thermometer $bits} found options]} {
            switch -- [dict get $options -errorcode] {
                BUBBLE {incr bubbles}
                INVALID {incr invalid}
                default {return -options $options $found}
            }
            incr errors
            lappend wrong $cycle
        } elseif {$found != $code} {
            incr errors
            lappend wrong $cycle
        }
        incr cycle
    }
    return [dict create errors $errors bubbles $bubbles invalid $invalid cycles $cycle wrong $wrong]
}

# waveform crossings

# first crossing of level after time from, by linear interpolation; direction rise, fall or either
proc measure::crossing {times values level direction {from -1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossing needs two equal lists of at least two points"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $from} {
            set rising [expr {$previous < $level && $value >= $level}]
            set falling [expr {$previous > $level && $value <= $level}]
            if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
                set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
                if {$at >= $from} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    error "measure: no $direction crossing of $level after $from"
}

# clock pin to code: the later of the d and db crossings, since the code is complete only then
proc measure::clock_to_code {times clock d db vdd edge} {
    set half [expr {$vdd / 2.0}]
    set start [crossing $times $clock $half rise $edge]
    set d_at [crossing $times $d $half either $start]
    set db_at [crossing $times $db $half either $start]
    set d_after [value_at $times $d [expr {$d_at + 1e-12}]]
    set db_after [value_at $times $db [expr {$db_at + 1e-12}]]
    if {($d_after > $half) == ($db_after > $half)} {
        error "measure: d and db switched the same way after the edge at $start"
    }
    return [expr {max($d_at, $db_at) - $start}]
}

proc measure::value_at {times values at} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$at < $previous_time || $at > [lindex $times end]} {
        error "measure: $at lies outside the waveform"
    }
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return [lindex $values end]
}

# the value of largest magnitude, with its index
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick a worst from"
    }
    set index 0
    set worst [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i]) > abs($worst)} {
            set worst [lindex $values $i]
            set index $i
        }
    }
    return [list $worst $index]
}

# noise of an integrating first stage: the input-referred density weighted by the
# integration window, |sin(pi f T) / (pi f T)|^2, over frequency by trapezoids
proc measure::integrated_noise {frequencies densities window} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "measure: noise needs two equal lists of at least two points"
    }
    if {$window <= 0} {
        error "measure: integration window must be positive"
    }
    set total 0.0
    set previous_frequency {}
    foreach frequency $frequencies density $densities {
        if {$density < 0} {
            error "measure: negative noise density $density at $frequency Hz"
        }
        set x [expr {acos(-1) * $frequency * $window}]
        set weight [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
        set power [expr {$density * $density * $weight}]
        if {$previous_frequency ne ""} {
            if {$frequency <= $previous_frequency} {
                error "measure: frequencies must rise"
            }
            set total [expr {$total + 0.5 * ($power + $previous_power) * ($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_power $power
    }
    return [expr {sqrt($total)}]
}

# power with every current counted at vdd; currents are positive into the circuit
proc measure::power {vdd currents} {
    if {[llength $currents] == 0} {
        error "measure: no currents"
    }
    set total 0.0
    foreach current $currents {
        if {![string is double -strict $current]} {
            error "measure: current $current is not a number"
        }
        set total [expr {$total + $current}]
    }
    if {$total < 0} {
        error "measure: the circuit delivers power ($total A), so a current sign is wrong"
    }
    return [expr {$vdd * $total}]
}

# threshold search on a dc input, one decision a step; d = 1 means the input is above. The
# window is halved to the resolution first, and an end is probed only when the search closes
# on it without a decision there, after which the window widens beyond that end.
# A comparator with memory decides by its previous decision, so every probe follows a preset
# cycle whose decision is the given preset (0 or 1), unless the cycle before already gave it.
proc measure::bisect_start {expected half_window resolution {preset 0} {widenings 6}} {
    if {$half_window <= 0 || $resolution <= 0} {
        error "measure: window and resolution must be positive"
    }
    if {$preset ne "0" && $preset ne "1"} {
        error "measure: preset '$preset' is not 0 or 1"
    }
    return [dict create low [expr {$expected - $half_window}] high [expr {$expected + $half_window}] \
        low_known 0 high_known 0 span [expr {2.0 * $half_window}] resolution $resolution \
        widenings 0 limit $widenings steps 0 preset $preset last {} \
        margin [expr {2.0 * $half_window}] misses 0 cycles 0 undecided 0]
}

# a window within a part in a million of the resolution counts as narrow enough, so that
# rounding on a binary grid costs no extra probe
proc measure::bisect_narrow {state} {
    dict with state {
        return [expr {$high - $low <= $resolution * (1 + 1e-6)}]
    }
}

proc measure::bisect_probe {state} {
    dict with state {
        if {![bisect_narrow $state] || ($low_known && $high_known)} {
            return [expr {($low + $high) / 2.0}]
        }
        if {!$low_known} {
            return $low
        }
        return $high
    }
}

# the next cycle's input as {preset VALUE} or {probe VALUE}; a preset lies a margin beyond the
# window on its own side, so that it decides the preset whatever the previous decision
proc measure::bisect_next {state} {
    if {[bisect_done $state]} {
        error "measure: the search has already ended"
    }
    set probe [bisect_probe $state]
    dict with state {
        if {$last eq $preset} {
            return [list probe $probe]
        }
        if {$preset == 0} {
            return [list preset [expr {min($low, $probe) - $margin}]]
        }
        return [list preset [expr {max($high, $probe) + $margin}]]
    }
}

# the decision of a cycle from bisect_next; x is a level between 0 and 1, which leaves the
# previous decision unknown, so a preset cycle follows. A probe left undecided twice lies
# within the comparator's metastable window, so the search ends there. A preset that misses
# doubles its margin, five times at most, which reaches a threshold some 250 mV from the window.
proc measure::bisect_record {state kind decision {retries 5}} {
    if {$kind ni {preset probe}} {
        error "measure: cycle kind '$kind' is not preset or probe"
    }
    if {$decision ni {0 1 x}} {
        error "measure: decision '$decision' is not 0, 1 or x"
    }
    dict incr state cycles
    if {$decision eq "x"} {
        dict set state last {}
        if {$kind eq "probe"} {
            dict incr state undecided
        }
        if {[dict get $state undecided] >= 2} {
            set probe [bisect_probe $state]
            set quarter [expr {[dict get $state resolution] / 4.0}]
            dict set state low [expr {$probe - $quarter}]
            dict set state high [expr {$probe + $quarter}]
            dict set state low_known 1
            dict set state high_known 1
        }
        return $state
    }
    if {$kind eq "probe"} {
        dict set state undecided 0
        set state [bisect_update $state $decision]
    } elseif {$decision != [dict get $state preset]} {
        dict incr state misses
        if {[dict get $state misses] > $retries} {
            error "measure: the preset gave $decision at [dict get $state margin] beyond the window, [expr {$retries + 1}] times"
        }
        dict set state margin [expr {2.0 * [dict get $state margin]}]
    }
    dict set state last $decision
    return $state
}

proc measure::bisect_done {state} {
    dict with state {
        return [expr {$low_known && $high_known && [bisect_narrow $state]}]
    }
}

proc measure::bisect_update {state decision} {
    if {$decision ne "0" && $decision ne "1"} {
        error "measure: decision '$decision' is not 0 or 1"
    }
    if {[bisect_done $state]} {
        error "measure: the search has already ended"
    }
    set probe [bisect_probe $state]
    set narrow [bisect_narrow $state]
    dict incr state steps
    dict with state {
        if {!$narrow} {
            if {$decision == 1} {
                set high $probe
                set high_known 1
            } else {
                set low $probe
                set low_known 1
            }
        } elseif {!$low_known} {
            if {$decision == 0} {
                set low_known 1
            } else {
                set high $low
                set high_known 1
                set span [expr {2.0 * $span}]
                set low [expr {$high - $span}]
                incr widenings
            }
        } elseif {$decision == 1} {
            set high_known 1
        } else {
            set low $high
            set low_known 1
            set span [expr {2.0 * $span}]
            set high [expr {$low + $span}]
            incr widenings
        }
    }
    if {[dict get $state widenings] > [dict get $state limit]} {
        error "measure: no threshold within [dict get $state low] to [dict get $state high] after [dict get $state limit] widenings"
    }
    return $state
}

proc measure::bisect_result {state} {
    if {![bisect_done $state]} {
        error "measure: the search has not ended"
    }
    dict with state {
        return [expr {($low + $high) / 2.0}]
    }
}

# the thresholds after a 0 and after a 1 found together: each cycle probes the search that
# the previous decision belongs to, so no preset is needed until one search has ended
proc measure::pair_start {expected half_window resolution {widenings 6}} {
    dict create zero [bisect_start $expected $half_window $resolution 0 $widenings] \
        one [bisect_start $expected $half_window $resolution 1 $widenings] last {}
}

proc measure::pair_done {pair} {
    expr {[bisect_done [dict get $pair zero]] && [bisect_done [dict get $pair one]]}
}

# the next cycle as {SEARCH KIND VALUE}, SEARCH being zero or one
proc measure::pair_next {pair} {
    if {[pair_done $pair]} {
        error "measure: both searches have already ended"
    }
    set last [dict get $pair last]
    set open {}
    foreach which {zero one} {
        set state [dict get $pair $which]
        if {![bisect_done $state]} {
            dict set state last $last
            lassign [bisect_next $state] kind value
            if {$kind eq "probe"} {
                return [list $which probe $value]
            }
            lappend open $which $value
        }
    }
    return [list [lindex $open 0] preset [lindex $open 1]]
}

proc measure::pair_record {pair which kind decision} {
    if {$which ni {zero one}} {
        error "measure: search '$which' is not zero or one"
    }
    set state [dict get $pair $which]
    dict set state last [dict get $pair last]
    dict set pair $which [bisect_record $state $kind $decision]
    dict set pair last [expr {$decision eq "x" ? {} : $decision}]
    return $pair
}

proc measure::pair_result {pair} {
    list [bisect_result [dict get $pair zero]] [bisect_result [dict get $pair one]]
}

# how far a held output strays from its rail within a window, as a share of the supply
proc measure::excursion {times values from to level vdd} {
    if {$level ni {0 1}} {
        error "measure: a held level is 0 or 1, not $level"
    }
    if {$from >= $to} {
        error "measure: empty window $from to $to"
    }
    set rail [expr {$level ? $vdd : 0.0}]
    set worst [expr {abs([value_at $times $values $from] - $rail)}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set worst [expr {max($worst, abs($value - $rail))}]
        }
    }
    set worst [expr {max($worst, abs([value_at $times $values $to] - $rail))}]
    return [expr {$worst / $vdd}]
}

# a decision read at fixed times after the clock pin's rising edge: by the end of the cycle it
# must hold the expected level, and it is late if it does not hold it yet at the deadline
proc measure::judge_decision {times clock d vdd edge period expected deadline} {
    if {$expected ni {0 1}} {
        error "measure: an expected level is 0 or 1, not $expected"
    }
    if {$deadline <= 0 || $deadline >= $period} {
        error "measure: the deadline $deadline lies outside the cycle"
    }
    set start [crossing $times $clock [expr {$vdd / 2.0}] rise $edge]
    set final [level [value_at $times $d [expr {$start + $period - 0.1e-9}]] $vdd]
    if {$final eq "x"} {
        return -code error -errorcode UNDECIDED "measure: undecided at the end of the cycle after $start"
    }
    if {$final != $expected} {
        return -code error -errorcode WRONG "measure: took the wrong level in the cycle after $start"
    }
    if {[level [value_at $times $d [expr {$start + $deadline}]] $vdd] ne $expected} {
        return late
    }
    return "in time"
}

# thresholds written by a bench as rows of period, code and one threshold a slice, in volts;
# returns a dict keyed by period and code, each holding the list of thresholds
proc measure::read_thresholds {path slices} {
    if {![file readable $path]} {
        error "measure: no thresholds at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 2 + $slices} {
            error "measure: $path line $number has [llength $line] fields, not [expr {2 + $slices}]"
        }
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "measure: $path line $number is not numeric: $line"
            }
        }
        set period [format %.4g [lindex $line 0]]
        set code [expr {int(round([lindex $line 1]))}]
        dict set result $period $code [lrange $line 2 end]
    }
    if {[dict size $result] == 0} {
        error "measure: $path holds no thresholds"
    }
    return $result
}

# the earlier of two outputs' crossings of a level after a time, or an empty string when
# neither crosses; the losing output of a heavily loaded latch can turn back without crossing
proc measure::earlier_crossing {times outp outn level direction from} {
    set found {}
    foreach output [list $outp $outn] {
        if {![catch {crossing $times $output $level $direction $from} at]} {
            lappend found $at
        }
    }
    if {[llength $found] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$found]
}

# take-over of the latch from the first stage: from clk at half supply at the slice to the
# first of outp and outn at a quarter of the supply; returns the two times
proc measure::takeover {times clock outp outn vdd from} {
    set start [crossing $times $clock [expr {$vdd / 2.0}] rise $from]
    set take [earlier_crossing $times $outp $outn [expr {$vdd / 4.0}] rise $start]
    if {$take eq ""} {
        error "measure: neither latch output rose after the clock edge at $start"
    }
    return [list $start $take]
}

# the first time after take-over that either latch output crosses half the supply
proc measure::decided {times outp outn vdd take} {
    set decided [earlier_crossing $times $outp $outn [expr {$vdd / 2.0}] either $take]
    if {$decided eq ""} {
        error "measure: neither latch output crossed half the supply after take-over at $take"
    }
    return $decided
}

# gain from two probes, each a pair of input and output, of unequal inputs
proc measure::gain {input_a output_a input_b output_b} {
    if {$input_a == $input_b} {
        error "measure: a gain needs two unequal inputs"
    }
    return [expr {($output_a - $output_b) / double($input_a - $input_b)}]
}

# whole noise of a node from its density, by trapezoids over frequency
proc measure::total_noise {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "measure: noise needs two equal lists of at least two points"
    }
    set total 0.0
    set previous_frequency {}
    foreach frequency $frequencies density $densities {
        if {$density < 0} {
            error "measure: negative noise density $density at $frequency Hz"
        }
        set power [expr {$density * $density}]
        if {$previous_frequency ne ""} {
            if {$frequency <= $previous_frequency} {
                error "measure: frequencies must rise"
            }
            set total [expr {$total + 0.5 * ($power + $previous_power) * ($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_power $power
    }
    return [expr {sqrt($total)}]
}
