#!/usr/bin/env tclsh
# figures of the noise bench: the first stage's output noise weighted by each slice's own
# integration window from 1 kHz up, referred to the input by the gain at 1 kHz. Referring the
# density first would count noise above the input pole, which a dc decision never sees.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set handle [open [file join $folder windows.txt]]
    set windows [read $handle]
    close $handle
    foreach slice {8 15} {
        if {![regexp "window$slice (\\S+) mean$slice (\\S+)" $windows -> window($slice) mean($slice)]} {
            error "windows.txt holds no window for slice $slice"
        }
        if {![string is double -strict $window($slice)] || $window($slice) <= 0 || $window($slice) > 1e-9} {
            error "slice $slice has no integration window within the half cycle: $window($slice)"
        }
        set rows [measure::read_table [file join $folder noise$slice.txt] 3]
        lassign [lindex $rows 0] frequency output input
        if {$input <= 0 || $output <= 0} {
            error "slice $slice has no gain at $frequency Hz"
        }
        set gain [expr {$output / $input}]
        set sigma($slice) [expr {[measure::integrated_noise [measure::column $rows 0] [measure::column $rows 1] $window($slice)] / $gain}]
    }
} message]} {
    fail $message
}

puts "note: an estimate from .noise at a held operating point, since ngspice has no periodic noise analysis and its devices are silent in transient"
foreach slice {8 15} {
    puts [format "window_%d_ps = %.1f" $slice [expr {1e12 * $window($slice)}]]
    puts [format "noise_%d_mv = %.4f" $slice [expr {1e3 * $sigma($slice)}]]
}
puts [format "noise_mv = %.4f" [expr {1e3 * max($sigma(8), $sigma(15))}]]
puts [format "noise_centre_mv = %.4f" [expr {1e3 * $sigma(8)}]]
