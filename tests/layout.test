package require tcltest 2.5
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout-test-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root scripts slice_delay_post.tcl]
source $post
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# runs the post on a schedule and waveforms from the cases, as signoff does
proc run_post {schedule waves} {
    global cases post
    set folder [makeDirectory slice_delay_run]
    file copy -force [file join $cases $schedule] [file join $folder schedule.txt]
    file copy -force [file join $cases $waves] [file join $folder waves.txt]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 [info nameofexecutable] $post 2>@1} output]
    removeDirectory slice_delay_run
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# known delays: 0.30 and 0.46 ns at slice 1, 0.60 and 0.20 at slice 8, 0.36 and 0.50 at slice 15

test delay-1 {each delay runs from the pin edge to the later of d and db} -body {
    set events [slice_delay::read_schedule [file join $cases slice_delay_schedule.txt]]
    set waves [measure::read_table [file join $cases slice_delay_waves.txt] 10]
    set result {}
    foreach entry [slice_delay::delays $events $waves 1.2] {
        lassign $entry slice code kind delay late
        lappend result $slice $kind [format %.3f [expr {1e9 * $delay}]]
    }
    set result
} -result {8 1 0.600 1 1 0.300 15 1 0.360 1 -1 0.460 15 -1 0.500 8 -1 0.200}

test delay-2 {the worst delay is printed when it comes first} -body {
    lassign [run_post slice_delay_schedule.txt slice_delay_waves.txt] code output
    list $code [close_to [figure $output delay_ns] 0.600 0.001]
} -result {0 1}

test delay-3 {the worst delay is printed when it comes last} -body {
    lassign [run_post slice_delay_reversed.txt slice_delay_waves.txt] code output
    list $code [close_to [figure $output delay_ns] 0.600 0.001]
} -result {0 1}

test delay-4 {each event is printed under its own name} -body {
    lassign [run_post slice_delay_schedule.txt slice_delay_waves.txt] code output
    list [figure $output delay_1_p_0_rise] [figure $output delay_15_p_0_fall]
} -result {0.3000 0.5000}

# wrong or missing input

test delay-5 {a decision with the wrong sign fails} -body {
    lassign [run_post slice_delay_swapped.txt slice_delay_waves.txt] code output
    list $code [string match {*slice 1 code 0 *wrong level*} $output]
} -result {1 1}

test delay-6 {a decision after the next clock edge counts as the whole cycle} -body {
    lassign [run_post slice_delay_late_schedule.txt slice_delay_late.txt] code output
    list $code [close_to [figure $output delay_ns] 2.000 0.001] [string match {*note: slice 8 code 0: no decision within the cycle*} $output]
} -result {0 1 1}

test delay-7 {a garbled schedule line fails} -body {
    slice_delay::read_schedule [file join $cases slice_delay_garbled.txt]
} -returnCodes error -match glob -result {*garbled*}

test delay-8 {a slice that the waveforms do not hold fails} -body {
    slice_delay::read_schedule [file join $cases slice_delay_unknown.txt]
} -returnCodes error -match glob -result {*no known event*}

test delay-9 {a missing schedule fails} -body {
    slice_delay::read_schedule [file join $cases no_such_schedule.txt]
} -returnCodes error -match glob -result {*no schedule*}

test delay-10 {waveforms with too few columns fail} -body {
    lassign [run_post slice_delay_schedule.txt table_good.txt] code output
    list $code [string match {*columns*} $output]
} -result {1 1}

test delay-11 {an empty schedule fails} -body {
    slice_delay::read_schedule [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*no events*}

test delay-12 {the post fails without its run folder} -body {
    set code [catch {exec env -u SIGNOFF_DIR SIGNOFF_VDD=1.2 [info nameofexecutable] $post 2>@1} output]
    list $code [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

cleanupTests

file delete -force [temporaryDirectory]
