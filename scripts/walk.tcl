package require Tcl 8.6
package provide vanflash::walk 1.0

# the conversion sequence: a seeded random walk over the sixteen code centres, steps of
# at most four codes a cycle, every level visited at least twice

namespace eval walk {}

# Park and Miller's minimal standard generator, so the sequence is the same on every host
proc walk::next_random {state} {
    return [expr {(16807 * $state) % 2147483647}]
}

proc walk::levels {seed cycles {largest_step 4} {start 8}} {
    if {$seed < 1 || $seed >= 2147483647} {
        error "walk: seed $seed is out of range"
    }
    set state $seed
    set level $start
    set levels [list $level]
    while {[llength $levels] < $cycles} {
        set state [next_random $state]
        set step [expr {$state % (2 * $largest_step + 1) - $largest_step}]
        set level [expr {$level + $step}]
        if {$level < 0} {
            set level [expr {-$level}]
        } elseif {$level > 15} {
            set level [expr {30 - $level}]
        }
        lappend levels $level
    }
    return $levels
}

proc walk::check {levels largest_step} {
    for {set code 0} {$code < 16} {incr code} {
        set visits [llength [lsearch -all -exact $levels $code]]
        if {$visits < 2} {
            error "walk: level $code is visited $visits times"
        }
    }
    foreach previous [lrange $levels 0 end-1] level [lrange $levels 1 end] {
        if {abs($level - $previous) > $largest_step} {
            error "walk: a step from $previous to $level is too large"
        }
    }
    return $levels
}

# code centre c lies at (c - 7.5) x 40 mV, between the thresholds of slices c and c + 1
proc walk::centre_volts {code} {
    return [expr {($code - 7.5) * 0.040}]
}

# piecewise-linear sources for vinp and vinn: level n is applied at the falling edge
# before rising edge n, with 50 ps edges
proc walk::sources {levels first_rise period edge common} {
    set plus {}
    set minus {}
    set time 0.0
    set previous {}
    set index 0
    foreach code $levels {
        set half [expr {[centre_volts $code] / 2.0}]
        set change [expr {$first_rise + ($index - 0.5) * $period}]
        if {$index == 0} {
            lappend plus 0 [expr {$common + $half}]
            lappend minus 0 [expr {$common - $half}]
        } elseif {$code != $previous} {
            set old [expr {[centre_volts $previous] / 2.0}]
            lappend plus $change [expr {$common + $old}] [expr {$change + $edge}] [expr {$common + $half}]
            lappend minus $change [expr {$common - $old}] [expr {$change + $edge}] [expr {$common - $half}]
        }
        set previous $code
        incr index
    }
    return [list $plus $minus]
}

proc walk::pwl_text {name node pairs} {
    set words {}
    foreach {time value} $pairs {
        lappend words [format "%.6gn %.4f" [expr {$time * 1e9}] $value]
    }
    set lines [list "$name $node 0 pwl("]
    foreach {a b c d} $words {
        lappend lines "+ [string trim [join [list $a $b $c $d] { }]]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}
