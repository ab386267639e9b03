package require Tcl 8.6
package provide vanflash::model_runs 1.0

set model_runs_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_runs_root scripts model_parameters.tcl]
source [file join $model_runs_root scripts measure.tcl]
source [file join $model_runs_root scripts spice_pipe.tcl]

namespace eval model {
    variable root $model_runs_root
}

# the corner header with the kit's mismatch sections and a fixed seed; the diode library has
# no mismatch section and stays as it is
proc model::mismatch_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "model: seed '$seed' is not a positive integer"
    }
    set lines {}
    set switched 0
    set seeded 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_[a-z]+)\s*$} $line -> head section]} {
            if {![string match *_mismatch $section]} {
                set line "$head${section}_mismatch"
            }
            incr switched
        } elseif {[regexp -nocase {^\.option\s} $line]} {
            if {[regexp -nocase {seed=\S+} $line]} {
                regsub -nocase {seed=\S+} $line "seed=$seed" line
            } else {
                append line " seed=$seed"
            }
            incr seeded
        }
        lappend lines $line
    }
    if {$switched == 0} {
        error "model: the header holds no MOS, resistor or capacitor library to switch to mismatch"
    }
    if {$seeded == 0} {
        lappend lines ".option seed=$seed"
    }
    join $lines \n
}

# ngspice in batch mode on a deck in its own folder; returns what it printed
proc model::batch {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $folder [file tail $deck] $log} message]} {
        error "model: ngspice stopped on [file tail $deck] ($message); see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find} $line]} {
            error "model: [file tail $deck]: $line"
        }
    }
    return [split $text \n]
}

# the ladder alone with the bench's end sources, at the corner's own temperature
proc model::ladder_run {header netlist folder} {
    variable root
    set nodes {vrefp_source vrefn_source vrefp vrefn}
    for {set j 1} {$j <= 15} {incr j} {
        lappend nodes t$j
    }
    set lines [list "vanflash model, ladder alone" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches references.spice]" \
        "xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder" \
        ".control" \
        "op"]
    foreach node $nodes {
        lappend lines "let level_$node = v($node)"
    }
    lappend lines "let ladder_current = -i(vrefp_source)" "let return_current = i(vrefn_source)"
    foreach node $nodes {
        lappend lines "print level_$node"
    }
    lappend lines "print ladder_current return_current" ".endc" ".end"
    set deck [file join $folder ladder.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set found [spice::values [batch $deck]]
    foreach name [list {*}[lmap node $nodes {string cat level_ $node}] ladder_current return_current] {
        if {![dict exists $found $name]} {
            error "model: the ladder run printed no $name"
        }
    }
    set current [dict get $found ladder_current]
    set returned [dict get $found return_current]
    if {abs($current - $returned) > 1e-3 * abs($current)} {
        error "model: the ladder draws $current A at vrefp and returns $returned A at vrefn"
    }
    set taps {}
    for {set j 1} {$j <= 15} {incr j} {
        lappend taps [dict get $found level_t$j]
    }
    ladder_values [dict get $found level_vrefp_source] [dict get $found level_vrefn_source] \
        [dict get $found level_vrefp] [dict get $found level_vrefn] $taps $current
}

# the noise bench's deck behind the corner's header, in a folder of its own, and its post;
# returns k -> input-referred noise in mV rms for slices 1, 8 and 15
proc model::noise_run {header netlist folder} {
    variable root
    file mkdir $folder
    set handle [open [file join $root benches noise.sp] r]
    set source [split [read $handle] \n]
    close $handle
    set lines [list [lindex $source 0] ".include $header" ".include $netlist"]
    foreach line [lrange $source 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        lappend lines $line
    }
    set deck [file join $folder noise.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    batch $deck

    if {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts noise_post.tcl] 2>@1} output]} {
        error "model: the noise post failed: $output"
    }
    set found [spice::values [split $output \n]]
    set noise [dict create]
    foreach k {1 8 15} {
        if {![dict exists $found noise_${k}_mv]} {
            error "model: the noise post printed no noise_${k}_mv"
        }
        dict set noise $k [dict get $found noise_${k}_mv]
    }
    return $noise
}

