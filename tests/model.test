package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]
source [file join $root scripts model_runs.tcl]

set cases [file join $root tests cases]
set good [file join $cases model_parameters_good.txt]
set scratch [file join [temporaryDirectory] model_test]
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * (1 + 1e-6)}
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the good case with one line replaced, added or taken out
proc edited {name pattern replacement} {
    global good
    set handle [open $good r]
    set text [read $handle]
    close $handle
    regsub -line $pattern $text $replacement text
    write_text $name $text
}

# the case's own offsets and steps, which the good file interpolates from
set offsets {1 -3.1 8 1.7 15 2.3}
set steps {1 2.5 8 2.0 15 1.6}

# parameter file

test parameters-1 {the good case reads back with every name} -body {
    set values [model::read_parameters $good]
    list [dict size $values] [dict get $values offset_mv_1] [dict get $values step_mv_15] [dict get $values delay_ns_8_3]
} -result {174 -3.1 1.6 0.7}

test parameters-2 {written values read back, notes and all} -body {
    set values [model::read_parameters $good]
    dict set values offset_mv_4 -0.125
    set path [model::write_parameters [file join $scratch written.txt] $values {"a note"}]
    set again [model::read_parameters $path]
    list [dict get $again offset_mv_4] [expr {$again eq $values}]
} -result {-0.125 1}

test parameters-3 {a missing name fails on writing} -body {
    set values [model::read_parameters $good]
    dict unset values memory_mv_7
    model::write_parameters [file join $scratch missing.txt] $values
} -returnCodes error -result {model: no value for memory_mv_7}

test parameters-4 {an unknown name fails on writing} -body {
    set values [model::read_parameters $good]
    dict set values offset_mv_16 0
    model::write_parameters [file join $scratch unknown.txt] $values
} -returnCodes error -result {model: no parameter is named offset_mv_16}

test parameters-5 {a value that is no number fails on writing} -body {
    set values [model::read_parameters $good]
    dict set values step_mv_2 nan
    model::write_parameters [file join $scratch nan.txt] $values
} -returnCodes error -result {model: step_mv_2 is 'nan', not a number}

test parameters-6 {a missing file fails on reading} -body {
    model::read_parameters [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {model: no parameter file at *}

test parameters-7 {a garbled value fails on reading} -body {
    model::read_parameters [file join $cases model_parameters_garbled.txt]
} -returnCodes error -match glob -result {*gives end_ohm the value 5x, which is not a number}

test parameters-8 {a missing name fails on reading} -body {
    model::read_parameters [edited missing.txt {^noise_mv_9 .*\n} {}]
} -returnCodes error -match glob -result {*gives no value for noise_mv_9}

test parameters-9 {an unknown name fails on reading} -body {
    model::read_parameters [edited unknown.txt {^end_ohm } {end_ohms }]
} -returnCodes error -match glob -result {*has the unknown name end_ohms}

test parameters-10 {a name given twice fails on reading} -body {
    model::read_parameters [edited twice.txt {^end_ohm 0$} "end_ohm 0\nend_ohm 1"]
} -returnCodes error -match glob -result {*gives end_ohm a second time}

test parameters-11 {a line of three words fails on reading} -body {
    model::read_parameters [edited three.txt {^end_ohm 0$} {end_ohm 0 1}]
} -returnCodes error -match glob -result {*is not one name and one value}

# interpolation between slices 1, 8 and 15

test interpolate-1 {slices between take their share by distance from the centre} -body {
    set measured {1 -3.0 8 1.0 15 5.0}
    lmap k {1 4 8 12 15} {format %.4f [model::interpolate $k $measured]}
} -result {-3.0000 -1.2857 1.0000 3.2857 5.0000}

test interpolate-2 {a missing held slice fails} -body {
    model::interpolate 4 {1 -3.0 15 5.0}
} -returnCodes error -result {model: no figure of slice 8 to interpolate from}

test interpolate-3 {a slice outside 1 to 15 fails} -body {
    model::interpolate 16 {1 -3.0 8 1.0 15 5.0}
} -returnCodes error -result {model: no slice 16}

# ladder values from an operating point

test ladder-1 {segments and end resistance from nodes 20 mV apart at 1 mA} -body {
    set taps [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.54 + 0.02 * $j}}]
    set values [model::ladder_values 0.865 0.535 0.86 0.54 $taps 1e-3]
    list [format %.3f [dict get $values end_ohm]] [format %.3f [dict get $values segment_ohm_1]] \
        [format %.3f [dict get $values segment_ohm_16]] [format %.4f [model::tap_difference_mv $values 15]]
} -result {5.000 20.000 20.000 280.0000}

test ladder-2 {a segment out of order fails} -body {
    set taps [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.54 + 0.02 * $j}}]
    lset taps 4 0.5
    model::ladder_values 0.865 0.535 0.86 0.54 $taps 1e-3
} -returnCodes error -match glob -result {model: segment 5 reads *}

