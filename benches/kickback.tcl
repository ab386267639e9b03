#!/usr/bin/env tclsh
# whole-quantizer trim run: the logic trims all fifteen slices, then slices 1, 8 and 15 are
# bisected in normal mode and set against the trim bench's three-slice circuit at the same
# codes, both without mismatch, at the corner's own supply and temperature. Without mismatch
# the trim-mode null of every slice lies at its ideal threshold, since in trim mode both pairs
# of a slice share their taps, so a normal-mode threshold away from the ideal is the shift
# between the modes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]

proc fail {message} {
    trim::stop
    puts stderr "kickback: $message"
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
set measured {1 8 15}
set outer {1 15}
set all {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set temperatures [lsort -unique -real [list $corner_temp -40 85]]

# the whole quantizer
set ports {}
foreach k $all {
    lappend ports sign_$k
}
foreach k $all {
    lappend ports mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3
}
set lines [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".option reltol=1e-3 klu" \
    ".include $env(SIGNOFF_NETLIST)" \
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
    lappend saved v(d_$k) v(sign_$k) v(mag_${k}_0) v(mag_${k}_1) v(mag_${k}_2) v(mag_${k}_3)
}

# the trim bench's circuit
lassign [trim::held_lines $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $measured] held_lines held_saved held_sources

# the three decks run with gear integration. With trapezoidal integration a slice left
# near metastable at 85 C on the ss corner took a 130 ps step into its regeneration, and
# the run then stopped on a time step too small.
set whole_lines [trim::gear_lines $lines]
set three_lines [trim::gear_lines $held_lines]
set whole_search [trim::write_deck [file join $folder whole_search.sp] "vanflash whole quantizer, search" \
    [list {*}$whole_lines {*}[trim::cosim_lines $library $all]]]
set whole_measure [trim::write_deck [file join $folder whole_measure.sp] "vanflash whole quantizer, thresholds" \
    [list {*}$whole_lines {*}[trim::fuse_lines $all]]]
set held_measure [trim::write_deck [file join $folder held_measure.sp] "vanflash three slices, thresholds" \
    [list {*}$three_lines {*}[trim::fuse_lines $measured]]]

if {[catch {
    trim::start $whole_search [file join $folder whole_search.log] [list {*}$saved v(trim_done)]
    trim::condition $corner_vdd $corner_temp
    lassign [trim::search $all] found fused
    trim::stop

    # the slices share the input pair, so one at a time
    trim::start $whole_measure [file join $folder whole_measure.log] $saved 0
    trim::condition $corner_vdd $corner_temp
    dict for {k code} $fused {
        trim::set_fuse $k $code
    }
    set whole [dict create]
    foreach k $measured {
        dict set whole $k [dict get [trim::thresholds [dict create $k {vinp vinn}] [dict create $k [trim::ideal $k]] 4e-3] $k]
    }
    trim::stop

    # the three slices at the same codes, and untrimmed at both ends of the temperature range;
    # here both thresholds after a 0 and after a 1 are found, whose mean has no memory in it
    trim::start $held_measure [file join $folder held_measure.log] $held_saved 0
    set ideal [dict create]
    set zero [dict create]
    foreach k $measured {
        dict set ideal $k [trim::ideal $k]
        dict set zero $k 0
    }
    set untrimmed [dict create]
    foreach temp $temperatures {
        trim::condition $corner_vdd $temp
        if {$temp == $corner_temp} {
            foreach k $measured {
                trim::set_fuse $k [dict get $fused $k]
            }
            lassign [trim::threshold_pairs $held_sources $ideal] held held_after_one
            if {[lsort -unique [lmap k $measured {dict get $fused $k}]] eq "0"} {
                dict set untrimmed $temp [list $held $held_after_one]
                continue
            }
        }
        dict for {k code} $zero {
            trim::set_fuse $k $code
        }
        dict set untrimmed $temp [trim::threshold_pairs $held_sources $ideal]
    }
    trim::stop
} message]} {
    fail $message
}

# figures

proc centre {after_zero after_one k} {
    expr {([dict get $after_zero $k] + [dict get $after_one $k]) / 2.0}
}

set shifts {}
set modes {}
foreach k $measured {
    set memory [expr {[dict get $held_after_one $k] - [dict get $held $k]}]
    lappend shifts [expr {[dict get $whole $k] - [dict get $held $k]}]
    lappend modes [expr {[dict get $whole $k] + $memory / 2.0 - [trim::ideal $k]}]
}
set outer_errors {}
dict for {temp pair} $untrimmed {
    foreach k $outer {
        lappend outer_errors [expr {[centre {*}$pair $k] - [trim::ideal $k]}]
    }
}
lassign [measure::worst $shifts] worst_shift
lassign [measure::worst $modes] worst_mode
lassign [measure::worst $outer_errors] worst_outer

puts "note: no mismatch; the whole quantizer is trimmed by its logic at $corner_vdd V and $corner_temp C, then its fused codes are set on the three slices"
puts "note: thresholds are bisected after a decision of 0; on the three slices also after a 1, and their mean, free of memory, is the centre"
puts "note: the whole quantizer's centre takes the memory of the three slices at the same code"
puts "note: every deck runs with gear integration"
foreach k $measured {
    set memory [expr {[dict get $held_after_one $k] - [dict get $held $k]}]
    puts [format "found_code_%d = %d" $k [dict get $found $k]]
    puts [format "fused_code_%d = %d" $k [dict get $fused $k]]
    puts [format "whole_error_%d_mv = %.3f" $k [expr {1e3 * ([dict get $whole $k] + $memory / 2.0 - [trim::ideal $k])}]]
    puts [format "held_error_%d_mv = %.3f" $k [expr {1e3 * ([centre $held $held_after_one $k] - [trim::ideal $k])}]]
    puts [format "held_memory_%d_mv = %.3f" $k [expr {1e3 * $memory}]]
    puts [format "shift_%d_mv = %.3f" $k [expr {1e3 * ([dict get $whole $k] - [dict get $held $k])}]]
}
dict for {temp pair} $untrimmed {
    set at [expr {$temp < 0 ? "m[expr {abs(int($temp))}]" : int($temp)}]
    foreach k $measured {
        puts [format "untrimmed_%d_at_%s_mv = %.3f" $k $at [expr {1e3 * ([centre {*}$pair $k] - [trim::ideal $k])}]]
    }
}
puts [format "shift_mv = %.3f" [expr {1e3 * abs($worst_shift)}]]
puts [format "mode_error_mv = %.3f" [expr {1e3 * abs($worst_mode)}]]
puts [format "outer_error_mv = %.3f" [expr {1e3 * abs($worst_outer)}]]
