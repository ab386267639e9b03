#!/usr/bin/env tclsh
# figures of the noise bench: the first-stage gain at take-over, and the input-referred noise of
# the first stage's integration, the reset noise left on dip and din and the latch, in rss.
# The integration noise is the output current noise weighted by the slice's own window and
# referred by the gain at 1 kHz, since referring the density first would count noise above the
# input pole that a dc decision never sees. The reset noise is referred through the test
# charge's own gain to take-over and the input's, because the feedback regenerates both alike.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# the test charge is read 70 ps after the clock source's edge, once its step is over
set early 70e-12

if {[catch {
    set waves [measure::read_table [file join $folder waves.txt] 17]
    set handle [open [file join $folder probes.txt]]
    set probes {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 4 || [lindex $line 0] ni {gain charge}} {
            error "probes.txt line is garbled: $line"
        }
        lappend probes $line
    }
    close $handle
    foreach part {reset latch} {
        set spectrum($part) [measure::read_table [file join $folder $part.txt] 3]
    }
    foreach slice {1 8 15} {
        set spectrum($slice) [measure::read_table [file join $folder noise$slice.txt] 3]
    }
} message]} {
    fail $message
}
set gain_probes [lsearch -all -inline -index 0 $probes gain]
set charge_probes [lsearch -all -inline -index 0 $probes charge]
if {[llength $gain_probes] != 4 || [llength $charge_probes] != 4} {
    fail "probes.txt needs four gain and four charge probes"
}

# columns: time, clock source, then clk, dip, din, outp and outn of slices 1, 8 and 15
set times [measure::column $waves 0]
set source [measure::column $waves 1]
set column 2
foreach slice {1 8 15} {
    foreach node {clk dip din outp outn} {
        set wave($slice,$node) [measure::column $waves $column]
        incr column
    }
}

# whole reset noise of dip - din, common to the slices since reset isolates the quad
if {[catch {measure::total_noise [measure::column $spectrum(reset) 0] [measure::column $spectrum(reset) 1]} reset_noise]} {
    fail "reset: $reset_noise"
}

puts "note: an estimate from .noise at held operating points, since ngspice has no periodic noise analysis and its devices are silent in transient"
set worst {}
foreach slice {1 8 15} {
    if {[catch {
        # the second and fourth gain probes, each after a preset decision of 0
        set levels {}
        foreach index {1 3} {
            lassign [lindex $gain_probes $index] - start input
            lassign [measure::takeover $times $wave($slice,clk) $wave($slice,outp) $wave($slice,outn) $vdd [expr {$start - 0.3e-9}]] begin take
            lappend levels $input [expr {[measure::value_at $times $wave($slice,din) $take] - [measure::value_at $times $wave($slice,dip) $take]}]
            if {$index == 1} {
                set window [expr {$take - $begin}]
                set decided [measure::decided $times $wave($slice,outp) $wave($slice,outn) $vdd $take]
                set regeneration [expr {$decided - $take}]
            }
        }
        set gain [measure::gain {*}$levels]
        if {$gain <= 0} {
            error "the first stage shows no gain ($gain) at take-over"
        }

        set early_levels {}
        set take_levels {}
        foreach index {1 3} {
            lassign [lindex $charge_probes $index] - start - charge
            lassign [measure::takeover $times $wave($slice,clk) $wave($slice,outp) $wave($slice,outn) $vdd [expr {$start - 0.3e-9}]] begin take
            set at [expr {$start + $early}]
            lappend early_levels $charge [expr {[measure::value_at $times $wave($slice,dip) $at] - [measure::value_at $times $wave($slice,din) $at]}]
            lappend take_levels $charge [expr {[measure::value_at $times $wave($slice,dip) $take] - [measure::value_at $times $wave($slice,din) $take]}]
        }
        set test_gain [expr {[measure::gain {*}$take_levels] / [measure::gain {*}$early_levels]}]
        if {$test_gain <= 0} {
            error "the test charge shows no gain ($test_gain) to take-over"
        }

        lassign [lindex $spectrum($slice) 0] frequency output input
        if {$input <= 0 || $output <= 0} {
            error "no transconductance at $frequency Hz"
        }
        set integration [expr {[measure::integrated_noise [measure::column $spectrum($slice) 0] \
            [measure::column $spectrum($slice) 1] $window] / ($output / $input)}]
        set reset [expr {$reset_noise * $test_gain / $gain}]
        set latch [expr {[measure::integrated_noise [measure::column $spectrum(latch) 0] \
            [measure::column $spectrum(latch) 2] $regeneration] / $gain}]
        set total [expr {sqrt($integration ** 2 + $reset ** 2 + $latch ** 2)}]
    } message]} {
        fail "slice $slice: $message"
    }
    set gains($slice) $gain
    puts [format "window_%d_ps = %.1f" $slice [expr {1e12 * $window}]]
    puts [format "gain_%d = %.3f" $slice $gain]
    puts [format "test_gain_%d = %.3f" $slice $test_gain]
    puts [format "noise_integration_%d_mv = %.4f" $slice [expr {1e3 * $integration}]]
    puts [format "noise_reset_%d_mv = %.4f" $slice [expr {1e3 * $reset}]]
    puts [format "noise_latch_%d_mv = %.4f" $slice [expr {1e3 * $latch}]]
    puts [format "noise_%d_mv = %.4f" $slice [expr {1e3 * $total}]]
    lappend worst $total
    set noise($slice) $total
}

puts [format "reset_noise_mv = %.4f" [expr {1e3 * $reset_noise}]]
puts [format "gain_centre = %.3f" $gains(8)]
puts [format "gain_outer = %.3f" [expr {min($gains(1), $gains(15))}]]
puts [format "noise_mv = %.4f" [expr {1e3 * [lindex [measure::worst $worst] 0]}]]
puts [format "noise_centre_mv = %.4f" [expr {1e3 * $noise(8)}]]
