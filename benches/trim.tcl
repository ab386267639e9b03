#!/usr/bin/env tclsh
# trim bench: the search in the logic, cosimulated with two slices, their muxes and the whole ladder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]

proc fail {message} {
    trim::stop
    puts stderr "trim: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
set library [file join $root build cosim trim_search_cosim.so]
if {![file exists $library]} {
    fail "no cosimulation library at $library; run make first"
}

# the centre slice and one outer slice a run, the outer one alternating with the sample
set held [expr {$seed % 2 ? {1 8} : {8 15}}]
set trim_vdd 1.2
set trim_temp 27
set drift_conditions {{1.08 -40} {1.08 85} {1.32 -40} {1.32 85}}
set full_code 15

set lines [list "vanflash trim bench" \
    ".include $env(SIGNOFF_HEADER)" \
    ".option reltol=1e-4" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice slice.spice]" \
    ".include [file join $root benches references.spice]" \
    ".param trim_start=0" \
    "vsupply vdd 0 {vdd}" \
    "xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder" \
    "vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" \
    "vclockb clockb_source 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)" \
    "rclock clock_source clk 100" \
    "xwire_trim_en trim_en 0 cparasitic C=25f"]
lappend lines {*}[trim::cosim_lines $library $held]
set saved {v(clk) v(trim_en) v(trim_done) v(t1) v(t15)}
set sources [dict create]
foreach k $held {
    set p t$k
    set n t[expr {16 - $k}]
    lappend lines \
        "vinp_$k vinp_source_$k 0 [expr {0.7 + [trim::ideal $k] / 2}]" \
        "vinn_$k vinn_source_$k 0 [expr {0.7 - [trim::ideal $k] / 2}]" \
        "rinp_$k vinp_source_$k vinp_$k 100" \
        "rinn_$k vinn_source_$k vinn_$k 100" \
        "xwire_vinp_$k vinp_$k 0 cparasitic C=25f" \
        "xwire_vinn_$k vinn_$k 0 cparasitic C=25f" \
        "rclock_$k clock_source clk_$k 100" \
        "rclockb_$k clockb_source clkb_$k 100" \
        "xmux_$k vinp_$k vinn_$k $p $n trim_en inp_$k inn_$k vdd 0 trim_mux" \
        "xslice_$k inp_$k inn_$k $p $n clk_$k clkb_$k sign_$k mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3 trim_en d_$k db_$k vdd 0 slice" \
        "xload_d_$k 0 d_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
        "xload_db_$k 0 db_$k 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
        "xwire_d_$k d_$k 0 cparasitic C=15f" \
        "xwire_db_$k db_$k 0 cparasitic C=15f"
    lappend saved v(d_$k) v(sign_$k) v(mag_${k}_0) v(mag_${k}_1) v(mag_${k}_2) v(mag_${k}_3)
    dict set sources $k [list vinp_$k vinn_$k]
}
lappend lines .end

set deck [file join $folder trim.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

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

# thresholds at new codes, after a settling cycle
proc at_codes {codes expected {window 8e-3} {step 0.25e-3}} {
    global sources
    dict for {k code} $codes {
        trim::set_fuse $k $code
    }
    trim::thresholds $sources $expected $window $step
}

if {[catch {
    trim::start $deck [file join $folder trim.log] $saved

    # at the trim condition: untrimmed and one step at typical, then the search
    trim::condition $trim_vdd $trim_temp
    set ideal [each_slice {trim::ideal $k}]
    set zero [each_slice {expr 0}]
    set typical [expr {$corner_vdd == $trim_vdd && $corner_temp == $trim_temp}]
    if {$typical} {
        set offset_zero [at_codes $zero $ideal]
        set step_one [at_codes [each_slice {expr 1}] [each_slice {expr {[dict get $offset_zero $k] + 2e-3}}] 2e-3]
        set full_up [at_codes [each_slice {expr {$full_code}}] [each_slice {expr {[dict get $offset_zero $k] + 30e-3}}] 8e-3 0.5e-3]
        set full_down [at_codes [each_slice {expr {-$full_code}}] [each_slice {expr {[dict get $offset_zero $k] - 30e-3}}] 8e-3 0.5e-3]
        set own [list $offset_zero $full_up $full_down]
    }
    set span [expr {[trim::last v(t15)] - [trim::last v(t1)]}]

    lassign [trim::search $held] found fused
    set trimmed [trim::thresholds $sources $ideal 4e-3]

    # the fused code held over supply and temperature; elsewhere than typical the range and
    # cover are taken at the corner's own condition, one of these four
    set drift [each_slice {expr 0.0}]
    set drift_at [each_slice {string cat "the trim condition"}]
    foreach point $drift_conditions {
        lassign $point vdd temp
        trim::condition $vdd $temp
        set moved [trim::thresholds $sources $trimmed 4e-3 0.5e-3]
        foreach k $held {
            if {[trim::code $k] != [dict get $found $k] || [trim::bit v(trim_en)]} {
                error "slice $k holds code [trim::code $k], not its fused [dict get $found $k], after the restart at $vdd V and $temp C"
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
            set own_zero [at_codes $zero $ideal 8e-3 0.5e-3]
            set own_up [at_codes [each_slice {expr {$full_code}}] [each_slice {expr {[dict get $own_zero $k] + 30e-3}}] 8e-3 0.5e-3]
            set own_down [at_codes [each_slice {expr {-$full_code}}] [each_slice {expr {[dict get $own_zero $k] - 30e-3}}] 8e-3 0.5e-3]
            set own [list $own_zero $own_up $own_down]
            dict for {k code} $found {
                trim::set_fuse $k $code
            }
        }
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
lassign [measure::worst [lmap k $held {expr {[dict get $trimmed $k] - [trim::ideal $k]}}]] worst_error
lassign [measure::worst [dict values $drift]] worst_drift

puts "note: no noise is injected, because in trim mode the signal and tap pairs share their nodes and bench noise cancels"
puts "note: slices [join $held { and }] held, trimmed at $trim_vdd V and $trim_temp C, with the whole ladder"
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
}
puts [format "ladder_span_mv = %.3f" [expr {1e3 * $span}]]
puts [format "threshold_error_mv = %.3f" [expr {1e3 * abs($worst_error)}]]
puts [format "drift_mv = %.3f" [expr {1e3 * abs($worst_drift)}]]
puts [format "trim_range_mv = %.3f" [expr {1e3 * $range}]]
puts [format "trim_cover_mv = %.3f" [expr {1e3 * $cover}]]
