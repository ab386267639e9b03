package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_session.tcl]

# a threshold on the bisection's grid ends exactly half the resolution from the result, which
# rounding may put a hair beyond
proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * (1 + 1e-6)}
}

# a stand-in for ngspice: each slice trips at its threshold plus its memory after a 0 and
# less it after a 1, decides once per resume, and reports its d level when printed
namespace eval fake {
    variable thresholds {}
    variable memory {}
    variable plus {}
    variable minus {}
    variable decisions {}
    variable temperature 27
    variable reported {}
    variable drawn {}
}

proc fake::reset {thresholds memory {reported {}}} {
    variable plus [dict create]
    variable minus [dict create]
    variable decisions [dict create]
    set fake::thresholds $thresholds
    set fake::memory $memory
    set fake::reported $reported
    dict for {k threshold} $thresholds {
        dict set plus $k 0.7
        dict set minus $k 0.7
        dict set decisions $k 0
    }
}

proc spice::batch {session commands} {
    set printed {}
    foreach command $commands {
        if {[regexp {^alter vinp_(\w+) dc=(\S+)} $command -> k volts]} {
            dict set fake::plus $k $volts
        } elseif {[regexp {^alter vinn_(\w+) dc=(\S+)} $command -> k volts]} {
            dict set fake::minus $k $volts
        } elseif {[regexp {^option temp=(\S+)} $command -> temperature]} {
            set fake::temperature $temperature
        } elseif {[string match "tran *" $command]} {
            set shown [expr {$fake::reported eq "" ? $fake::temperature : $fake::reported}]
            lappend printed "Doing analysis at TEMP = $shown and TNOM = 27.000000"
        } elseif {$command eq "resume"} {
            dict for {k threshold} $fake::thresholds {
                set previous [dict get $fake::decisions $k]
                set memory [dict get $fake::memory $k]
                set trip [expr {$previous ? $threshold - $memory : $threshold + $memory}]
                set input [expr {[dict get $fake::plus $k] - [dict get $fake::minus $k]}]
                dict set fake::decisions $k [expr {$input > $trip}]
            }
        } elseif {[regexp {^let last_value = v\(d_(\w+)\)} $command -> k]} {
            set level [expr {1.2 * [dict get $fake::decisions $k]}]
        } elseif {$command eq "print last_value"} {
            lappend printed "last_value = $level"
        } elseif {[regexp {^let drawn_value = @n\.xslice_(\w+)\.} $command -> k]} {
            set drawn [dict get $fake::drawn $k]
        } elseif {$command eq "print drawn_value"} {
            lappend printed "drawn_value = $drawn"
        }
    }
    return $printed
}

set trim::session fake

# thresholds

test thresholds-1 {two slices with memory of either sign, each found after a 0} -body {
    fake::reset {a 0.0124 b -0.0031} {a 0.0006 b -0.0004}
    set found [trim::thresholds {a {vinp_a vinn_a} b {vinp_b vinn_b}} {a 0.010 b 0.0} 8e-3 0.25e-3]
    list [close_to [dict get $found a] 0.0130 0.000125] [close_to [dict get $found b] -0.0035 0.000125]
} -result {1 1}

test thresholds-2 {a pair of searches gives both thresholds of each slice} -body {
    fake::reset {a 0.0012 b -0.0020} {a 0.0005 b -0.0003}
    lassign [trim::threshold_pairs {a {vinp_a vinn_a} b {vinp_b vinn_b}} {a 0.0 b 0.0}] zero one
    list [close_to [dict get $zero a] 0.0017 0.000125] [close_to [dict get $one a] 0.0007 0.000125] \
        [close_to [dict get $zero b] -0.0023 0.000125] [close_to [dict get $one b] -0.0017 0.000125]
} -result {1 1 1 1}

test thresholds-3 {a threshold beyond every widening fails} -body {
    fake::reset {a 5.0} {a 0.0}
    trim::thresholds {a {vinp_a vinn_a}} {a 0.0} 8e-3 0.25e-3
} -returnCodes error -match glob -result {*widenings*}

# restarts

test condition-1 {a restart reports the temperature it ran at} -body {
    fake::reset {a 0.0} {a 0.0}
    set trim::fuses [dict create]
    trim::condition 1.08 -40
    set fake::temperature
} -result -40

test condition-2 {a restart left at another temperature fails} -body {
    fake::reset {a 0.0} {a 0.0} 27.000000
    trim::condition 1.08 85
} -returnCodes error -match glob -result {*did not run at 85 C*}

