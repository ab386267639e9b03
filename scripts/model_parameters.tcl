package require Tcl 8.6
package provide vanflash::model_parameters 1.0

namespace eval model {
    variable slices {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable overdrives_mv {1 3 10 30 100}
    variable lsb_mv 40.0
}

# every name of the parameter file, in the order written
proc model::parameter_names {} {
    variable slices
    variable overdrives_mv
    set names {vrefp_source_v vrefn_source_v end_ohm}
    for {set j 1} {$j <= 16} {incr j} {
        lappend names segment_ohm_$j
    }
    foreach k $slices {
        lappend names offset_mv_$k step_mv_$k noise_mv_$k memory_mv_$k share_mv_$k
    }
    for {set i 1} {$i <= [llength $overdrives_mv]} {incr i} {
        lappend names overdrive_mv_$i
    }
    foreach k $slices {
        for {set i 1} {$i <= [llength $overdrives_mv]} {incr i} {
            lappend names delay_ns_${k}_$i
        }
    }
    return $names
}

# a plain decimal number, as the model reads it
proc model::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc model::write_parameters {path values {notes {}}} {
    set names [parameter_names]
    foreach name [dict keys $values] {
        if {$name ni $names} {
            error "model: no parameter is named $name"
        }
    }
    set lines {}
    foreach note $notes {
        lappend lines "# $note"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model: $name is '$value', not a number"
        }
        lappend lines [format "%s %.6g" $name $value]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "model: no parameter file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names [parameter_names]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        if {[catch {llength $line} count] || $count == 0} {
            if {[string trim $line] eq ""} {
                continue
            }
            error "model: $path line $number is garbled"
        }
        if {$count != 2} {
            error "model: $path line $number is not one name and one value"
        }
        lassign $line name value
        if {$name ni $names} {
            error "model: $path line $number has the unknown name $name"
        }
        if {[dict exists $values $name]} {
            error "model: $path line $number gives $name a second time"
        }
        if {![is_number $value]} {
            error "model: $path line $number gives $name the value $value, which is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: $path gives no value for $name"
        }
    }
    return $values
}

# a figure of slice k from the figures of slices 1, 8 and 15, linear in the distance from the centre
proc model::interpolate {k measured} {
    foreach held {1 8 15} {
        if {![dict exists $measured $held]} {
            error "model: no figure of slice $held to interpolate from"
        }
    }
    if {$k < 1 || $k > 15 || $k != int($k)} {
        error "model: no slice $k"
    }
    set outer [expr {$k < 8 ? 1 : 15}]
    set share [expr {abs($k - 8) / 7.0}]
    expr {[dict get $measured 8] + $share * ([dict get $measured $outer] - [dict get $measured 8])}
}

# ladder segments and end resistance from an operating point: the source and pin voltages at
# both ends, the fifteen taps from t1 up, and the current through the ladder
proc model::ladder_values {vrefp_source vrefn_source vrefp vrefn taps current} {
    if {[llength $taps] != 15} {
        error "model: the ladder needs 15 taps, not [llength $taps]"
    }
    if {$current <= 0} {
        error "model: the ladder current $current A is not positive"
    }
    set values [dict create vrefp_source_v $vrefp_source vrefn_source_v $vrefn_source \
        end_ohm [expr {(($vrefp_source - $vrefp) + ($vrefn - $vrefn_source)) / (2.0 * $current)}]]
    set nodes [list $vrefn {*}$taps $vrefp]
    for {set j 1} {$j <= 16} {incr j} {
        set ohm [expr {([lindex $nodes $j] - [lindex $nodes $j-1]) / $current}]
        if {$ohm <= 0} {
            error "model: segment $j reads $ohm ohm"
        }
        dict set values segment_ohm_$j $ohm
    }
    return $values
}

# tap voltages t0 (the vrefn end) to t16, as the model computes them
proc model::taps {values} {
    set total [expr {2.0 * [dict get $values end_ohm]}]
    for {set j 1} {$j <= 16} {incr j} {
        set total [expr {$total + [dict get $values segment_ohm_$j]}]
    }
    set current [expr {([dict get $values vrefp_source_v] - [dict get $values vrefn_source_v]) / $total}]
    set taps [list [expr {[dict get $values vrefn_source_v] + $current * [dict get $values end_ohm]}]]
    for {set j 1} {$j <= 16} {incr j} {
        lappend taps [expr {[lindex $taps end] + $current * [dict get $values segment_ohm_$j]}]
    }
    return $taps
}

# the tap difference of slice k in mV
proc model::tap_difference_mv {values k} {
    set taps [taps $values]
    expr {1e3 * ([lindex $taps $k] - [lindex $taps [expr {16 - $k}]])}
}

# largest |DNL| in LSB of thresholds given for slices 1 to 15 in mV; the fourteen inner codes
# lie between neighbouring thresholds
proc model::dnl {thresholds_mv {lsb 40.0}} {
    if {[llength $thresholds_mv] != 15} {
        error "model: DNL needs 15 thresholds, not [llength $thresholds_mv]"
    }
    foreach value $thresholds_mv {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model: threshold '$value' is not a number"
        }
    }
    set widths {}
    for {set k 1} {$k < 15} {incr k} {
        lappend widths [expr {([lindex $thresholds_mv $k] - [lindex $thresholds_mv $k-1]) / $lsb - 1.0}]
    }
    return $widths
}

proc model::worst_dnl {thresholds_mv {lsb 40.0}} {
    set worst 0.0
    foreach value [dnl $thresholds_mv $lsb] {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