test ladder-3 {fourteen taps fail} -body {
    model::ladder_values 0.865 0.535 0.86 0.54 {1 2 3 4 5 6 7 8 9 10 11 12 13 14} 1e-3
} -returnCodes error -result {model: the ladder needs 15 taps, not 14}

test ladder-4 {a reversed current fails} -body {
    set taps [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.54 + 0.02 * $j}}]
    model::ladder_values 0.865 0.535 0.86 0.54 $taps -1e-3
} -returnCodes error -result {model: the ladder current -1e-3 A is not positive}

test taps-1 {the model's taps with unequal end sources and segments} -body {
    set values [model::read_parameters $good]
    dict set values end_ohm 10
    dict set values segment_ohm_1 70
    # 615 ohm carry 0.32 V, so the current is 0.5203 mA
    set taps [model::taps $values]
    lmap index {0 1 16} {format %.5f [lindex $taps $index]}
} -result {0.54520 0.58163 0.85480}

# DNL

proc ideal_thresholds {} {
    lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {($k - 8) * 40.0}}
}

test dnl-1 {ideal thresholds have no DNL} -body {
    model::worst_dnl [ideal_thresholds]
} -result 0.0

test dnl-2 {a threshold 10 mV high widens the code below it by a quarter LSB} -body {
    set thresholds [ideal_thresholds]
    lset thresholds 4 [expr {[lindex $thresholds 4] + 10.0}]
    lmap value [lrange [model::dnl $thresholds] 2 5] {format %.3f $value}
} -result {0.000 0.250 -0.250 0.000}

test dnl-3 {the worst is found first or last} -body {
    set first [ideal_thresholds]
    lset first 1 [expr {[lindex $first 1] - 12.0}]
    lset first 13 [expr {[lindex $first 13] + 4.0}]
    set last [ideal_thresholds]
    lset last 1 [expr {[lindex $last 1] - 4.0}]
    lset last 13 [expr {[lindex $last 13] + 12.0}]
    lmap value [list [model::worst_dnl $first] [model::worst_dnl $last]] {format %.4f $value}
} -result {0.3000 0.3000}

test dnl-4 {a threshold out of order gives a DNL beyond -1} -body {
    set thresholds [ideal_thresholds]
    lset thresholds 7 -50.0
    format %.3f [model::worst_dnl $thresholds]
} -result 1.250

test dnl-5 {fourteen thresholds fail} -body {
    model::worst_dnl [lrange [ideal_thresholds] 1 end]
} -returnCodes error -result {model: DNL needs 15 thresholds, not 14}

test dnl-6 {a threshold that is no number fails} -body {
    set thresholds [ideal_thresholds]
    lset thresholds 3 x
    model::worst_dnl $thresholds
} -returnCodes error -result {model: threshold 'x' is not a number}

# the slower direction and the header for mismatch

test slower-1 {the slower direction in either order} -body {
    list [model::slower 0.7e-9 0.9e-9] [model::slower 0.9e-9 0.7e-9]
} -result {9e-10 9e-10}

test slower-2 {a missing delay fails} -body {
    model::slower {} 0.9e-9
} -returnCodes error -result {model: delay '' is not a positive number}

set header_text ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-3\n.temp 27"

test mismatch-1 {MOS and resistor libraries switch, the diodes stay, the seed is set} -body {
    model::mismatch_header $header_text 7
} -result ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=7 reltol=1e-3\n.temp 27"

test mismatch-2 {a header without an option line gets one with the seed} -body {
    model::mismatch_header ".lib /kit/cornerMOSlv.lib mos_ff" 3
} -result ".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.option seed=3"

test mismatch-3 {a header without kit libraries fails} -body {
    model::mismatch_header ".include nokit.lib\n.temp 27" 3
} -returnCodes error -result {model: the header holds no MOS, resistor or capacitor library to switch to mismatch}

test mismatch-4 {a seed of zero fails} -body {
    model::mismatch_header $header_text 0
} -returnCodes error -result {model: seed '0' is not a positive integer}

# subcircuits taken from a deck

test subcircuit-1 {the delay bench's clock load is taken whole} -body {
    set lines [model::subcircuit [file join $root benches delay.sp] clock_load]
    list [lindex $lines 0] [lindex $lines end] [expr {[llength $lines] > 10}]
} -result {{.subckt clock_load clk clkb vdd} {.ends clock_load} 1}

test subcircuit-2 {a subcircuit missing from the deck fails} -body {
    model::subcircuit [file join $root benches delay.sp] clock_lead
} -returnCodes error -result {model: delay.sp holds no whole subcircuit clock_lead}