# a subcircuit's lines as a deck defines it
proc model::subcircuit {path name} {
    if {![file readable $path]} {
        error "model: no deck at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase "^\\.ends\\s+$name\\s*$" $line]} {
                return $lines
            }
        }
    }
    error "model: [file tail $path] holds no whole subcircuit $name"
}

# the clock tree alone, every output loaded by the delay bench's stand-in for a slice's
# clocked devices; returns k -> delay from the clk pin to clk at slice k for slices 1, 8 and 15
proc model::tree_run {header netlist folder} {
    variable root
    set outputs {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend outputs clk$k
    }
    for {set k 1} {$k <= 15} {incr k} {
        lappend outputs clkb$k
    }
    set lines [list "vanflash model, clock tree alone" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice clock_tree.spice]" \
        "vsupply vdd 0 {vdd}" \
        "vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk 100" \
        "xclock clk [join $outputs] vdd 0 clock_tree" \
        {*}[subcircuit [file join $root benches delay.sp] clock_load]]
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "xload_$k clk$k clkb$k vdd clock_load"
    }
    lappend lines ".control" "tran 5p 8n" "let half = v(vdd)\[0\] / 2"
    foreach k {1 8 15} {
        lappend lines "meas tran tree_$k trig v(clk) val=\$&half rise=3 targ v(clk$k) val=\$&half rise=3"
    }
    lappend lines "print tree_1 tree_8 tree_15" ".endc" ".end"
    set deck [file join $folder tree.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set found [spice::values [batch $deck]]
    set delays [dict create]
    foreach k {1 8 15} {
        if {![dict exists $found tree_$k]} {
            error "model: the clock tree run printed no tree_$k"
        }
        set delay [dict get $found tree_$k]
        if {$delay <= 0 || $delay > 0.5e-9} {
            error "model: the clock tree takes $delay s to slice $k"
        }
        dict set delays $k $delay
    }
    return $delays
}

# Icarus

proc model::compile_harness {folder} {
    variable root
    set binary [file join $folder model_harness.vvp]
    set sources [list [file join $root benches model_harness.sv] [file join $root model vanflash_model.sv] \
        [file join $root rtl trim_search.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "model: the harness did not compile: $message"
    }
    return $binary
}

# a harness run; fails on a non-zero exit, a fatal message or a run that did not end
proc model::harness {binary parameters arguments} {
    if {[catch {exec vvp -n $binary +model_parameters=$parameters {*}$arguments 2>@1} output]} {
        error "model: the harness stopped: $output"
    }
    set lines [split $output \n]
    foreach line $lines {
        if {[string match *FATAL* $line] || [string match *ERROR* $line]} {
            error "model: the harness stopped: $line"
        }
    }
    if {[lsearch -exact $lines done] < 0} {
        error "model: the harness did not finish"
    }
    return $lines
}

proc model::harness_thresholds {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^threshold_(\d+)_mv = (\S+)$} $line -> k value]} {
            if {![string is double -strict $value]} {
                error "model: threshold of slice $k is '$value'"
            }
            dict set found $k $value
        }
    }
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {![dict exists $found $k]} {
            error "model: the harness gave no threshold for slice $k"
        }
    }
    return $found
}

# each draw as {codes thresholds}, fifteen of each
proc model::harness_draws {lines expected} {
    set draws {}
    foreach line $lines {
        if {[string match "draw *" $line]} {
            if {[llength $line] != 32} {
                error "model: garbled draw line: $line"
            }
            set codes [lrange $line 2 16]
            set thresholds [lrange $line 17 end]
            foreach code $codes {
                if {![string is integer -strict $code] || abs($code) > 15} {
                    error "model: garbled code in: $line"
                }
            }
            lappend draws [list $codes $thresholds]
        }
    }
    if {[llength $draws] != $expected} {
        error "model: the harness gave [llength $draws] draws, not $expected"
    }
    return $draws
}

# clock pin to code of the slower direction
proc model::slower {rise fall} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model: delay '$value' is not a positive number"
        }
    }
    expr {max($rise, $fall)}
}
