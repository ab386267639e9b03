package require Tcl 8.6
package provide vanflash::trim_session 1.0

# one mismatch sample in paused and resumed ngspice transients: the trim search in the
# cosimulated logic, fuse codes written as the tester does, and threshold bisections

set trim_session_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $trim_session_root scripts measure.tcl]
source [file join $trim_session_root scripts spice_pipe.tcl]

namespace eval trim {
    variable root $trim_session_root
    variable session {}
    variable pause_index 0
    variable vdd 1.2
    variable saved {}
    variable fuses [dict create]
    variable warm_up 1
    variable cosim 1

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

# the analog part of a bench with the held slices, each with its own input pair, on the
# whole ladder; returns the deck lines, the nodes to save and each slice's input sources
proc trim::held_lines {header netlist held} {
    variable root
    set lines [list \
        ".include $header" \
        ".option reltol=1e-3 klu" \
        ".include $netlist" \
        ".include [file join $root benches references.spice]" \
        ".param trim_start=0" \
        "vsupply vdd 0 {vdd}" \
        "xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder" \
        "vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" \
        "vclockb clockb_source 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk 100" \
        "xwire_trim_en trim_en 0 cparasitic C=25f"]

    # tap wires as in the macro; a held tap carries the pmos wells of two muxes
    for {set j 1} {$j <= 15} {incr j} {
        lappend lines "xwire_t$j t$j 0 cparasitic C=[expr {2 + 3 * abs(8 - $j)}]f"
        if {$j in $held || (16 - $j) in $held} {
            lappend lines "xwell_t$j t$j 0 cparasitic C=24f"
        }
    }
    set saved {v(clk) v(trim_en) v(t1) v(t15)}
    set sources [dict create]
    foreach k $held {
        set p t$k
        set n t[expr {16 - $k}]
        lappend lines \
            "vinp_$k vinp_source_$k 0 [expr {0.7 + [ideal $k] / 2}]" \
            "vinn_$k vinn_source_$k 0 [expr {0.7 - [ideal $k] / 2}]" \
            "rinp_$k vinp_source_$k vinp_$k 100" \
            "rinn_$k vinn_source_$k vinn_$k 100" \
            "xwire_vinp_$k vinp_$k 0 cparasitic C=30f" \
            "xwire_vinn_$k vinn_$k 0 cparasitic C=30f" \
            "rclock_$k clock_source clk_$k 100" \
            "rclockb_$k clockb_source clkb_$k 100" \
            "xmux_$k vinp_$k vinn_$k $p $n trim_en clk_$k inp_$k inn_$k refp_$k refn_$k vdd 0 trim_mux" \
            "xslice_$k inp_$k inn_$k refp_$k refn_$k clk_$k clkb_$k sign_$k mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3 trim_en d_$k db_$k vdd 0 slice" \
            "xload_d_$k 0 d_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
            "xload_db_$k 0 db_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
            "xwire_d_$k d_$k 0 cparasitic C=15f" \
            "xwire_db_$k db_$k 0 cparasitic C=15f"
        lappend saved v(d_$k) v(sign_$k) v(mag_${k}_0) v(mag_${k}_1) v(mag_${k}_2) v(mag_${k}_3) v(xmux_$k.boost)
        dict set sources $k [list vinp_$k vinn_$k]
    }
    list $lines $saved $sources
}

# writes a deck from a title and lines
proc trim::write_deck {path title lines} {
    set handle [open $path w]
    puts $handle [join [list $title {*}$lines .end] \n]
    close $handle
    return $path
}

# the same deck lines with gear integration, for a run that trapezoidal integration could not finish
proc trim::gear_lines {lines} {
    set options 0
    set result {}
    foreach line $lines {
        if {[string match -nocase ".option *" $line]} {
            append line " method=gear"
            incr options
        }
        lappend result $line
    }
    if {$options == 0} {
        error "the deck lines hold no .option line to take the integration method"
    }
    return $result
}

proc trim::time_step_failure {message} {
    string match -nocase "*timestep too small*" $message
}

# static fuses driving the held slices' codes directly, for a deck without the logic. Any
# event-driven element makes ngspice take about twice the time points, so the thresholds
# are bisected in such a deck once the logic has found and fused the codes.
proc trim::fuse_lines {held} {
    set lines [list "vtrim_en trim_en 0 0"]
    foreach k $held {
        lappend lines ".param fuse_sign_$k=0 fuse_mag_${k}_0=0 fuse_mag_${k}_1=0 fuse_mag_${k}_2=0 fuse_mag_${k}_3=0" \
            "vfuse_sign_$k sign_$k 0 {fuse_sign_$k * vdd}"
        for {set b 0} {$b < 4} {incr b} {
            lappend lines "vfuse_mag_${k}_$b mag_${k}_$b 0 {fuse_mag_${k}_$b * vdd}"
        }
    }
    return $lines
}

proc trim::start {deck log saved_nodes {with_logic 1}} {
    variable session
    variable saved
    variable cosim
    variable fuses
    set saved $saved_nodes
    set cosim $with_logic
    set fuses [dict create]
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
# temperature is set after the reset, because reset restores the deck's own .temp line.
# The step is left to the error control up to 200 ps.
proc trim::condition {supply temperature} {
    variable session
    variable pause_index
    variable saved
    variable vdd
    variable fuses
    set vdd $supply
    set pause_index 0
    set lines [spice::batch $session [list "destroy all" "alterparam vdd=$supply" reset "option temp=$temperature" \
        "save [join $saved]" "delete all" "stop when time > [pause_time 0]" "tran 10p 4u 0 200p"]]
    if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} [join $lines \n] -> simulated]
            || abs($simulated - $temperature) > 1e-6} {
        error "the transient did not run at $temperature C"
    }

    # the muxes' gate boost starts from the operating point at each restart, and a bisection
    # begins with a preset cycle, so one cycle more brings it up
    variable warm_up
    for {set cycle 0} {$cycle < $warm_up} {incr cycle} {
        run_until_pause
    }

    # d_cosim sends only outputs that change, and its model keeps its state through a reset
    # while the digital nodes start again at zero, so every fuse is flipped for a cycle to
    # make the logic drive its code again
    variable cosim
    if {$cosim && [dict size $fuses] > 0} {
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

# the threshold offsets drawn for a list of {instance model} devices, which must agree between
# decks meant to hold the same mismatch sample
proc trim::draw {devices} {
    variable session
    set values {}
    foreach device $devices {
        lassign $device instance model
        set lines [spice::batch $session [list "let drawn_value = @n.$instance.n$model\[delvto\]" "print drawn_value"]]
        lappend values [spice::value $lines drawn_value]
    }
    return $values
}

# the largest value of a saved vector since the last restart
proc trim::largest {node} {
    variable session
    set lines [spice::batch $session [list "let largest_value = maximum($node)" "print largest_value"]]
    return [spice::value $lines largest_value]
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

# bisect the slices of a dict k -> {input sources} together, one decision a cycle; expected
# is k -> first guess. Each slice runs its own search, so in one cycle a slice may take a probe
# while another takes its preset. Slices sharing sources must be bisected one at a time. The
# first cycle of every slice is a preset, which also settles a code that has just changed.
proc trim::thresholds {sources expected {window 8e-3} {step 0.25e-3} {preset 0}} {
    variable vdd
    set searches [dict create]
    set unsettled [dict create]
    dict for {k pair} $sources {
        dict set searches $k [measure::bisect_start [dict get $expected $k] $window $step $preset]
        dict set unsettled $k 0
    }
    for {set cycle 0} {$cycle < 100} {incr cycle} {
        set open {}
        dict for {k search} $searches {
            if {![measure::bisect_done $search]} {
                lappend open $k
            }
        }
        if {[llength $open] == 0} {
            break
        }
        set kinds [dict create]
        foreach k $open {
            lassign [measure::bisect_next [dict get $searches $k]] kind input
            dict set kinds $k $kind
            set_input [dict get $sources $k] $input
        }
        run_until_pause

        # a decision taken within a hair of the threshold can leave the latch between levels
        # at the read; the probe is then taken again after a preset
        foreach k $open {
            set level [measure::level [last v(d_$k)] $vdd]
            if {$level eq "x"} {
                dict incr unsettled $k
                if {[dict get $unsettled $k] > 8} {
                    error "slice $k left d between levels nine times near [measure::bisect_probe [dict get $searches $k]] V"
                }
            }
            dict set searches $k [measure::bisect_record [dict get $searches $k] [dict get $kinds $k] $level]
        }
    }
    set found [dict create]
    dict for {k search} $searches {
        if {![measure::bisect_done $search]} {
            error "slice $k has no threshold after $cycle cycles"
        }
        dict set found $k [measure::bisect_result $search]
    }
    return $found
}

# the thresholds after a 0 and after a 1 of the slices together, as two dicts k -> volts
proc trim::threshold_pairs {sources expected {window 4e-3} {step 0.25e-3}} {
    variable vdd
    set pairs [dict create]
    set unsettled [dict create]
    dict for {k pair} $sources {
        dict set pairs $k [measure::pair_start [dict get $expected $k] $window $step]
        dict set unsettled $k 0
    }
    for {set cycle 0} {$cycle < 100} {incr cycle} {
        set open {}
        dict for {k pair} $pairs {
            if {![measure::pair_done $pair]} {
                lappend open $k
            }
        }
        if {[llength $open] == 0} {
            break
        }
        set next [dict create]
        foreach k $open {
            lassign [measure::pair_next [dict get $pairs $k]] which kind input
            dict set next $k [list $which $kind]
            set_input [dict get $sources $k] $input
        }
        run_until_pause
        foreach k $open {
            set level [measure::level [last v(d_$k)] $vdd]
            if {$level eq "x"} {
                dict incr unsettled $k
                if {[dict get $unsettled $k] > 8} {
                    error "slice $k left d between levels nine times"
                }
            }
            dict set pairs $k [measure::pair_record [dict get $pairs $k] {*}[dict get $next $k] $level]
        }
    }
    set after_zero [dict create]
    set after_one [dict create]
    dict for {k pair} $pairs {
        if {![measure::pair_done $pair]} {
            error "slice $k has no pair of thresholds after $cycle cycles"
        }
        lassign [measure::pair_result $pair] zero one
        dict set after_zero $k $zero
        dict set after_one $k $one
    }
    list $after_zero $after_one
}

# the worst signed error of thresholds after a 0 and after a 1, each a dict k -> volts,
# against the ideal (k - 8) x 40 mV; both dicts must hold the same slices
proc trim::worst_error {after_zero after_one} {
    if {[lsort [dict keys $after_zero]] ne [lsort [dict keys $after_one]] || [dict size $after_zero] == 0} {
        error "the thresholds after a 0 and after a 1 hold different or no slices"
    }
    set errors {}
    dict for {k zero} $after_zero {
        foreach value [list $zero [dict get $after_one $k]] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "slice $k has no threshold: '$value'"
            }
            lappend errors [expr {$value - [ideal $k]}]
        }
    }
    lindex [measure::worst $errors] 0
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

# the whole quantizer, spice/vanflash.spice, with the bench's sources and DAC gate loads;
# returns the deck lines and the nodes to save. Its input sources are vinp and vinn.
proc trim::whole_lines {header netlist} {
    variable root
    set all {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set ports [lmap k $all {string cat sign_ $k}]
    foreach k $all {
        lappend ports mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3
    }
    set lines [list \
        ".include $header" \
        ".option reltol=1e-3 klu" \
        ".include $netlist" \
        ".include [file join $root spice clock_tree.spice]" \
        ".include [file join $root spice vanflash.spice]" \
        ".include [file join $root benches references.spice]" \
        ".param trim_start=0" \
        "vsupply vdd 0 {vdd}" \
        "vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk 100" \
        "vinp vinp_source 0 0.7" \
        "vinn vinn_source 0 0.7" \
        "rinp vinp_source vinp 100" \
        "rinn vinn_source vinn 100" \
        "xdut vdd 0 vinp vinn vrefp vrefn clk trim_en [join $ports] [join [lmap k $all {string cat d_ $k}]] [join [lmap k $all {string cat db_ $k}]] vanflash"]
    foreach k $all {
        lappend lines \
            "xload_d_$k 0 d_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
            "xload_db_$k 0 db_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
            "xwire_d_$k d_$k 0 cparasitic C=15f" \
            "xwire_db_$k db_$k 0 cparasitic C=15f"
    }
    set saved {v(clk) v(trim_en)}
    foreach k $all {
        lappend saved v(d_$k)
    }
    list $lines $saved
}

# the rising clock edge at the source of the cycle that the last pause ended
proc trim::edge_time {} {
    variable first_rise
    variable period
    variable pause_index
    expr {$first_rise + $pause_index * $period}
}

# one decision of slices given as k -> input in volts; returns k -> level
proc trim::decide {sources inputs} {
    variable vdd
    dict for {k input} $inputs {
        set_input [dict get $sources $k] $input
    }
    run_until_pause
    set levels [dict create]
    dict for {k input} $inputs {
        dict set levels $k [measure::level [last v(d_$k)] $vdd]
    }
    return $levels
}

proc trim::write_waves {path nodes} {
    variable session
    spice::batch $session [list "set wr_singlescale" "wrdata $path [join $nodes]"]
    return $path
}

# held slices each on an input pair of their own that they share with aggressor slices, as
# the macro's slices share theirs; aggressors is k -> a list of tap pairs, one an aggressor,
# numbered 100 k + 1 up. Returns the deck lines, the nodes to save, each held slice's input
# sources and each held slice's aggressors.
proc trim::shared_lines {header netlist aggressors} {
    variable root
    set lines [list \
        ".include $header" \
        ".option reltol=1e-3 klu" \
        ".include $netlist" \
        ".include [file join $root benches references.spice]" \
        ".param trim_start=0" \
        "vsupply vdd 0 {vdd}" \
        "xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder" \
        "vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" \
        "vclockb clockb_source 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk 100" \
        "xwire_trim_en trim_en 0 cparasitic C=25f"]
    set wells [dict create]
    set saved {v(clk) v(trim_en)}
    set sources [dict create]
    set members [dict create]
    dict for {k pairs} $aggressors {
        set count [expr {1 + [llength $pairs]}]
        lappend lines \
            "vinp_$k vinp_source_$k 0 [expr {0.7 + [ideal $k] / 2}]" \
            "vinn_$k vinn_source_$k 0 [expr {0.7 - [ideal $k] / 2}]" \
            "rinp_$k vinp_source_$k vinp_$k 100" \
            "rinn_$k vinn_source_$k vinn_$k 100" \
            "xwire_vinp_$k vinp_$k 0 cparasitic C=46f" \
            "xwire_vinn_$k vinn_$k 0 cparasitic C=46f" \
            "xwell_vinp_$k vinp_$k 0 cparasitic C=[expr {5 * $count}]f" \
            "xwell_vinn_$k vinn_$k 0 cparasitic C=[expr {5 * $count}]f"
        set slices [list [list $k t$k t[expr {16 - $k}]]]
        set index 0
        foreach pair $pairs {
            incr index
            lappend slices [list [expr {100 * $k + $index}] {*}$pair]
            dict lappend members $k [expr {100 * $k + $index}]
        }
        foreach slice $slices {
            lassign $slice name p n
            dict incr wells $p 12
            dict incr wells $n 12
            lappend lines \
                "rclock_$name clock_source clk_$name 100" \
                "rclockb_$name clockb_source clkb_$name 100" \
                "xmux_$name vinp_$k vinn_$k $p $n trim_en clk_$name inp_$name inn_$name refp_$name refn_$name vdd 0 trim_mux" \
                "xslice_$name inp_$name inn_$name refp_$name refn_$name clk_$name clkb_$name sign_$name mag_${name}_0 mag_${name}_1 mag_${name}_2 mag_${name}_3 trim_en d_$name db_$name vdd 0 slice" \
                "xload_d_$name 0 d_$name 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
                "xload_db_$name 0 db_$name 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
                "xwire_d_$name d_$name 0 cparasitic C=15f" \
                "xwire_db_$name db_$name 0 cparasitic C=15f"
            lappend saved v(d_$name)
        }
        dict set sources $k [list vinp_$k vinn_$k]
    }
    for {set j 1} {$j <= 15} {incr j} {
        lappend lines "xwire_t$j t$j 0 cparasitic C=[expr {2 + 3 * abs(8 - $j)}]f"
    }
    dict for {tap capacitance} $wells {
        lappend lines "xwell_$tap $tap 0 cparasitic C=${capacitance}f"
    }
    list $lines $saved $sources $members
}