test subcircuit-3 {a missing deck fails} -body {
    model::subcircuit [file join $scratch none.sp] clock_load
} -returnCodes error -match glob -result {model: no deck at *}

# harness output

test output-1 {a draw line with a code beyond full scale fails} -body {
    model::harness_draws [list "draw 1 [lrepeat 14 0] 16 [ideal_thresholds]" done] 1
} -returnCodes error -match glob -result {model: garbled code in: *}

test output-2 {fewer draws than asked fail} -body {
    model::harness_draws [list "draw 1 [lrepeat 15 0] [ideal_thresholds]" done] 2
} -returnCodes error -result {model: the harness gave 1 draws, not 2}

test output-3 {a missing threshold fails} -body {
    model::harness_thresholds {{threshold_1_mv = -280.0} done}
} -returnCodes error -result {model: the harness gave no threshold for slice 2}

# the model in Icarus

set harness [model::compile_harness $scratch]

proc case_offset {k} {
    model::interpolate $k $::offsets
}

proc case_step {k} {
    model::interpolate $k $::steps
}

test model-1 {bisection on the model finds tap difference plus offset at code 0} -body {
    set found [model::harness_thresholds [model::harness $harness $good {+mode=thresholds}]]
    set misses {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set expected [expr {($k - 8) * 40.0 + [case_offset $k]}]
        if {![close_to [dict get $found $k] $expected 0.125]} {
            lappend misses "$k: [dict get $found $k] against $expected"
        }
    }
    set misses
} -result {}

test model-2 {a code of -3 moves each threshold by three signed steps} -body {
    set found [model::harness_thresholds [model::harness $harness $good {+mode=thresholds +code=-3}]]
    set misses {}
    foreach k {1 8 15} {
        set expected [expr {($k - 8) * 40.0 + [case_offset $k] - 3 * [case_step $k]}]
        if {![close_to [dict get $found $k] $expected 0.125]} {
            lappend misses "$k: [dict get $found $k] against $expected"
        }
    }
    set misses
} -result {}

test model-3 {ladder taps follow the end resistance and segments} -body {
    set values [model::read_parameters $good]
    dict set values end_ohm 10
    dict set values segment_ohm_1 70
    set path [model::write_parameters [file join $scratch ladder.txt] $values]
    set found [model::harness_thresholds [model::harness $harness $path {+mode=thresholds}]]
    set misses {}
    foreach k {1 8 15} {
        set expected [expr {[model::tap_difference_mv $values $k] + [case_offset $k]}]
        if {![close_to [dict get $found $k] $expected 0.125]} {
            lappend misses "$k: [dict get $found $k] against $expected"
        }
    }
    set misses
} -result {}

set shares {1 2.0 8 0.5 15 -1.5}

proc with_shares {name} {
    global good scratch shares
    set values [model::read_parameters $good]
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        dict set values share_mv_$k [model::interpolate $k $shares]
    }
    model::write_parameters [file join $scratch $name] $values
}

test model-11 {the shared input pair moves each threshold by its own share in normal mode} -body {
    set found [model::harness_thresholds [model::harness $harness [with_shares share.txt] {+mode=thresholds}]]
    set misses {}
    foreach k {1 4 8 12 15} {
        set expected [expr {($k - 8) * 40.0 + [case_offset $k] + [model::interpolate $k $shares]}]
        if {![close_to [dict get $found $k] $expected 0.125]} {
            lappend misses "$k: [dict get $found $k] against $expected"
        }
    }
    set misses
} -result {}

test model-12 {the share stays out of trim mode, so the search keeps the same codes} -body {
    set sigmas [write_text zero_sigmas.txt [string repeat "0\n" 15]]
    lassign [lindex [model::harness_draws [model::harness $harness [with_shares share_trim.txt] [list +mode=draws +draws=1 +sigmas=$sigmas]] 1] 0] codes
    set codes
} -result {1 1 1 0 0 0 0 -1 -1 -1 -1 -1 -1 -1 -1}

test model-4 {the delay table is interpolated in the logarithm of the overdrive and held at its ends} -body {
    set lines [model::harness $harness $good {+mode=delays +slice=4}]
    set found [dict create]
    foreach line $lines {
        if {[regexp {^delay_4_at_(\S+)mv_ns = (\S+)$} $line -> overdrive delay]} {
            dict set found $overdrive $delay
        }
    }
    # 5 mV lies 0.424 of the way from 3 to 10 mV in the logarithm, 20 mV 0.576 from 10 to 30
    set expected {0.5 0.9 1 0.9 3 0.8 5 0.7576 10 0.7 20 0.6369 100 0.5 200 0.5}
    set misses {}
    dict for {overdrive delay} $expected {
        if {![dict exists $found $overdrive] || abs([dict get $found $overdrive] - $delay) > 0.003} {
            lappend misses "$overdrive mV: [expr {[dict exists $found $overdrive] ? [dict get $found $overdrive] : {none}}] against $delay"
        }
    }
    set misses
} -result {}

