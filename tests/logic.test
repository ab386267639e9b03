package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches logic.tcl]
source [file join $root flow flow.tcl]

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]

proc case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# logic bench output

test bench-passed {a clean run gives its figures} -body {
    set figures [logic::parse_bench [case logic_bench_passed.txt] 0]
    list [dict get $figures failures] [dict get $figures vote_error_mv] [dict get $figures vote_bias_mv]
} -result {0 0.412 -0.021}

test bench-failed {a failed check is a figure, with vvp ending non-zero} -body {
    dict get [logic::parse_bench [case logic_bench_failed.txt] 1] failures
} -result 1

test bench-failed-exit-zero {failures with a clean exit are refused} -body {
    logic::parse_bench [case logic_bench_failed.txt] 0
} -returnCodes error -match glob -result {*exited with 0 after 1 failures*}

test bench-passed-exit-one {no failure with a failed exit is refused} -body {
    logic::parse_bench [case logic_bench_passed.txt] 1
} -returnCodes error -match glob -result {*exited with 1 after 0 failures*}

test bench-garbled {a cut check line fails} -body {
    logic::parse_bench [case logic_bench_garbled.txt] 0
} -returnCodes error -match glob -result {*line 2 is not understood*}

test bench-crashed {a run that ends without its count fails and names the cause} -body {
    logic::parse_bench [case logic_bench_crashed.txt] 1
} -returnCodes error -match glob -result {*without its failures line*gives no value for step_mv_8*}

test bench-miscounted {checks that do not add up to the last line fail} -body {
    logic::parse_bench [case logic_bench_miscounted.txt] 1
} -returnCodes error -match glob -result {*add up to 3 failures, its last line to 2*}

test bench-listed {a listed miss is printed apart and leaves the count alone} -body {
    set figures [logic::parse_bench [case logic_bench_listed.txt] 0]
    list [dict get $figures failures] [dict get $figures listed_misses] [dict get $figures search_spread_mv] [dict get $figures vote_error_mv]
} -result {0 1 0.942 0.471}

test bench-listed-miscounted {listed misses that do not match their line fail} -body {
    logic::parse_bench [case logic_bench_listed_miscounted.txt] 0
} -returnCodes error -match glob -result {*lists 1 missed cases, its listed_misses line 0*}

test bench-no-listed-line {a run without its listed_misses line fails} -body {
    logic::parse_bench [string map {"listed_misses = 1\n" ""} [case logic_bench_listed.txt]] 0
} -returnCodes error -match glob -result {*without its listed_misses line*}

test bench-empty {no output fails} -body {
    logic::parse_bench "" 0
} -returnCodes error -match glob -result {*without its failures line*}

# reset test output

test reset-clean {no unknown output} -body {
    logic::parse_reset [case reset_test_clean.txt] 0 0
} -result 0

test reset-unknown {unknown outputs are counted, with vvp ending non-zero} -body {
    logic::parse_reset [case reset_test_unknown.txt] 1 1
} -result 3

test reset-other-run {a run with the other inputs is refused} -body {
    logic::parse_reset [case reset_test_clean.txt] 0 1
} -returnCodes error -match glob -result {*did not run with its inputs held at 1*}

test reset-truncated {a run that ends without its count fails} -body {
    logic::parse_reset [case reset_test_truncated.txt] 1 0
} -returnCodes error -match glob -result {*without its reset_unknowns line*}

# the command bench on a broken project

test main-missing-model {a missing model file fails before anything runs} -setup {
    set fake [file join $scratch root]
    foreach folder {rtl benches tests/cases} {
        file mkdir [file join $fake $folder]
    }
} -body {
    file mkdir [file join $scratch run]
    logic::main $fake [file join $scratch run]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*no file at */model/vanflash_model.sv}

test main-compile-error {a bench that does not compile fails} -constraints iverilog -setup {
    set fake [file join $scratch root]
    foreach folder {model rtl benches tests/cases} {
        file mkdir [file join $fake $folder]
    }
    foreach path {rtl/trim_search.sv benches/reset_test.sv tests/cases/logic_parameters.txt} {
        file copy [file join $root $path] [file join $fake $path]
    }
    set handle [open [file join $fake model vanflash_model.sv] w]
    puts $handle "module vanflash_model;\nendmodule"
    close $handle
    set handle [open [file join $fake benches logic_bench.sv] w]
    puts $handle "module logic_bench;\n    initial undeclared = 1;\nendmodule"
    close $handle
} -body {
    file mkdir [file join $scratch run]
    logic::main $fake [file join $scratch run]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*logic_bench does not compile*}

# flow reports

test slack-good {each corner's worst path, setup worst at slow and hold at fast} -body {
    set slacks [flow::parse_slacks [case flow_slack_good.txt]]
    list [dict get $slacks "slow max"] [dict get $slacks "slow min"] [dict get $slacks "fast max"] \
        [dict get $slacks "fast min"] [flow::worst_slacks $slacks]
} -result {0.071 0.290 0.753 0.123 {0.071 0.123}}

test slack-swapped {the corners in the other order give the same figures} -body {
    flow::worst_slacks [flow::parse_slacks [case flow_slack_swapped.txt]]
} -result {0.071 0.123}

test slack-other-corner {setup worst at fast and hold worst at slow} -body {
    flow::worst_slacks [flow::parse_slacks [case flow_slack_other_corner.txt]]
} -result {0.052 0.018}

test slack-violated {a negative slack is kept with its sign} -body {
    flow::worst_slacks [flow::parse_slacks [case flow_slack_violated.txt]]
} -result {-0.120 0.123}

test slack-garbled {a slack that is not a number fails} -body {
    flow::parse_slacks [case flow_slack_garbled.txt]
} -returnCodes error -match glob -result {*line * is not understood*0.29O*}

test slack-missing {a corner's report left out fails} -body {
    flow::parse_slacks [case flow_slack_missing.txt]
} -returnCodes error -result {flow: no min slack at the fast corner}

test slack-wrong-corner {a path from the other corner under a corner's heading fails} -body {
    flow::parse_slacks [case flow_slack_wrong_corner.txt]
} -returnCodes error -match glob -result {*fast min report shows a path of type 'min' at corner 'slow'*}

test slack-no-path {a report without a path fails} -body {
    flow::parse_slacks [case flow_slack_no_path.txt]
} -returnCodes error -result {flow: the fast min report has no path}

test slack-empty {no report fails} -body {
    flow::parse_slacks ""
} -returnCodes error -match glob -result {flow: no * slack at the * corner}

test route-last-count {the last count of the detailed route is taken} -body {
    flow::route_violations [case flow_route.log]
} -result 0

test route-cut {a log without a count fails} -body {
    flow::route_violations [case flow_route_cut.log]
} -returnCodes error -match glob -result {*no count of violations*}

test route-garbled {a count that is not a number fails} -body {
    flow::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result {*line 4 is not understood*}

test drc-clean {an empty route report has no marker} -body {
    flow::drc_markers [case flow_drc_clean.rpt]
} -result 0

test drc-two {two markers are counted} -body {
    flow::drc_markers [case flow_drc_two.rpt]
} -result 2

test drc-garbled {a cut marker fails} -body {
    flow::drc_markers [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 3 is not understood*}

test flow-no-home {the flow without ORFS fails} -setup {
    set saved [array get env FLOW_HOME]
    unset -nocomplain env(FLOW_HOME)
} -body {
    flow::main $root [file join $scratch run]
} -cleanup {
    array set env $saved
} -returnCodes error -result {flow: FLOW_HOME does not name the ORFS flow folder}

cleanupTests
