#!/usr/bin/env tclsh
# whole-quantizer threshold error after the trim search, one mismatch sample: the logic trims
# all fifteen slices of the macro at 1.2 V and 27 C, its found codes are fused and trim mode
# left, and the thresholds of slices 1, 8 and 15 are bisected in normal mode at the shared
# vinp and vinn pins, after a decision of 0 and after a 1. The figure is the worse of the
# two against (k - 8) x 40 mV, as the product is used, with the other fourteen slices' kick
# on the shared input lines.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]

proc fail {message} {
    trim::stop
    puts stderr "whole_trim: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set library [file join $root build cosim trim_search_cosim.so]
if {![file exists $library]} {
    fail "no cosimulation library at $library; run make first"
}

# the specification's trim condition, whatever the corner's own supply and temperature
set trim_vdd 1.2
set trim_temp 27
set measured {1 8 15}
set all {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

lassign [trim::whole_lines $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] lines saved
foreach k $all {
    lappend saved v(sign_$k) v(mag_${k}_0) v(mag_${k}_1) v(mag_${k}_2) v(mag_${k}_3)
}
set inputs [dict create]
foreach k $measured {
    dict set inputs $k {vinp vinn}
}
# devices whose drawn offsets must agree between the search and the measuring decks
set fingerprint {}
foreach k $measured {
    lappend fingerprint [list xdut.xmux$k.xm2 sg13_lv_nmos] [list xdut.xmux$k.xm34 sg13_lv_pmos]
}
set integration "trapezoidal integration"

# the same analog lines first in every deck, so that all draw the same mismatch
set search_deck [trim::write_deck [file join $folder whole_search.sp] "vanflash whole quantizer, search" \
    [list {*}$lines {*}[trim::cosim_lines $library $all]]]
set measure_deck [trim::write_deck [file join $folder whole_measure.sp] "vanflash whole quantizer, thresholds" \
    [list {*}$lines {*}[trim::fuse_lines $all]]]
set gear_deck [trim::write_deck [file join $folder whole_measure_gear.sp] "vanflash whole quantizer, thresholds" \
    [list {*}[trim::gear_lines $lines] {*}[trim::fuse_lines $all]]]

if {[catch {
    trim::start $search_deck [file join $folder whole_search.log] [list {*}$saved v(trim_done)]
    trim::condition $trim_vdd $trim_temp
    set draw [trim::draw $fingerprint]
    lassign [trim::search $all] found fused
    trim::stop

    # the slices share the input pair, so one at a time; a run that stops on a time step too
    # small is measured again with gear integration
    foreach deck [list $measure_deck $gear_deck] {
        if {![catch {
            trim::start $deck [file join $folder [file rootname [file tail $deck]].log] $saved 0
            trim::condition $trim_vdd $trim_temp
            foreach device $fingerprint value $draw again [trim::draw $fingerprint] {
                if {$value != $again} {
                    error "the search and measuring decks drew different mismatch: [lindex $device 0] has $value V and $again V"
                }
            }
            dict for {k code} $fused {
                trim::set_fuse $k $code
            }
            set after_zero [dict create]
            set after_one [dict create]
            foreach k $measured {
                lassign [trim::threshold_pairs [dict create $k {vinp vinn}] [dict create $k [trim::ideal $k]]] zero one
                dict set after_zero $k [dict get $zero $k]
                dict set after_one $k [dict get $one $k]
            }
            foreach k $all {
                if {[trim::code $k] != [dict get $fused $k]} {
                    error "slice $k holds code [trim::code $k], not its fused [dict get $fused $k]"
                }
            }
        } message]} {
            break
        }
        trim::stop
        if {$deck eq $gear_deck || ![trim::time_step_failure $message]} {
            error $message
        }
        set integration "gear integration, after trapezoidal integration stopped on a time step too small"
    }
    trim::stop
} message]} {
    fail $message
}

# figures

if {[catch {trim::worst_error $after_zero $after_one} worst_error]} {
    fail $worst_error
}

puts "note: the whole quantizer, trimmed by its logic at $trim_vdd V and $trim_temp C, all fifteen slices at once"
puts "note: thresholds bisected to 0.25 mV at the shared vinp and vinn, through 100 ohm each, with the fused codes and trim_en low"
puts "note: thresholds bisected with $integration"
foreach k $measured {
    puts [format "found_code_%d = %d" $k [dict get $found $k]]
    puts [format "fused_code_%d = %d" $k [dict get $fused $k]]
    puts [format "error_%d_mv = %.3f" $k [expr {1e3 * ([dict get $after_zero $k] - [trim::ideal $k])}]]
    puts [format "error_after_one_%d_mv = %.3f" $k [expr {1e3 * ([dict get $after_one $k] - [trim::ideal $k])}]]
}
puts [format "threshold_error_mv = %.3f" [expr {1e3 * abs($worst_error)}]]
