#!/usr/bin/env tclsh

package require Tcl 8.6

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $datasheet_root scripts measure.tcl]

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}
    variable held {1 8 15}
    variable overdrives {1 3 10 30 100}
    variable plots {offset staircase delay}

    # the specification's delay limit, where the staircase reads each code
    variable read_delay 0.85e-9

    variable colours {1 #1f5fa8 8 #222222 15 #d2691e}
    variable corner_colours {tt #222222 ss_cold #1f5fa8 ff_hot #c0392b}
}

# bench outputs

# figure and note lines only
proc datasheet::read_figures {path} {
    if {![file readable $path]} {
        error "no bench output at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "note:*" $line]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number is not a figure: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path line $number has no number for $name: $value"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number repeats $name"
        }
        dict set figures $name [expr {double($value)}]
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    dict get $figures $name
}

proc datasheet::ideal_mv {k} {
    expr {($k - 8) * 40.0}
}

# samples in order, without gaps
proc datasheet::sample_folders {bench_folder corner} {
    set numbers {}
    foreach folder [glob -nocomplain -types d -directory $bench_folder ${corner}_sample_*] {
        if {![regexp {_sample_(\d+)$} $folder -> number]} {
            error "unexpected sample folder $folder"
        }
        lappend numbers [scan $number %d]
    }
    if {[llength $numbers] == 0} {
        error "no trim runs for $corner in $bench_folder"
    }
    set numbers [lsort -integer $numbers]
    set folders {}
    for {set i 0} {$i < [llength $numbers]} {incr i} {
        if {[lindex $numbers $i] != $i + 1} {
            error "trim sample [expr {$i + 1}] of $corner is missing from $bench_folder"
        }
        lappend folders [file join $bench_folder ${corner}_sample_[expr {$i + 1}]]
    }
    return $folders
}

# offsets from the ideal threshold
proc datasheet::trim_offsets {bench_folder corner} {
    variable held
    set offsets [dict create]
    foreach k $held {
        dict set offsets $k [list {} {}]
    }
    foreach folder [sample_folders $bench_folder $corner] {
        set path [file join $folder command.log]
        set figures [read_figures $path]
        foreach k $held {
            lassign [dict get $offsets $k] before after
            lappend before [figure $figures offset_${k}_mv $path]
            lappend after [expr {[figure $figures threshold_${k}_mv $path] - [ideal_mv $k]}]
            dict set offsets $k [list $before $after]
        }
    }
    return $offsets
}

proc datasheet::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least two values, not $count"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst
}

# staircase deck

proc datasheet::read_deck {path} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return $text
}

proc datasheet::deck_vdd {text path} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd] || ![string is double -strict $vdd]} {
        error "$path sets no vdd"
    }
    return $vdd
}

proc datasheet::deck_columns {text path} {
    if {![regexp -line {^\s*wrdata\s+codes\.txt\s+(.*)$} $text -> vectors]} {
        error "$path writes no codes.txt"
    }
    set columns [dict create]
    set index 1
    foreach vector $vectors {
        if {![regexp {^v\((.+)\)$} $vector -> node]} {
            error "$path writes an unexpected vector $vector"
        }
        dict set columns $node $index
        incr index
    }
    return $columns
}

# first mid-rise and period
proc datasheet::deck_clock {text path} {
    if {![regexp -line {^vclock\s+\S+\s+\S+\s+pulse\(([^)]*)\)} $text -> arguments]} {
        error "$path has no vclock pulse"
    }
    set values {}
    foreach word [lrange $arguments 2 end] {
        lappend values [spice_number $word $path]
    }
    if {[llength $values] != 5} {
        error "$path has a vclock pulse without delay, edges, width and period"
    }
    lassign $values delay rise fall width period
    if {$period <= 0} {
        error "$path has a clock period of $period"
    }
    list [expr {$delay + $rise / 2.0}] $period
}

