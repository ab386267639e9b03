#!/usr/bin/env tclsh
# the trim logic on the model (logic_bench) and its reset test, both in Icarus

namespace eval logic {
    variable number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
}

# lines that vvp itself prints around $finish and $fatal
proc logic::simulator_line {line} {
    expr {[regexp {^\S+:\d+: \$finish called at \d+} $line]
          || [regexp {^FATAL: } $line]
          || [regexp {^\s+Time: \d+\s+Scope: \S+$} $line]}
}

# figures as "name = value", with every other line known or an error
proc logic::parse_output {text source patterns} {
    variable number
    set figures [dict create]
    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp "^(\[a-z_0-9\]+) = ($number)\$" $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "logic: $source line $index gives $name twice"
            }
            dict set figures $name $value
            continue
        }
        set known [simulator_line $line]
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            error "logic: $source line $index is not understood: $line"
        }
        lappend lines $line
    }
    list $figures $lines
}

proc logic::parse_bench {text status} {
    lassign [parse_output $text logic_bench {{^check \S+: \d+ of \d+ failed( \(.*\))?$}
        {^check \S+: (missed|met), listed and not counted \(.*\)$} {^note: }}] figures lines
    if {![dict exists $figures failures]} {
        error "logic: logic_bench ended without its failures line[fatal_message $lines]"
    }
    set failures [dict get $figures failures]
    if {![string is integer -strict $failures] || $failures < 0} {
        error "logic: logic_bench gives failures = $failures"
    }
    set counted 0
    set checks 0
    foreach line $lines {
        if {[regexp {^check \S+: (\d+) of (\d+) failed} $line -> misses trials]} {
            if {$misses > $trials} {
                error "logic: logic_bench counts more failures than trials: $line"
            }
            incr counted $misses
            incr checks
        }
    }
    if {$checks == 0} {
        error "logic: logic_bench printed no check"
    }

    # cases known to miss are printed and counted apart
    if {![dict exists $figures listed_misses]} {
        error "logic: logic_bench ended without its listed_misses line"
    }
    set listed [llength [lsearch -all -regexp $lines {^check \S+: missed, listed}]]
    if {$listed != [dict get $figures listed_misses]} {
        error "logic: logic_bench lists $listed missed cases, its listed_misses line [dict get $figures listed_misses]"
    }
    if {$counted != $failures} {
        error "logic: logic_bench's checks add up to $counted failures, its last line to $failures"
    }
    if {($status == 0) != ($failures == 0)} {
        error "logic: logic_bench exited with $status after $failures failures"
    }
    return $figures
}

proc logic::parse_reset {text status held} {
    lassign [parse_output $text "reset_test at $held" {{^inputs held at [01], \d+ of \d+ outputs unknown before reset$}}] figures lines
    if {![dict exists $figures reset_unknowns]} {
        error "logic: reset_test at $held ended without its reset_unknowns line[fatal_message $lines]"
    }
    set unknowns [dict get $figures reset_unknowns]
    if {![string is integer -strict $unknowns] || $unknowns < 0} {
        error "logic: reset_test at $held gives reset_unknowns = $unknowns"
    }
    if {[lsearch -regexp $lines "^inputs held at $held, "] < 0} {
        error "logic: reset_test did not run with its inputs held at $held"
    }
    if {($status == 0) != ($unknowns == 0)} {
        error "logic: reset_test at $held exited with $status after $unknowns unknown outputs"
    }
    return $unknowns
}

proc logic::fatal_message {lines} {
    set fatal [lsearch -inline -regexp $lines {^FATAL: }]
    expr {$fatal eq "" ? "" : " ($fatal)"}
}

# output and exit status of a program that may end non-zero with a result
proc logic::run {log args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "logic: [lindex $args 0] failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $log w]
    puts $handle $output
    close $handle
    list $output $status
}

proc logic::main {root folder} {
    set model [file join $root model vanflash_model.sv]
    set search [file join $root rtl trim_search.sv]
    set parameters [file join $root tests cases logic_parameters.txt]
    foreach path [list $model $search $parameters [file join $root benches logic_bench.sv] [file join $root benches reset_test.sv]] {
        if {![file readable $path]} {
            error "logic: no file at $path"
        }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: $tool is not installed"
        }
    }

    set bench_image [file join $folder logic_bench.vvp]
    set reset_image [file join $folder reset_test.vvp]
    if {[catch {exec iverilog -g2012 -o $bench_image $model $search [file join $root benches logic_bench.sv] 2>@1} message]} {
        error "logic: logic_bench does not compile: $message"
    }
    if {[catch {exec iverilog -g2012 -o $reset_image $search [file join $root benches reset_test.sv] 2>@1} message]} {
        error "logic: reset_test does not compile: $message"
    }

    lassign [run [file join $folder logic_bench.log] vvp -n $bench_image +model_parameters=$parameters +model_seed=1] text status
    set figures [parse_bench $text $status]
    foreach line [split $text \n] {
        if {[string match "check *" $line]} {
            puts $line
        }
    }

    set unknowns 0
    foreach held {0 1} {
        lassign [run [file join $folder reset_test_$held.log] vvp -n $reset_image +held=$held] text status
        incr unknowns [parse_reset $text $status $held]
    }

    foreach name {vote_error_mv vote_bias_mv search_spread_mv listed_misses} {
        if {![dict exists $figures $name]} {
            error "logic: logic_bench printed no $name"
        }
        puts "$name = [dict get $figures $name]"
    }
    puts "failures = [dict get $figures failures]"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "logic: SIGNOFF_DIR is not set"
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {logic::main $root $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