# mismatch draw and deck lines

test worst-1 {the worst error is the largest either side of the ideal, after a 0 or after a 1} -body {
    list [trim::worst_error {1 -0.2765 15 0.2790} {1 -0.2790 15 0.2810}] \
        [trim::worst_error {1 -0.2790 15 0.2755} {1 -0.2775 15 0.2790}] \
        [trim::worst_error {8 0.0 1 -0.2800} {1 -0.2800 8 0.0046}]
} -match glob -result {0.0035* -0.0045* 0.0046*}

test worst-2 {a slice missing from one side, or a threshold that is no number, fails} -body {
    list [catch {trim::worst_error {1 -0.28 15 0.28} {1 -0.28}} message] $message \
        [catch {trim::worst_error {1 -0.28} {1 nan}} message] $message \
        [catch {trim::worst_error {1 -0.28x} {1 -0.28}} message] $message \
        [catch {trim::worst_error {} {}}]
} -result {1 {the thresholds after a 0 and after a 1 hold different or no slices} 1 {slice 1 has no threshold: 'nan'} 1 {slice 1 has no threshold: '-0.28x'} 1}

test lines-5 {the whole quantizer's deck takes the shared input pair through 100 ohm} -body {
    lassign [trim::whole_lines header.spice cells.spice] lines saved
    list [lsearch -all -inline -glob $lines "rin*"] [llength [lsearch -all -inline -glob $lines "xload_d_*"]] [lindex $saved end]
} -result {{{rinp vinp_source vinp 100} {rinn vinn_source vinn 100}} 15 v(d_15)}

test draw-1 {the drawn offsets are read back per device} -body {
    set fake::drawn {1 -3.5e-04 15 2.25e-03}
    trim::draw {{xslice_1.xcomparator.xm1 sg13_lv_nmos} {xslice_15.xcomparator.xm1 sg13_lv_nmos}}
} -result {-3.5e-04 2.25e-03}

test lines-1 {each held slice takes its tap pair through its mux} -body {
    lassign [trim::held_lines header.spice cells.spice {1 15}] lines saved sources
    set muxes [lsearch -all -inline -glob $lines "xmux_*"]
    set slices [lsearch -all -inline -glob $lines "xslice_*"]
    list [lindex $muxes 0] [lrange [lindex $slices 1] 0 4] [dict get $sources 15]
} -result {{xmux_1 vinp_1 vinn_1 t1 t15 trim_en clk_1 inp_1 inn_1 refp_1 refn_1 vdd 0 trim_mux} {xslice_15 inp_15 inn_15 refp_15 refn_15} {vinp_15 vinn_15}}

test lines-2 {wells sit on the held taps alone} -body {
    lassign [trim::held_lines header.spice cells.spice {1 15}] lines
    lmap line [lsearch -all -inline -glob $lines "xwell_*"] {lindex $line 1}
} -result {t1 t15}

test lines-3 {static fuses drive the slice codes of a deck without the logic} -body {
    set lines [trim::fuse_lines {8}]
    list [lindex $lines 0] [lindex $lines 2] [llength $lines]
} -result {{vtrim_en trim_en 0 0} {vfuse_sign_8 sign_8 0 {fuse_sign_8 * vdd}} 7}

test lines-4 {the held slices' deck solves with klu} -body {
    lassign [trim::held_lines header.spice cells.spice {8}] lines
    lsearch -all -inline -glob $lines ".option *"
} -result {{.option reltol=1e-3 klu}}

test gear-1 {gear integration is added to the option line alone} -body {
    trim::gear_lines {{.include header.spice} {.option reltol=1e-3 klu} {vsupply vdd 0 {vdd}}}
} -result {{.include header.spice} {.option reltol=1e-3 klu method=gear} {vsupply vdd 0 {vdd}}}

test gear-2 {deck lines without an option line fail} -body {
    trim::gear_lines {{.include header.spice} {vsupply vdd 0 {vdd}}}
} -returnCodes error -match glob -result {*no .option line*}

test gear-3 {only a time step too small calls for gear} -body {
    list [trim::time_step_failure "spice: doAnalyses: TRAN:  Timestep too small; time = 1.35664e-08, timestep = 2.5e-22: trouble with node \"vrefp\""] \
        [trim::time_step_failure "spice: ngspice ended before the batch was done; see the log"] \
        [trim::time_step_failure ""]
} -result {1 0 0}

cleanupTests
