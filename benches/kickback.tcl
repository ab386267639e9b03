#!/usr/bin/env tclsh
# kickback: the whole quantizer trimmed by its logic, then slices 1, 8 and 15 bisected in
# normal mode. The trim-mode null of a slice lies within half a step of (k - 8) x 40 mV at its
# found code, so a normal-mode error beyond half a step is the shift between the two modes.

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
set library [file join $root build cosim trim_search_cosim.so]
if {![file exists $library]} {
    fail "no cosimulation library at $library; run make first"
}
set measured {1 8 15}
set all {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

set ports {}
foreach k $all {
    lappend ports sign_$k
}
foreach k $all {
    lappend ports mag_${k}_0 mag_${k}_1 mag_${k}_2 mag_${k}_3
}
set lines [list "vanflash kickback bench" \
    ".include $env(SIGNOFF_HEADER)" \
    ".option reltol=1e-4" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice slice.spice]" \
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
lappend lines {*}[trim::cosim_lines $library $all] .end

set deck [file join $folder kickback.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

set saved {v(clk) v(trim_en) v(trim_done)}
foreach k $all {
    lappend saved v(d_$k) v(sign_$k) v(mag_${k}_0) v(mag_${k}_1) v(mag_${k}_2) v(mag_${k}_3)
}

if {[catch {
    trim::start $deck [file join $folder kickback.log] $saved
    trim::condition $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)
    lassign [trim::search $all] found fused

    # the slices share the input pair, so one at a time
    foreach k $measured {
        set at_found [trim::thresholds [dict create $k {vinp vinn}] [dict create $k [trim::ideal $k]]]
        set code [dict get $found $k]
        set neighbour [expr {$code == 15 ? 14 : $code + 1}]
        trim::set_fuse $k $neighbour
        set at_neighbour [trim::thresholds [dict create $k {vinp vinn}] [dict create $k [expr {[dict get $at_found $k] + 2e-3 * ($neighbour - $code)}]]]
        trim::set_fuse $k $code
        dict set error $k [expr {[dict get $at_found $k] - [trim::ideal $k]}]
        dict set step $k [expr {abs([dict get $at_neighbour $k] - [dict get $at_found $k])}]
    }
    trim::stop
} message]} {
    fail $message
}

foreach k $measured {
    set shift [expr {abs([dict get $error $k]) - [dict get $step $k] / 2}]
    puts [format "found_code_%d = %d" $k [dict get $found $k]]
    puts [format "fused_code_%d = %d" $k [dict get $fused $k]]
    puts [format "normal_error_%d_mv = %.3f" $k [expr {1e3 * [dict get $error $k]}]]
    puts [format "step_%d_mv = %.3f" $k [expr {1e3 * [dict get $step $k]}]]
    puts [format "mode_shift_least_%d_mv = %.3f" $k [expr {1e3 * max(0.0, $shift)}]]
}
