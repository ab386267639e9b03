#!/usr/bin/env tclsh
# trim_search through the stock ORFS flow, then its route markers and its slack at each corner

namespace eval flow {
    variable corners {slow fast}
    variable delays {max min}
    variable cores 2
}

# the last count of the detailed route, and the markers left in its report
proc flow::route_violations {log_text} {
    set count ""
    set index 0
    foreach line [split $log_text \n] {
        incr index
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
                error "flow: route log line $index is not understood: $line"
            }
        }
    }
    if {$count eq ""} {
        error "flow: the detailed route log has no count of violations"
    }
    return $count
}

proc flow::drc_markers {report_text} {
    set number {-?[0-9]+(\.[0-9]+)?}
    set box "^bbox = \\( $number, $number \\) - \\( $number, $number \\) on Layer \\S+\$"
    set markers 0
    set index 0
    foreach line [split $report_text \n] {
        incr index
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S+} $line]} {
            incr markers
        } elseif {![regexp {^srcs:( \S+)*$} $line] && ![regexp $box $line]} {
            error "flow: route report line $index is not understood: $line"
        }
    }
    return $markers
}

# report_checks output after a line "slack_report CORNER DELAY", one path for each path group
proc flow::parse_slacks {text} {
    variable corners
    variable delays
    set slacks [dict create]
    set section ""
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[regexp {^slack_report (\S+) (\S+)$} $line -> corner delay]} {
            if {$corner ni $corners || $delay ni $delays} {
                error "flow: line $index names an unknown corner or path delay: $line"
            }
            if {[dict exists $slacks "$corner $delay"]} {
                error "flow: the $corner $delay report is given twice"
            }
            set section [list $corner $delay]
            set seen_corner ""
            set seen_delay ""
            dict set slacks "$corner $delay" {}
            continue
        }
        if {$section eq ""} {
            continue
        }
        lassign $section corner delay
        if {[regexp {^\s*No paths found} $line]} {
            error "flow: the $corner $delay report has no path"
        }
        if {[regexp {^Startpoint:} $line]} {
            set seen_corner ""
            set seen_delay ""
        } elseif {[regexp {^Corner: (\S+)$} $line -> seen_corner]} {
        } elseif {[regexp {^Path Type: (\S+)$} $line -> seen_delay]} {
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*([-+]?[0-9]*\.?[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
                error "flow: line $index is not understood: $line"
            }
            if {$seen_corner ne $corner || $seen_delay ne $delay} {
                error "flow: the $corner $delay report shows a path of type '$seen_delay' at corner '$seen_corner'"
            }
            if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value > 0)} {
                error "flow: line $index calls a slack of $value $verdict"
            }
            dict lappend slacks "$corner $delay" $value
        }
    }
    foreach corner $corners {
        foreach delay $delays {
            if {![dict exists $slacks "$corner $delay"] || [llength [dict get $slacks "$corner $delay"]] == 0} {
                error "flow: no $delay slack at the $corner corner"
            }
            dict set slacks "$corner $delay" [tcl::mathfunc::min {*}[dict get $slacks "$corner $delay"]]
        }
    }
    return $slacks
}

# the worst of each path delay over the corners
proc flow::worst_slacks {slacks} {
    variable corners
    set setup {}
    set hold {}
    foreach corner $corners {
        lappend setup [dict get $slacks "$corner max"]
        lappend hold [dict get $slacks "$corner min"]
    }
    list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]
}

proc flow::sta_script {results libraries} {
    variable corners
    variable delays
    set lines [list "define_corners $corners"]
    foreach corner $corners {
        lappend lines "read_liberty -corner $corner [dict get $libraries $corner]"
    }
    lappend lines \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $results 6_final.sdc]"
    foreach corner $corners {
        lappend lines "read_spef -corner $corner [file join $results 6_final.spef]"
    }
    lappend lines "set_propagated_clock \[all_clocks\]"
    foreach corner $corners {
        foreach delay $delays {
            lappend lines \
                "puts \"slack_report $corner $delay\"" \
                "report_checks -corner $corner -path_delay $delay -format full -digits 3"
        }
    }
    join $lines \n
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::main {root folder} {
    variable cores
    global env
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "flow: FLOW_HOME does not name the ORFS flow folder"
    }
    foreach tool {make openroad} {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not installed"
        }
    }
    set work [file join $folder work]
    file delete -force $work
    set log [file join $folder flow.log]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$work NUM_CORES=$cores >& $log} message]} {
        error "flow: the flow stopped, see $log"
    }

    set results [file join $work results ihp-sg13g2 trim_search base]
    set logs [file join $work logs ihp-sg13g2 trim_search base]
    set reports [file join $work reports ihp-sg13g2 trim_search base]
    set violations [route_violations [read_text [file join $logs 5_2_route.log]]]
    set markers [drc_markers [read_text [file join $reports 5_route_drc.rpt]]]
    if {$markers != $violations} {
        error "flow: the route log counts $violations violations and its report $markers"
    }

    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set libraries [dict create \
        slow [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib] \
        fast [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]]
    foreach path [list {*}[dict values $libraries] [file join $results 6_final.odb] \
                      [file join $results 6_final.sdc] [file join $results 6_final.spef]] {
        if {![file readable $path]} {
            error "flow: no file at $path"
        }
    }
    set script [file join $folder slack.tcl]
    set handle [open $script w]
    puts $handle [sta_script $results $libraries]
    close $handle
    set report [file join $folder slack.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $report} message]} {
        error "flow: openroad stopped on $script, see $report"
    }
    lassign [worst_slacks [parse_slacks [read_text $report]]] setup hold

    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "flow: SIGNOFF_DIR is not set"
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::main $root $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
