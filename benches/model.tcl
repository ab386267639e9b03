#!/usr/bin/env tclsh
# model bench: the real-number model's parameters from block runs at the corner, its thresholds
# against the whole quantizer's, and DNL after trim over mismatch draws in the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]
source [file join $root scripts model_runs.tcl]

proc fail {message} {
    trim::stop
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
cd $folder

set held {1 8 15}
set overdrives_mv $model::overdrives_mv
set mismatch_seeds {1 2 3 4 5}
set draw_count 200

# thresholds in the transistor benches are bisected after a decision of 0, as in the model
proc ideal_of {slices} {
    set result [dict create]
    foreach k $slices {
        dict set result $k [trim::ideal $k]
    }
    return $result
}

proc shifted {thresholds volts} {
    set result [dict create]
    dict for {k value} $thresholds {
        dict set result $k [expr {$value + $volts}]
    }
    return $result
}

proc set_codes {slices code} {
    foreach k $slices {
        trim::set_fuse $k $code
    }
}

if {[catch {
    set harness [model::compile_harness $folder]

    # ladder alone
    set ladder [model::ladder_run $header $netlist $folder]

    # slices 1, 8 and 15 held on the whole ladder, without mismatch; gear integration, as in
    # the whole quantizer's deck, so that both see the same integration error
    lassign [trim::held_lines $header $netlist $held] lines saved sources
    foreach k $held {
        lappend saved v(db_$k)
    }
    set held_deck [trim::write_deck [file join $folder model_held.sp] "vanflash model bench, slices 1, 8 and 15" \
        [list {*}[trim::gear_lines $lines] {*}[trim::fuse_lines $held]]]
    trim::start $held_deck [file join $folder model_held.log] $saved 0
    trim::condition $corner_vdd $corner_temp
    lassign [trim::threshold_pairs $sources [ideal_of $held]] zero after_one
    set_codes $held 1
    set one [trim::thresholds $sources [shifted $zero 2e-3] 2e-3]
    set_codes $held 15
    set up [trim::thresholds $sources [shifted $zero 28e-3] 4e-3 0.5e-3]
    set_codes $held -15
    set down [trim::thresholds $sources [shifted $zero -28e-3] 4e-3 0.5e-3]

    # delays: a preset to 0, then for each overdrive a 1 above the threshold after a 0 and a 0
    # below the threshold after a 1, each after the opposite decision
    set_codes $held 0
    set inputs [dict create]
    foreach k $held {
        dict set inputs $k [expr {[dict get $zero $k] - 20e-3}]
    }
    trim::decide $sources $inputs
    trim::decide $sources $inputs
    set edges {}
    foreach overdrive $overdrives_mv {
        foreach direction {rise fall} expected {1 0} {
            foreach k $held {
                if {$direction eq "rise"} {
                    dict set inputs $k [expr {[dict get $zero $k] + 1e-3 * $overdrive}]
                } else {
                    dict set inputs $k [expr {[dict get $after_one $k] - 1e-3 * $overdrive}]
                }
            }
            set levels [trim::decide $sources $inputs]
            dict for {k level} $levels {
                if {$level ne $expected} {
                    error "slice $k decided $level, not $expected, at $overdrive mV of overdrive ($direction)"
                }
            }
            lappend edges [list $overdrive $direction [trim::edge_time]]
        }
    }
    set wave_nodes {v(clk)}
    foreach k $held {
        lappend wave_nodes v(d_$k) v(db_$k)
    }
    trim::write_waves [file join $folder model_delays.txt] $wave_nodes
    trim::stop

    set waves [measure::read_table [file join $folder model_delays.txt] [expr {2 + 2 * [llength $held]}]]
    set times [measure::column $waves 0]
    set clock [measure::column $waves 1]
    set delays [dict create]
    foreach edge $edges {
        lassign $edge overdrive direction at
        set column 2
        foreach k $held {
            set d [measure::column $waves $column]
            set db [measure::column $waves [expr {$column + 1}]]
            dict set delays $k $overdrive $direction \
                [measure::clock_to_code $times $clock $d $db $corner_vdd [expr {$at - 0.2e-9}]]
            incr column 2
        }
    }

    # clock tree alone, whose delay to each slice comes before the slice's own
    set tree [model::tree_run $header $netlist $folder]

    # slices 1, 8 and 15, each in a deck of its own on an input pair shared with the other
    # fourteen slices on their own tap pairs, which decide as in the macro at its threshold;
    # the shift is the share
    set shared [dict create]
    set members [dict create]
    foreach k $held {
        set pairs {}
        set levels {}
        foreach j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            if {$j != $k} {
                lappend pairs [list t$j t[expr {16 - $j}]]
                lappend levels [expr {$j < $k}]
            }
        }
        lassign [trim::shared_lines $header $netlist [dict create $k $pairs]] shared_lines shared_saved shared_sources slice_members
        dict set members $k [dict get $slice_members $k]
        set names [list $k {*}[dict get $members $k]]
        set shared_deck [trim::write_deck [file join $folder model_shared_$k.sp] "vanflash model bench, slice $k sharing its input pair" \
            [list {*}[trim::gear_lines $shared_lines] {*}[trim::fuse_lines $names]]]
        trim::start $shared_deck [file join $folder model_shared_$k.log] $shared_saved 0
        trim::condition $corner_vdd $corner_temp
        dict set shared $k [dict get [trim::thresholds $shared_sources [dict create $k [dict get $zero $k]] 2e-3 0.125e-3] $k]
        foreach slice [dict get $members $k] level $levels {
            if {[trim::bit v(d_$slice)] != $level} {
                error "aggressor $slice of slice $k did not decide $level at its threshold"
            }
        }
        trim::stop
    }

    # mismatch samples of the same three slices at code 0 for the draws' offset sigma
    set sample_offsets [dict create]
    set fingerprint {}
    foreach k $held {
        lappend fingerprint [list xmux_$k.xm2 sg13_lv_nmos] [list xmux_$k.xm34 sg13_lv_pmos]
    }
    set handle [open $header r]
    set header_text [read $handle]
    close $handle
    set drawn {}
    foreach seed $mismatch_seeds {
        set sample_header [file join $folder header_mismatch_$seed.spice]
        set handle [open $sample_header w]
        puts $handle [model::mismatch_header $header_text $seed]
        close $handle
        lassign [trim::held_lines $sample_header $netlist $held] sample_lines sample_saved
        set deck [trim::write_deck [file join $folder model_sample_$seed.sp] "vanflash model bench, mismatch sample $seed" \
            [list {*}[trim::gear_lines $sample_lines] {*}[trim::fuse_lines $held]]]
        trim::start $deck [file join $folder model_sample_$seed.log] $sample_saved 0
        trim::condition $corner_vdd $corner_temp
        set draw [trim::draw $fingerprint]
        if {$draw in $drawn || [tcl::mathfunc::max {*}[lmap value $draw {expr {abs($value)}}]] == 0} {
            error "mismatch sample $seed drew no mismatch of its own: $draw"
        }
        lappend drawn $draw
        set found [trim::thresholds $sources $zero 8e-3 0.5e-3]
        trim::stop
        foreach k $held {
            dict lappend sample_offsets $k [expr {[dict get $found $k] - [dict get $zero $k]}]
        }
    }

    # noise bench deck at the corner
    set noise [model::noise_run $header $netlist [file join $folder noise]]

    # whole quantizer at code 0, slices one at a time since they share the input pair
    lassign [trim::whole_lines $header $netlist] whole_lines whole_saved
    set whole_deck [trim::write_deck [file join $folder model_whole.sp] "vanflash model bench, whole quantizer" \
        [list {*}[trim::gear_lines $whole_lines] {*}[trim::fuse_lines {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]]]
    trim::start $whole_deck [file join $folder model_whole.log] $whole_saved 0
    trim::condition $corner_vdd $corner_temp
    set transistor [dict create]
    foreach k $held {
        dict set transistor $k [dict get [trim::thresholds [dict create $k {vinp vinn}] [dict create $k [trim::ideal $k]] 4e-3] $k]
    }
    trim::stop

    # parameters, the held slices' figures spread over the others by distance from the centre
    set measured [dict create]
    foreach k $held {
        dict set measured offset $k [expr {1e3 * [dict get $zero $k] - [model::tap_difference_mv $ladder $k]}]
        dict set measured step $k [expr {1e3 * ([dict get $one $k] - [dict get $zero $k])}]
        dict set measured noise $k [dict get $noise $k]
        dict set measured memory $k [expr {1e3 * ([dict get $after_one $k] - [dict get $zero $k])}]
        dict set measured share $k [expr {1e3 * 14.0 / [llength [dict get $members $k]] * ([dict get $shared $k] - [dict get $zero $k])}]
        set squares 0.0
        foreach offset [dict get $sample_offsets $k] {
            set squares [expr {$squares + $offset * $offset}]
        }
        dict set measured sigma $k [expr {1e3 * sqrt($squares / [llength $mismatch_seeds])}]
        set i 0
        foreach overdrive $overdrives_mv {
            incr i
            dict set measured delay_$i $k [expr {1e9 * ([dict get $tree $k] + [model::slower [dict get $delays $k $overdrive rise] \
                [dict get $delays $k $overdrive fall]])}]
        }
    }
    set values $ladder
    set i 0
    foreach overdrive $overdrives_mv {
        incr i
        dict set values overdrive_mv_$i $overdrive
    }
    set sigmas {}
    foreach k $model::slices {
        foreach stem {offset step noise memory share} {
            dict set values ${stem}_mv_$k [model::interpolate $k [dict get $measured $stem]]
        }
        for {set i 1} {$i <= [llength $overdrives_mv]} {incr i} {
            dict set values delay_ns_${k}_$i [model::interpolate $k [dict get $measured delay_$i]]
        }
        lappend sigmas [model::interpolate $k [dict get $measured sigma]]
    }
    set parameters [model::write_parameters [file join $folder model_parameters.txt] $values [list \
        "vanflash_model parameters at $env(SIGNOFF_CORNER), $corner_vdd V and $corner_temp C" \
        "ladder from the ladder alone, slices 1, 8 and 15 from the held slices and the noise bench's deck" \
        "slices 2 to 7 and 9 to 14 are interpolated linearly in their distance from the centre" \
        "offset_mv is the threshold after a 0 at code 0 less the tap difference, memory_mv the threshold after a 1 less that after a 0" \
        "share_mv is the normal-mode shift from the other fourteen slices on the slice's input pair" \
        "delay_ns is the clock tree's delay from the clk pin, from the tree alone, and the slower direction from the clock at the slice at code 0"]]
    set sigma_file [file join $folder model_sigmas.txt]
    set handle [open $sigma_file w]
    puts $handle [join [lmap value $sigmas {format %.4f $value}] \n]
    close $handle

    # the model's thresholds, and the draws trimmed by the logic
    set model_thresholds [model::harness_thresholds [model::harness $harness $parameters {+mode=thresholds +model_seed=1}]]
    set draws [model::harness_draws [model::harness $harness $parameters \
        [list +mode=draws +draws=$draw_count +draw_seed=1 +model_seed=1 +sigmas=$sigma_file]] $draw_count]
} message]} {
    fail $message
}

# figures

set differences {}
foreach k $held {
    lappend differences [expr {[dict get $model_thresholds $k] - 1e3 * [dict get $transistor $k]}]
}
lassign [measure::worst $differences] agreement
set worst_dnl 0.0
set worst_draw 0
set saturated 0
set index 0
foreach draw $draws {
    incr index
    lassign $draw codes thresholds
    set dnl [model::worst_dnl $thresholds $model::lsb_mv]
    if {$dnl > $worst_dnl} {
        set worst_dnl $dnl
        set worst_draw $index
    }
    foreach code $codes {
        if {abs($code) == 15} {
            incr saturated
        }
    }
}

puts "note: figures named model_ or threshold_model_ and dnl_lsb are from the real-number model; the rest are from transistors"
puts "note: offsets, steps, reaches, memory and slice delays come from slices 1, 8 and 15 held on the whole ladder without mismatch, with gear integration"
puts "note: share is the normal-mode threshold shift of a held slice whose input pair carries the other fourteen slices on their own tap pairs, deciding as in the macro at its threshold (0.125 mV bisection)"
puts "note: delays run from the clk pin at code 0 after the opposite decision, the slower direction, as the clock tree's delay in a run of the tree alone and the held slice's own from the clock at the slice"
puts "note: noise is the noise bench's estimate from .noise, since ngspice has no periodic noise analysis"
puts "note: thresholds are bisected to 0.25 mV after a decision of 0, in the model and in the whole quantizer at code 0 without mismatch"
puts "note: the draws' offset sigma comes from [llength $mismatch_seeds] mismatch samples of the held slices at code 0 (the kit's mismatch libraries, seeds [join $mismatch_seeds {, }]), as the rms offset about the sample without mismatch, interpolated between slices 1, 8 and 15"
puts "note: draw sigma per slice in mV: [join [lmap value $sigmas {format %.2f $value}] { }]"
puts "note: dnl_lsb is the largest |DNL| in LSB of $model::lsb_mv mV over $draw_count draws, each trimmed by trim_search on the model with noise and bisected without it; the worst is draw $worst_draw"
puts "note: $saturated of [expr {15 * $draw_count}] trimmed codes in the draws sit at full scale"
puts [format "ladder_ohm = %.2f" [tcl::mathop::+ {*}[lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {dict get $ladder segment_ohm_$j}]]]
puts [format "end_ohm = %.3f" [dict get $ladder end_ohm]]
foreach k $held {
    puts [format "offset_%d_mv = %.3f" $k [dict get $measured offset $k]]
    puts [format "step_%d_mv = %.3f" $k [dict get $measured step $k]]
    puts [format "reach_up_%d_mv = %.3f" $k [expr {1e3 * ([dict get $up $k] - [dict get $zero $k])}]]
    puts [format "reach_down_%d_mv = %.3f" $k [expr {1e3 * ([dict get $down $k] - [dict get $zero $k])}]]
    puts [format "memory_%d_mv = %.3f" $k [dict get $measured memory $k]]
    puts [format "shared_%d_mv = %.4f" $k [expr {1e3 * [dict get $shared $k]}]]
    puts [format "share_%d_mv = %.3f" $k [dict get $measured share $k]]
    puts [format "noise_%d_mv = %.4f" $k [dict get $measured noise $k]]
    puts [format "sigma_%d_mv = %.3f" $k [dict get $measured sigma $k]]
    puts [format "tree_%d_ns = %.4f" $k [expr {1e9 * [dict get $tree $k]}]]
    set i 0
    foreach overdrive $overdrives_mv {
        incr i
        puts [format "delay_%d_%smv_ns = %.4f" $k $overdrive [dict get $measured delay_$i $k]]
    }
    puts [format "threshold_model_%d_mv = %.3f" $k [dict get $model_thresholds $k]]
    puts [format "threshold_transistor_%d_mv = %.3f" $k [expr {1e3 * [dict get $transistor $k]}]]
}
puts [format "agreement_mv = %.3f" [expr {abs($agreement)}]]
puts [format "dnl_lsb = %.4f" $worst_dnl]
