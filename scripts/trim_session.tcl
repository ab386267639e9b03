package require Tcl 8.6
package provide vanflash::trim_session 1.0

# one mismatch sample in one paused and resumed ngspice transient: the trim search in the
# cosimulated logic, fuse codes written as the tester does, and threshold bisections

set trim_session_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $trim_session_root scripts measure.tcl]
source [file join $trim_session_root scripts spice_pipe.tcl]

namespace eval trim {
    variable session {}
    variable pause_index 0
    variable vdd 1.2
    variable saved {}
    variable fuses [dict create]

    variable period 2e-9
    variable first_rise 1.025e-9
    # inputs change in the middle of the reset half cycle, where the last decision is also read
    variable pause_offset 1.475e-9
}

proc trim::ideal {k} {
    return [expr {($k - 8) * 0.040}]
}

# the logic's ports as d_cosim vectors; held lists the slices whose nodes are in the bench
proc trim::cosim_lines {library held} {
    set analog {clk rst_n trim_start}
    for {set k 15} {$k >= 1} {incr k -1} {
        lappend analog [expr {$k in $held ? "d_$k" : "low"}]
    }
    foreach word {{5 4 3 2 1} {10 9 8 7 6} {15 14 13 12 11}} {
        foreach k $word {
            if {$k in $held} {
                lappend analog fuse_sign_$k fuse_mag_${k}_3 fuse_mag_${k}_2 fuse_mag_${k}_1 fuse_mag_${k}_0
            } else {
                lappend analog low low low low low
            }
        }
    }
    set unique [lsort -unique $analog]
    set outputs {trim_en trim_done}
    foreach word {{5 4 3 2 1} {10 9 8 7 6} {15 14 13 12 11}} {
        foreach k $word {
            lappend outputs sign_$k mag_${k}_3 mag_${k}_2 mag_${k}_1 mag_${k}_0
        }
    }
    set driven {trim_en trim_done}
    foreach k $held {
        lappend driven sign_$k mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3
    }
    set lines [list \
        "vreset reset_source 0 pwl(0 0 3n 0 3.05n {vdd})" \
        "rreset reset_source rst_n 1k" \
        "vstart start_source 0 {trim_start * vdd}" \
        "rstart start_source trim_start 1k" \
        "vlow low 0 0" \
        "abridge_in \[[join $unique]\] \[[join [lmap node $unique {string cat digital_ $node}]]\] bridge_in" \
        ".model bridge_in adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p" \
        "asearch \[[join [lmap node $analog {string cat digital_ $node}]]\] \[[join [lmap node $outputs {string cat digital_ $node}]]\] search" \
        ".model search d_cosim simulation=\"$library\" delay=10p" \
        "abridge_out \[[join [lmap node $driven {string cat digital_ $node}]]\] \[[join $driven]\] bridge_out" \
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p" \
        "rdone trim_done 0 1meg"]
    # one parameter a fuse, so that a code written before a reset is still there after it
    foreach k $held {
        lappend lines ".param fuse_sign_$k=0 fuse_mag_${k}_0=0 fuse_mag_${k}_1=0 fuse_mag_${k}_2=0 fuse_mag_${k}_3=0" \
            "vfuse_sign_$k fuse_sign_$k 0 {fuse_sign_$k * vdd}"
        for {set b 0} {$b < 4} {incr b} {
            lappend lines "vfuse_mag_${k}_$b fuse_mag_${k}_$b 0 {fuse_mag_${k}_$b * vdd}"
        }
    }
    return $lines
}

proc trim::start {deck log saved_nodes} {
    variable session
    variable saved
    set saved $saved_nodes
    set session [spice::start $deck $log]
}

proc trim::stop {} {
    variable session
    if {$session ne ""} {
        catch {spice::stop $session}
        set session {}
    }
}

proc trim::pause_time {index} {
    variable first_rise
    variable period
    variable pause_offset
    return [expr {$first_rise + $index * $period + $pause_offset}]
}

proc trim::run_until_pause {} {
    variable session
    variable pause_index
    incr pause_index
    spice::batch $session [list "delete all" "stop when time > [pause_time $pause_index]" resume]
}

# a new transient at another supply and temperature; reset keeps the mismatch draw. The
# step is left to the error control up to 200 ps, which with reltol 1e-4 gave the same
# thresholds as a 5 ps cap in half the time.
proc trim::condition {supply temperature} {
    variable session
    variable pause_index
    variable saved
    variable vdd
    variable fuses
    set vdd $supply
    set pause_index 0
    spice::batch $session [list "destroy all" "option temp=$temperature" "alterparam vdd=$supply" reset \
        "save [join $saved]" "delete all" "stop when time > [pause_time 0]" "tran 10p 4u 0 200p"]

    # d_cosim sends only outputs that change, and its model keeps its state through a reset
    # while the digital nodes start again at zero, so every fuse is flipped for a cycle to
    # make the logic drive its code again
    if {[dict size $fuses] > 0} {
        dict for {k code} $fuses {
            drive_fuse $k [expr {$code > 0 ? 0 : 1}] [expr {15 - abs($code)}]
        }
        run_until_pause
        dict for {k code} $fuses {
            drive_fuse $k [expr {$code > 0}] [expr {abs($code)}]
        }
    }
}

proc trim::drive_fuse {k sign magnitude} {
    variable session
    variable vdd
    set commands [list "alter vfuse_sign_$k dc=[expr {$sign * $vdd}]"]
    for {set b 0} {$b < 4} {incr b} {
        lappend commands "alter vfuse_mag_${k}_$b dc=[expr {(($magnitude >> $b) & 1) * $vdd}]"
    }
    spice::batch $session $commands
}

proc trim::last {node} {
    variable session
    set lines [spice::batch $session [list "let last_value = $node\[length($node) - 1\]" "print last_value"]]
    return [spice::value $lines last_value]
}

proc trim::bit {node} {
    variable vdd
    set level [measure::level [last $node] $vdd]
    if {$level eq "x"} {
        error "$node is at no valid logic level"
    }
    return $level
}

proc trim::code {k} {
    set magnitude 0
    for {set b 0} {$b < 4} {incr b} {
        incr magnitude [expr {[bit v(mag_${k}_$b)] << $b}]
    }
    return [expr {[bit v(sign_$k)] ? $magnitude : -$magnitude}]
}

# the bench's input sources of one slice, or the shared pair of the whole quantizer
proc trim::set_input {sources volts} {
    variable session
    lassign $sources plus minus
    spice::batch $session [list "alter $plus dc=[expr {0.7 + $volts / 2}]" "alter $minus dc=[expr {0.7 - $volts / 2}]"]
}

proc trim::set_fuse {k code} {
    variable session
    variable fuses
    set sign [expr {$code > 0}]
    set magnitude [expr {abs($code)}]
    if {$magnitude > 15} {
        error "code $code is out of range"
    }
    set commands [list "alterparam fuse_sign_$k=$sign"]
    for {set b 0} {$b < 4} {incr b} {
        lappend commands "alterparam fuse_mag_${k}_$b=[expr {($magnitude >> $b) & 1}]"
    }
    spice::batch $session $commands
    drive_fuse $k $sign $magnitude
    dict set fuses $k $code
}

proc trim::set_start {level} {
    variable session
    variable vdd
    spice::batch $session [list "alterparam trim_start=$level" "alter vstart dc=[expr {$level * $vdd}]"]
}

# bisect the slices of a dict k -> {input sources} together, one decision a cycle;
# expected is k -> first guess. Slices sharing sources must be bisected one at a time.
# settle adds a cycle first, for a code that has just changed.
proc trim::thresholds {sources expected {window 8e-3} {step 0.25e-3} {settle 1}} {
    if {$settle} {
        run_until_pause
    }

    variable vdd
    set searches [dict create]
    set unsettled [dict create]
    dict for {k pair} $sources {
        dict set searches $k [measure::bisect_start [dict get $expected $k] $window $step]
    }
    for {set step 0} {$step < 50} {incr step} {
        set open {}
        dict for {k search} $searches {
            if {![measure::bisect_done $search]} {
                lappend open $k
            }
        }
        if {[llength $open] == 0} {
            break
        }
        foreach k $open {
            set_input [dict get $sources $k] [measure::bisect_probe [dict get $searches $k]]
        }
        run_until_pause
        # a decision taken within a hair of the threshold can leave the latch between levels
        # at the read; that probe is repeated in the next cycle
        foreach k $open {
            set level [measure::level [last v(d_$k)] $vdd]
            if {$level eq "x"} {
                dict incr unsettled $k
                if {[dict get $unsettled $k] > 3} {
                    error "slice $k left d between levels four times at [measure::bisect_probe [dict get $searches $k]] V"
                }
                continue
            }
            dict set searches $k [measure::bisect_update [dict get $searches $k] $level]
        }
    }
    set found [dict create]
    dict for {k search} $searches {
        dict set found $k [measure::bisect_result $search]
    }
    return $found
}

# the search, then the tester's order: read the codes, fuse them, leave trim mode.
# Five steps of a settling cycle and seven votes end 41 cycles after trim_start, so the
# transient runs on without pausing and trim_done is read once.
proc trim::search {held} {
    variable pause_index
    set_start 1
    incr pause_index 43
    run_until_pause
    if {![bit v(trim_done)]} {
        error "the search had not finished 44 cycles after trim_start"
    }
    set found [dict create]
    foreach k $held {
        dict set found $k [code $k]
    }
    dict for {k value} $found {
        set_fuse $k $value
    }
    set_start 0
    run_until_pause
    if {[bit v(trim_en)]} {
        error "trim_en is still high after trim_start fell"
    }
    set fused [dict create]
    foreach k $held {
        dict set fused $k [code $k]
    }
    return [list $found $fused]
}