proc datasheet::spice_number {word path} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnumk]?)$} $word -> mantissa unit] || ![string is double -strict $mantissa]} {
        error "$path has an unreadable number $word"
    }
    set scale 1.0
    if {$unit ne ""} {
        set scale [dict get $scales [string tolower $unit]]
    }
    expr {$mantissa * $scale}
}

# a bit between levels or a bubble reads as x
proc datasheet::read_code {d db vdd} {
    set bits {}
    foreach high $d low $db {
        set level [measure::level $high $vdd]
        set complement [measure::level $low $vdd]
        if {$level eq "x" || $complement eq "x" || $level == $complement} {
            return x
        }
        lappend bits $level
    }
    if {[catch {measure::thermometer $bits} code]} {
        return x
    }
    return $code
}

# edge, input and code of each cycle
proc datasheet::staircase {run_folder} {
    variable read_delay
    set deck_path [file join $run_folder run.sp]
    set text [read_deck $deck_path]
    set vdd [deck_vdd $text $deck_path]
    set columns [deck_columns $text $deck_path]
    lassign [deck_clock $text $deck_path] first_edge period
    set needed {xdut.inp8 xdut.inn8}
    for {set k 1} {$k <= 15} {incr k} {
        lappend needed d$k db$k
    }
    foreach node $needed {
        if {![dict exists $columns $node]} {
            error "$deck_path writes no v($node)"
        }
    }

    set rows [measure::read_table [file join $run_folder codes.txt] [expr {[dict size $columns] + 1}]]
    set times [measure::column $rows 0]
    set plus [measure::column $rows [dict get $columns xdut.inp8]]
    set minus [measure::column $rows [dict get $columns xdut.inn8]]
    set d_columns {}
    set db_columns {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend d_columns [measure::column $rows [dict get $columns d$k]]
        lappend db_columns [measure::column $rows [dict get $columns db$k]]
    }

    set cycles {}
    set end [lindex $times end]
    for {set cycle 0} {$cycle < 10000} {incr cycle} {
        set edge [expr {$first_edge + $cycle * $period}]
        set at [expr {$edge + $read_delay}]
        if {$at > $end} {
            break
        }
        set input [expr {[measure::value_at $times $plus $edge] - [measure::value_at $times $minus $edge]}]
        set d [lmap values $d_columns {measure::value_at $times $values $at}]
        set db [lmap values $db_columns {measure::value_at $times $values $at}]
        lappend cycles [list [expr {1e9 * $edge}] [expr {1e3 * $input}] [read_code $d $db $vdd]]
    }
    if {[llength $cycles] == 0} {
        error "[file join $run_folder codes.txt] ends before the first reading"
    }
    if {$cycle == 10000} {
        error "[file join $run_folder codes.txt] runs beyond 10000 clock cycles"
    }
    return $cycles
}

proc datasheet::code_centre_mv {code} {
    expr {($code - 7.5) * 40.0}
}

# delay table by slice
proc datasheet::delay_table {path} {
    variable held
    variable overdrives
    set figures [read_figures $path]
    set table [dict create]
    dict for {name value} $figures {
        if {[regexp {^delay_(\d+)_([0-9.]+)mv_ns$} $name -> k overdrive]} {
            if {![string is double -strict $overdrive]} {
                error "$path has an unreadable overdrive in $name"
            }
            if {$value <= 0} {
                error "$path gives $name as $value"
            }
            dict set table [scan $k %d] [expr {double($overdrive)}] $value
        }
    }
    set result [dict create]
    foreach k $held {
        set points {}
        foreach overdrive $overdrives {
            if {![dict exists $table $k [expr {double($overdrive)}]]} {
                error "$path has no delay_${k}_${overdrive}mv_ns"
            }
            lappend points [list $overdrive [dict get $table $k [expr {double($overdrive)}]]]
        }
        dict set result $k $points
    }
    return $result
}

# axes

# ticks at 1, 2 or 5 a decade
proc datasheet::nice_axis {low high {ticks 6}} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $high < $low} {
        error "no axis from $low to $high"
    }
    if {$high == $low} {
        set margin [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $margin}]
        set high [expr {$high + $margin}]
    }
    set rough [expr {($high - $low) / double($ticks)}]
    set power [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $rough} {
            break
        }
    }
    set start [expr {floor($low / $step + 1e-9) * $step}]
    set end [expr {ceil($high / $step - 1e-9) * $step}]
    list $start $end $step
}

