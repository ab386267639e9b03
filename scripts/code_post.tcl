#!/usr/bin/env tclsh
# figures of the staircase and conversion benches, from the tables their deck wrote

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts walk.tcl]

proc fail {message} {
    puts stderr "code_post: $message"
    exit 1
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {staircase conversion}} {
    fail "usage: code_post.tcl staircase|conversion"
}
set kind [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# two cycles after the clock starts, as in the sequence
set first_rise 5.025e-9
set period 2e-9
set decision_limit 0.85e-9

if {[catch {
    set handle [open [file join $root tests cases $kind.codes]]
    set expected [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    set rows [measure::read_table [file join $folder codes.txt] 38]
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
} message]} {
    fail $message
}
set times [measure::column $rows 0]

# d1..d15 in columns 1 to 15, db1..db15 in 16 to 30, then inp and inn of slices 1, 8 and 15
# and the gate boost of slice 8's mux
# a cycle's code is read when the decision limit has passed and again at the next rising edge
set observed {}
set samples {}
for {set cycle 0} {$cycle < [llength $expected]} {incr cycle} {
    set edge [expr {$first_rise + $cycle * $period}]
    foreach at [list [expr {$edge + $decision_limit}] [expr {$edge + $period}]] {
        set bits {}
        for {set k 1} {$k <= 15} {incr k} {
            set d [measure::level [measure::value_at $times [measure::column $rows $k] $at] $vdd]
            set db [measure::level [measure::value_at $times [measure::column $rows [expr {$k + 15}]] $at] $vdd]
            if {$d eq "x" || $db eq "x" || $d == $db} {
                lappend bits x
            } else {
                lappend bits $d
            }
        }
        lappend observed $bits
        lappend samples [lindex $expected $cycle]
    }
}
set result [measure::code_errors $samples $observed]

# R4: the comparator inputs against the level at each rising edge
set errors {}
for {set cycle 0} {$cycle < [llength $expected]} {incr cycle} {
    set at [expr {$first_rise + $cycle * $period}]
    set ideal [walk::centre_volts [lindex $expected $cycle]]
    foreach column {31 33 35} {
        set plus [measure::value_at $times [measure::column $rows $column] $at]
        set minus [measure::value_at $times [measure::column $rows [expr {$column + 1}]] $at]
        lappend errors [expr {$plus - $minus - $ideal}]
    }
}
lassign [measure::worst $errors] input_error

# a cycle is wrong if either of its two readings is wrong
set wrong_cycles [lsort -unique -integer [lmap sample [dict get $result wrong] {expr {$sample / 2}}]]
puts "code_errors = [llength $wrong_cycles]"
puts "bubbles = [dict get $result bubbles]"
puts "invalid_levels = [dict get $result invalid]"
puts "note: the largest input error is [format %+.3f [expr {1e3 * $input_error}]] mV"
puts "input_error_mv = [format %.3f [expr {1e3 * abs($input_error)}]]"

# the gate boost over the judged cycles, against the gate stress limit
set boost [measure::column $rows 37]
set judged [lmap time $times value $boost {expr {$time >= $first_rise ? $value : [continue]}}]
puts "boost_max_v = [format %.4f [tcl::mathfunc::max {*}$judged]]"
puts "boost_min_v = [format %.4f [tcl::mathfunc::min {*}$judged]]"

# supply and ladder currents, both counted at vdd; ngspice gives a source's current into its + node
if {$kind eq "conversion"} {
    foreach name {supply_current ladder_current} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name]} {
            fail "the deck's log holds no $name"
        }
    }
    set supply [expr {-$supply_current}]
    set ladder [expr {-$ladder_current}]
    if {[catch {measure::power $vdd [list $supply $ladder]} power]} {
        fail $power
    }
    puts "power_mw = [format %.4f [expr {1e3 * $power}]]"
}