test model-5 {the search on the model keeps the nearest code, which needs the half unit} -body {
    set sigmas [write_text zero_sigmas.txt [string repeat "0\n" 15]]
    lassign [lindex [model::harness_draws [model::harness $harness $good [list +mode=draws +draws=1 +sigmas=$sigmas]] 1] 0] codes
    set expected [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {int(round(-[case_offset $k] / [case_step $k]))}}]
    list [expr {$codes eq $expected}] $codes
} -result [list 1 {1 1 1 0 0 0 0 -1 -1 -1 -1 -1 -1 -1 -1}]

test model-6 {draws of 5 mV sigma are trimmed to within a step} -body {
    set sigmas [write_text five_sigmas.txt [string repeat "5\n" 15]]
    set draws [model::harness_draws [model::harness $harness $good [list +mode=draws +draws=10 +sigmas=$sigmas]] 10]
    set worst 0.0
    set moved 0
    foreach draw $draws {
        lassign $draw codes thresholds
        foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} code $codes threshold $thresholds {
            set worst [expr {max($worst, abs($threshold - ($k - 8) * 40.0))}]
            if {$code != int(round(-[case_offset $k] / [case_step $k]))} {
                incr moved
            }
        }
    }
    list [expr {$worst <= 0.5 * 2.5 + 0.125 + 1e-6}] [expr {$moved > 50}]
} -result {1 1}

test model-7 {a garbled parameter file ends the model with a fatal error and a non-zero exit} -body {
    list [catch {exec vvp -n $harness +model_parameters=[file join $cases model_parameters_garbled.txt] +mode=thresholds 2>@1} output] \
        [regexp {FATAL.*gives end_ohm the value 5x, which is not a number} $output]
} -result {1 1}

test model-8 {a missing parameter file ends the model with a non-zero exit} -body {
    list [catch {exec vvp -n $harness +model_parameters=[file join $scratch nothing.txt] +mode=thresholds 2>@1} output] \
        [regexp {FATAL.*cannot open the parameter file} $output]
} -result {1 1}

test model-9 {a parameter file with a name left out fails through the harness runner} -body {
    model::harness $harness [edited short.txt {^delay_ns_15_5 .*\n} {}] {+mode=thresholds}
} -returnCodes error -match glob -result {model: the harness stopped: *gives no value for delay_ns_15_5*}

test model-10 {overdrives that do not rise fail} -body {
    model::harness $harness [edited falling.txt {^overdrive_mv_3 10$} {overdrive_mv_3 2}] {+mode=thresholds}
} -returnCodes error -match glob -result {*overdrive_mv_3 does not rise above overdrive_mv_2*}

# the whole quantizer's deck

test whole-1 {the whole quantizer has its fifteen DAC loads and one instance of the macro} -body {
    lassign [trim::whole_lines header.spice cells.spice] lines saved
    list [llength [lsearch -all -glob $lines "xload_d_*"]] [llength [lsearch -all -glob $lines "xdut *vanflash"]] [llength $saved]
} -result {15 1 17}

test shared-1 {aggressors share their held slice's input pair and take their own taps} -body {
    lassign [trim::shared_lines header.spice cells.spice {1 {{t8 t8} {t8 t8}} 15 {{t4 t12}}}] lines saved sources members
    list $members [lsearch -all -inline -glob $lines "xmux_*"] $sources [lsearch -inline -glob $lines "xwell_t8 *"]
} -result [list {1 {101 102} 15 1501} \
    [list "xmux_1 vinp_1 vinn_1 t1 t15 trim_en clk_1 inp_1 inn_1 refp_1 refn_1 vdd 0 trim_mux" \
        "xmux_101 vinp_1 vinn_1 t8 t8 trim_en clk_101 inp_101 inn_101 refp_101 refn_101 vdd 0 trim_mux" \
        "xmux_102 vinp_1 vinn_1 t8 t8 trim_en clk_102 inp_102 inn_102 refp_102 refn_102 vdd 0 trim_mux" \
        "xmux_15 vinp_15 vinn_15 t15 t1 trim_en clk_15 inp_15 inn_15 refp_15 refn_15 vdd 0 trim_mux" \
        "xmux_1501 vinp_15 vinn_15 t4 t12 trim_en clk_1501 inp_1501 inn_1501 refp_1501 refn_1501 vdd 0 trim_mux"] \
    {1 {vinp_1 vinn_1} 15 {vinp_15 vinn_15}} "xwell_t8 t8 0 cparasitic C=48f"]

test edge-1 {the rising edge of the cycle that a pause ends} -body {
    set trim::pause_index 3
    format %.4g [trim::edge_time]
} -result 7.025e-09

file delete -force $scratch
cleanupTests
