#!/usr/bin/env tclsh
# trim bench: the search in the logic, cosimulated with slices 1, 8 and 15, their muxes and the whole ladder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]

proc fail {message} {
    trim::stop
    puts stderr "trim: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set library [file join $root build cosim trim_search_cosim.so]
if {![file exists $library]} {
    fail "no cosimulation library at $library; run make first"
}

set held {1 8 15}
set trim_vdd 1.2
set trim_temp 27
set drift_conditions {{1.08 -40} {1.08 85} {1.32 -40} {1.32 85}}
set full_code 15

lassign [trim::held_lines $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $held] lines saved sources
set integration "trapezoidal integration"
set fingerprint {}
foreach k $held {
    lappend fingerprint [list xmux_$k.xm2 sg13_lv_nmos] [list xmux_$k.xm34 sg13_lv_pmos]
}

# the search deck holds the logic, the measuring deck the fuses alone, with every analog
# element in the same order so that both draw the same mismatch
set search_deck [trim::write_deck [file join $folder trim_search.sp] "vanflash trim bench, search" \
    [list {*}$lines {*}[trim::cosim_lines $library $held]]]
set measure_deck [trim::write_deck [file join $folder trim_measure.sp] "vanflash trim bench, thresholds" \
    [list {*}$lines {*}[trim::fuse_lines $held]]]
set gear_deck [trim::write_deck [file join $folder trim_measure_gear.sp] "vanflash trim bench, thresholds" \
    [list {*}[trim::gear_lines $lines] {*}[trim::fuse_lines $held]]]

# a script evaluated for every held slice with k set
proc each_slice {script} {
    global held
    set result [dict create]
    foreach k $held {
        uplevel 1 [list set k $k]
        dict set result $k [uplevel 1 $script]
    }
    return $result
}

proc at_codes {codes expected {window 8e-3} {step 0.25e-3} {preset 0}} {
    global sources
    dict for {k code} $codes {
        trim::set_fuse $k $code
    }
    trim::thresholds $sources $expected $window $step $preset
}

# untrimmed offset and the reach of the full code both ways
proc own_figures {} {
    global full_code
    set zero [at_codes [each_slice {expr 0}] [each_slice {trim::ideal $k}] 8e-3 0.5e-3]
    set up [at_codes [each_slice {expr {$full_code}}] [each_slice {expr {[dict get $zero $k] + 28e-3}}] 4e-3 1e-3]
    set down [at_codes [each_slice {expr {-$full_code}}] [each_slice {expr {[dict get $zero $k] - 28e-3}}] 4e-3 1e-3]
    list $zero $up $down
}

proc boost_peak {} {
    global held
    set peak 0.0
    foreach k $held {
        set peak [expr {max($peak, [trim::largest v(xmux_$k.boost)])}]
    }
    return $peak
}

if {[catch {
    # the search at the trim condition, then the tester's readout and fuses
    trim::start $search_deck [file join $folder trim_search.log] [list {*}$saved v(trim_done)]
    trim::condition $trim_vdd $trim_temp
    set draw [trim::draw $fingerprint]
    set span [expr {[trim::last v(t15)] - [trim::last v(t1)]}]
    lassign [trim::search $held] found fused
    trim::stop

    # a sample that stops on a time step too small is measured again with gear integration,
    # which took 40 % more time where it was tried
    foreach deck [list $measure_deck $gear_deck] {
        if {![catch {
            trim::start $deck [file join $folder [file rootname [file tail $deck]].log] $saved 0
            trim::condition $trim_vdd $trim_temp
            foreach device $fingerprint value $draw again [trim::draw $fingerprint] {
                if {$value != $again} {
                    error "the search and measuring decks drew different mismatch: [lindex $device 0] has $value V and $again V"
                }
            }

            # at typical also the untrimmed figures and one step
            set ideal [each_slice {trim::ideal $k}]
            set typical [expr {$corner_vdd == $trim_vdd && $corner_temp == $trim_temp}]
            if {$typical} {
                set own [own_figures]
                set zero [lindex $own 0]
                set step_one [at_codes [each_slice {expr 1}] [each_slice {expr {[dict get $zero $k] + 2e-3}}] 2e-3]
            }
            dict for {k code} $fused {
                trim::set_fuse $k $code
            }
            lassign [trim::threshold_pairs $sources $ideal] trimmed trimmed_after_one
            set boost [boost_peak]

            # the fused code held over supply and temperature; elsewhere than typical the offset, range
            # and cover are taken at the corner's own condition, one of these four
            set drift [each_slice {expr 0.0}]
            set drift_at [each_slice {string cat "the trim condition"}]
            foreach point $drift_conditions {
                lassign $point vdd temp
                trim::condition $vdd $temp
                set moved [trim::thresholds $sources $trimmed 3.5e-3 0.5e-3]
                foreach k $held {
                    if {[trim::code $k] != [dict get $fused $k]} {
                        error "slice $k holds code [trim::code $k], not its fused [dict get $fused $k], at $vdd V and $temp C"
                    }
                }
                foreach k $held {
                    set change [expr {[dict get $moved $k] - [dict get $trimmed $k]}]
                    if {abs($change) > abs([dict get $drift $k])} {
                        dict set drift $k $change
                        dict set drift_at $k "$vdd V and $temp C"
                    }
                }
                if {$vdd == $corner_vdd && $temp == $corner_temp} {
                    set own [own_figures]
                    dict for {k code} $fused {
                        trim::set_fuse $k $code
                    }
                }
                set boost [expr {max($boost, [boost_peak])}]
            }
        } message]} {
            break
        }
        trim::stop
        if {$deck eq $gear_deck || ![trim::time_step_failure $message]} {
            error $message
        }
        set integration "gear integration, after trapezoidal integration stopped on a time step too small"
        unset -nocomplain own
    }
    if {![info exists own]} {
        error "the corner's own condition, $corner_vdd V and $corner_temp C, is none of the drift conditions"
    }
    trim::stop
} message]} {
    fail $message
}

# figures

proc range_and_cover {zero up down} {
    global held
    set range 1e9
    set cover 1e9
    foreach k $held {
        set offset [expr {[dict get $zero $k] - [trim::ideal $k]}]
        set reach_up [expr {[dict get $up $k] - [dict get $zero $k]}]
        set reach_down [expr {[dict get $zero $k] - [dict get $down $k]}]
        set range [expr {min($range, $reach_up, $reach_down)}]
        set reach [expr {$offset > 0 ? $reach_down : $reach_up}]
        set cover [expr {min($cover, $reach - abs($offset))}]
    }
    list $range $cover
}

lassign [range_and_cover {*}$own] range cover
set errors {}
foreach k $held {
    lappend errors [expr {[dict get $trimmed $k] - [trim::ideal $k]}] [expr {[dict get $trimmed_after_one $k] - [trim::ideal $k]}]
}
lassign [measure::worst $errors] worst_error
lassign [measure::worst [dict values $drift]] worst_drift

puts "note: no noise is injected, because in trim mode the signal and tap pairs share their nodes and bench noise cancels"
puts "note: slices [join $held {, }] held, trimmed at $trim_vdd V and $trim_temp C, with the whole ladder"
puts "note: the logic finds and fuses the codes, and the thresholds are bisected in a second deck with the same mismatch, whose static fuses hold those codes"
puts "note: every threshold is bisected after a decision of 0, and the memory is the threshold after a 1 less that after a 0"
puts "note: thresholds bisected with $integration"
foreach k $held {
    puts [format "note: slice %d moved most at %s, by %+.3f mV" $k [dict get $drift_at $k] [expr {1e3 * [dict get $drift $k]}]]
}
lassign $own own_zero
foreach k $held {
    puts [format "offset_%d_mv = %.3f" $k [expr {1e3 * ([dict get $own_zero $k] - [trim::ideal $k])}]]
    if {$typical} {
        puts [format "step_%d_mv = %.3f" $k [expr {1e3 * ([dict get $step_one $k] - [dict get $own_zero $k])}]]
    }
    puts [format "found_code_%d = %d" $k [dict get $found $k]]
    puts [format "fused_code_%d = %d" $k [dict get $fused $k]]
    puts [format "threshold_%d_mv = %.3f" $k [expr {1e3 * [dict get $trimmed $k]}]]
    puts [format "memory_%d_mv = %.3f" $k [expr {1e3 * ([dict get $trimmed_after_one $k] - [dict get $trimmed $k])}]]
}
puts [format "ladder_span_mv = %.3f" [expr {1e3 * $span}]]
puts [format "boost_max_v = %.4f" $boost]
puts [format "threshold_error_mv = %.3f" [expr {1e3 * abs($worst_error)}]]
puts [format "drift_mv = %.3f" [expr {1e3 * abs($worst_drift)}]]
puts [format "trim_range_mv = %.3f" [expr {1e3 * $range}]]
puts [format "trim_cover_mv = %.3f" [expr {1e3 * $cover}]]