proc datasheet::decades {low high} {
    if {$low <= 0 || $high < $low} {
        error "no logarithmic axis from $low to $high"
    }
    list [expr {10.0 ** floor(log10($low) + 1e-9)}] [expr {10.0 ** ceil(log10($high) - 1e-9)}]
}

proc datasheet::scale {value low high pixel_low pixel_high {logarithmic 0}} {
    if {$logarithmic} {
        if {$value <= 0 || $low <= 0} {
            error "no logarithmic position for $value"
        }
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    if {$high == $low} {
        error "empty axis at $low"
    }
    expr {$pixel_low + ($value - $low) * ($pixel_high - $pixel_low) / double($high - $low)}
}

proc datasheet::label {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# drawing, as ImageMagick draw primitives

proc datasheet::point {x y} {
    format %.1f,%.1f $x $y
}

proc datasheet::text {x y string {anchor start} {colour black}} {
    set string [string map {' \\'} $string]
    list "fill $colour" "stroke none" "text-anchor $anchor" "text [point $x $y] '$string'"
}

proc datasheet::begin {width height} {
    list "viewbox 0 0 $width $height" "fill white" "stroke none" "rectangle 0,0 $width,$height" \
        "font DejaVu-Sans" "font-size 11" "stroke-width 1"
}

# an x step of 0 draws decades
proc datasheet::axes {frame x y x_title y_title {title ""}} {
    lassign $frame left top right bottom
    lassign $x x_low x_high x_step
    lassign $y y_low y_high y_step
    set lines [list "fill none" "stroke black" "rectangle [point $left $top] [point $right $bottom]"]

    set x_ticks {}
    if {$x_step == 0} {
        for {set value $x_low} {$value <= $x_high * 1.0001} {set value [expr {$value * 10}]} {
            lappend x_ticks $value
        }
    } else {
        for {set i 0} {$x_low + $i * $x_step <= $x_high + $x_step * 1e-6} {incr i} {
            lappend x_ticks [expr {$x_low + $i * $x_step}]
        }
    }
    foreach value $x_ticks {
        set px [scale $value $x_low $x_high $left $right [expr {$x_step == 0}]]
        lappend lines "fill none" "stroke black" "line [point $px $bottom] [point $px [expr {$bottom - 4}]]"
        lappend lines {*}[text $px [expr {$bottom + 13}] [label $value] middle]
    }
    for {set i 0} {$y_low + $i * $y_step <= $y_high + $y_step * 1e-6} {incr i} {
        set value [expr {$y_low + $i * $y_step}]
        set py [scale $value $y_low $y_high $bottom $top]
        lappend lines "fill none" "stroke black" "line [point $left $py] [point [expr {$left + 4}] $py]"
        lappend lines {*}[text [expr {$left - 4}] [expr {$py + 4}] [label $value] end]
    }

    lappend lines {*}[text [expr {($left + $right) / 2.0}] [expr {$bottom + 28}] $x_title middle]
    lappend lines "push graphic-context" "translate [point [expr {$left - 34}] [expr {($top + $bottom) / 2.0}]]" \
        "rotate -90" {*}[text 0 0 $y_title middle] "pop graphic-context"
    if {$title ne ""} {
        lappend lines {*}[text [expr {($left + $right) / 2.0}] [expr {$top - 6}] $title middle]
    }
    return $lines
}

proc datasheet::polyline {points colour {width 1} {dashed 0}} {
    if {[llength $points] < 4} {
        return {}
    }
    set coordinates {}
    foreach {x y} $points {
        lappend coordinates [point $x $y]
    }
    set lines [list "fill none" "stroke $colour" "stroke-width $width"]
    if {$dashed} {
        lappend lines "stroke-dasharray 4 3"
    }
    lappend lines "polyline [join $coordinates { }]" "stroke-dasharray none" "stroke-width 1"
    return $lines
}

proc datasheet::marker {shape x y colour} {
    switch -- $shape {
        circle {
            list "fill white" "stroke $colour" "circle [point $x $y] [point [expr {$x + 3}] $y]"
        }
        square {
            list "fill $colour" "stroke $colour" "rectangle [point [expr {$x - 2}] [expr {$y - 2}]] [point [expr {$x + 2}] [expr {$y + 2}]]"
        }
        cross {
            list "fill none" "stroke $colour" "stroke-width 1.5" \
                "line [point [expr {$x - 4}] [expr {$y - 4}]] [point [expr {$x + 4}] [expr {$y + 4}]]" \
                "line [point [expr {$x - 4}] [expr {$y + 4}]] [point [expr {$x + 4}] [expr {$y - 4}]]" \
                "stroke-width 1"
        }
        default {
            error "no marker $shape"
        }
    }
}

# legend entries
proc datasheet::legend {x y entries} {
    set lines {}
    foreach entry $entries {
        lassign $entry kind colour string
        switch -- $kind {
            line {
                lappend lines {*}[polyline [list $x [expr {$y - 4}] [expr {$x + 16}] [expr {$y - 4}]] $colour 1.5]
            }
            dashed {
                lappend lines {*}[polyline [list $x [expr {$y - 4}] [expr {$x + 16}] [expr {$y - 4}]] $colour 1 1]
            }
            default {
                lappend lines {*}[marker $kind [expr {$x + 8}] [expr {$y - 4}] $colour]
            }
        }
        lappend lines {*}[text [expr {$x + 22}] $y $string]
        set x [expr {$x + 36 + 6 * [string length $string]}]
    }
    return $lines
}

# plots

proc datasheet::offset_plot {offsets} {
    variable corners
    variable held
    variable colours
    set largest 4.0
    foreach corner $corners {
        dict for {k pair} [dict get $offsets $corner] {
            foreach value [concat {*}$pair] {
                set largest [expr {max($largest, abs($value))}]
            }
        }
    }
    lassign [nice_axis [expr {-$largest}] $largest 6] y_low y_high y_step
    set samples [llength [lindex [dict get $offsets tt [lindex $held 0]] 0]]
    lassign [nice_axis 0 $samples 4] x_low x_high x_step

    set width 900
    set height 330
    set lines [begin $width $height]
    for {set i 0} {$i < [llength $corners]} {incr i} {
        set corner [lindex $corners $i]
        set left [expr {70 + $i * 280}]
        set frame [list $left 30 [expr {$left + 250}] 260]
        lassign $frame frame_left top right bottom
        lappend lines {*}[axes $frame [list $x_low $x_high $x_step] [list $y_low $y_high $y_step] \
            "mismatch sample" [expr {$i == 0 ? "threshold - ideal (mV)" : ""}] $corner]
        foreach limit {-4 4} {
            set py [scale $limit $y_low $y_high $bottom $top]
            lappend lines {*}[polyline [list $frame_left $py $right $py] #888888 1 1]
        }
        foreach k $held {
            lassign [dict get $offsets $corner $k] before after
            set colour [dict get $colours $k]
            set sample 1
            foreach untrimmed $before trimmed $after {
                set px [scale [expr {$sample + ($k - 8) / 40.0}] $x_low $x_high $frame_left $right]
                lappend lines {*}[marker circle $px [scale $untrimmed $y_low $y_high $bottom $top] $colour]
                lappend lines {*}[marker square $px [scale $trimmed $y_low $y_high $bottom $top] $colour]
                incr sample
            }
        }
    }
    set entries {}
    foreach k $held {
        lappend entries [list square [dict get $colours $k] "slice $k"]
    }
    lappend entries {circle #222222 "before trim"} {square #222222 "after trim"} {dashed #888888 "±4 mV limit"}
    lappend lines {*}[legend 70 320 $entries]
    return $lines
}

proc datasheet::staircase_plot {staircases} {
    variable corners
    variable read_delay
    set width 720
    set height 560
    set lines [begin $width $height]
    set end 0.0
    foreach corner $corners {
        set end [expr {max($end, [lindex [dict get $staircases $corner] end 0] + 2.0)}]
    }
    lassign [nice_axis 0 $end 7] x_low x_high x_step
    set y [list -400 400 200]
    set lag [expr {1e9 * $read_delay}]
    for {set i 0} {$i < [llength $corners]} {incr i} {
        set corner [lindex $corners $i]
        set cycles [dict get $staircases $corner]
        set top [expr {30 + $i * 165}]
        set frame [list 80 $top 700 [expr {$top + 125}]]
        lassign $frame left top right bottom
        set x_title [expr {$i == [llength $corners] - 1 ? "time (ns)" : ""}]
        lappend lines {*}[axes $frame [list $x_low $x_high $x_step] $y $x_title "mV" $corner]

        set input {}
        set output {}
        set misses {}
        set period [expr {[llength $cycles] > 1 ? [lindex $cycles 1 0] - [lindex $cycles 0 0] : 2.0}]
        foreach cycle $cycles {
            lassign $cycle edge volts code
            set py [scale $volts -400 400 $bottom $top]
            lappend input [scale $edge $x_low $x_high $left $right] $py \
                [scale [expr {$edge + $period}] $x_low $x_high $left $right] $py
            set from [scale [expr {$edge + $lag}] $x_low $x_high $left $right]
            if {$code eq "x"} {
                lappend misses $from $py
                lappend lines {*}[polyline $output #1f5fa8 1.5]
                set output {}
                continue
            }
            set py [scale [code_centre_mv $code] -400 400 $bottom $top]
            lappend output $from $py [scale [expr {$edge + $lag + $period}] $x_low $x_high $left $right] $py
        }
        lappend lines {*}[polyline $input #999999 1]
        lappend lines {*}[polyline $output #1f5fa8 1.5]
        foreach {px py} $misses {
            lappend lines {*}[marker cross $px $py #c0392b]
        }
    }
    lappend lines {*}[legend 80 545 {
        {line #999999 "input at slice 8 at the clock edge"}
        {line #1f5fa8 "code centre, 0.85 ns after the edge"}
        {cross #c0392b "no valid code"}
    }]
    return $lines
}

proc datasheet::delay_plot {tables} {
    variable corners
    variable held
    variable corner_colours
    variable overdrives
    set shortest 1e9
    set longest 0.0
    foreach corner $corners {
        dict for {k points} [dict get $tables $corner] {
            foreach point $points {
                set shortest [expr {min($shortest, [lindex $point 1])}]
                set longest [expr {max($longest, [lindex $point 1])}]
            }
        }
    }
    lassign [nice_axis 0 [expr {max($longest, 0.85)}] 6] y_low y_high y_step
    lassign [decades [tcl::mathfunc::min {*}$overdrives] [tcl::mathfunc::max {*}$overdrives]] x_low x_high

    set width 640
    set height 360
    set lines [begin $width $height]
    set frame {70 20 620 290}
    lassign $frame left top right bottom
    lappend lines {*}[axes $frame [list $x_low $x_high 0] [list $y_low $y_high $y_step] \
        "overdrive (mV)" "clock pin to code (ns)"]
    set py [scale 0.85 $y_low $y_high $bottom $top]
    lappend lines {*}[polyline [list $left $py $right $py] #888888 1 1]
    set shapes {1 circle 8 square 15 cross}
    foreach corner $corners {
        set colour [dict get $corner_colours $corner]
        foreach k $held {
            set points {}
            foreach point [dict get $tables $corner $k] {
                lassign $point overdrive delay
                set px [scale $overdrive $x_low $x_high $left $right 1]
                set py [scale $delay $y_low $y_high $bottom $top]
                lappend points $px $py
                lappend lines {*}[marker [dict get $shapes $k] $px $py $colour]
            }
            lappend lines {*}[polyline $points $colour 1]
        }
    }
    set entries {}
    foreach corner $corners {
        lappend entries [list line [dict get $corner_colours $corner] $corner]
    }
    lappend entries {circle #222222 "slice 1"} {square #222222 "slice 8"} {cross #222222 "slice 15"} \
        {dashed #888888 "0.85 ns limit"}
    lappend lines {*}[legend 40 340 $entries]
    return $lines
}

# all data is read before anything is drawn

proc datasheet::gather {folder requested} {
    variable corners
    variable plots
    set data [dict create]
    foreach plot $requested {
        if {$plot ni $plots} {
            error "unknown plot $plot; the plots are [join $plots {, }]"
        }
    }
    foreach plot $requested {
        set bench [dict get {offset trim staircase staircase delay model} $plot]
        set bench_folder [file join $folder $bench]
        if {![file isdirectory $bench_folder]} {
            error "the $plot plot needs the $bench bench's runs, and $bench_folder does not exist"
        }
        foreach corner $corners {
            switch -- $plot {
                offset {
                    dict set data offset $corner [trim_offsets $bench_folder $corner]
                }
                staircase {
                    set run_folder [file join $bench_folder $corner]
                    if {![file isdirectory $run_folder]} {
                        error "the staircase plot needs $run_folder, which does not exist"
                    }
                    dict set data staircase $corner [staircase $run_folder]
                }
                delay {
                    set path [file join $bench_folder $corner command.log]
                    if {![file exists $path]} {
                        error "the delay plot needs the model bench's run at $corner, and $path does not exist"
                    }
                    dict set data delay $corner [delay_table $path]
                }
            }
        }
    }
    return $data
}

proc datasheet::offset_summary {offsets} {
    variable corners
    variable held
    set lines {}
    foreach corner $corners {
        foreach k $held {
            lassign [dict get $offsets $corner $k] before after
            set untrimmed [statistics $before]
            set trimmed [statistics $after]
            lappend lines [format "%s slice %d: untrimmed mean %+.2f mV, sigma %.2f mV, largest %+.2f mV; trimmed mean %+.2f mV, largest %+.2f mV" \
                $corner $k [dict get $untrimmed mean] [dict get $untrimmed sigma] [dict get $untrimmed worst] \
                [dict get $trimmed mean] [dict get $trimmed worst]]
        }
    }
    return $lines
}

proc datasheet::magick_command {} {
    foreach tool {magick convert} {
        set path [auto_execok $tool]
        if {$path ne ""} {
            return $path
        }
    }
    error "neither magick nor convert (ImageMagick) is installed"
}

# a picture is written beside its target and renamed, so a failed run keeps the old one
proc datasheet::render {lines path} {
    set command [magick_command]
    set draw $path.mvg
    set partial [file rootname $path].partial.png
    set handle [open $draw w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec {*}$command mvg:$draw -colors 32 -strip PNG8:$partial 2>@1} message]} {
        file delete -force $draw $partial
        error "ImageMagick failed on $path: $message"
    }
    file delete $draw
    file rename -force $partial $path
}

proc datasheet::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: datasheet_plots.tcl BUILD_FOLDER OUT_FOLDER ?offset staircase delay?"
    }
    set arguments [lassign $arguments folder out]
    set requested [expr {[llength $arguments] ? $arguments : $datasheet::plots}]
    if {![file isdirectory $folder]} {
        error "no build folder $folder"
    }
    if {![file isdirectory $out]} {
        error "no output folder $out"
    }
    set data [gather $folder $requested]
    magick_command

    foreach plot $requested {
        switch -- $plot {
            offset {
                puts [join [offset_summary [dict get $data offset]] \n]
                render [offset_plot [dict get $data offset]] [file join $out datasheet_offset.png]
            }
            staircase {
                render [staircase_plot [dict get $data staircase]] [file join $out datasheet_staircase.png]
            }
            delay {
                render [delay_plot [dict get $data delay]] [file join $out datasheet_delay.png]
            }
        }
        puts "wrote [file join $out datasheet_$plot.png]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
