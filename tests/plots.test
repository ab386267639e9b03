package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_plots.tcl]
set cases [file join $root tests cases]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# figures printed by a bench

test figures-1 {figures are read and notes are passed over} -body {
    set figures [datasheet::read_figures [file join $cases plot_trim tt_sample_1 command.log]]
    list [dict get $figures offset_8_mv] [dict get $figures fused_code_15] [dict exists $figures note]
} -result {-4.25 -3.0 0}

test figures-2 {a missing output fails} -body {
    datasheet::read_figures [file join $cases plot_no_such.log]
} -returnCodes error -match glob -result {no bench output at *plot_no_such.log}

test figures-3 {a line that is no figure fails} -body {
    datasheet::read_figures [file join $cases plot_figures_garbled.log]
} -returnCodes error -match glob -result {*line 2 is not a figure: offset_8_mv -4.250}

test figures-4 {a nan fails} -body {
    datasheet::read_figures [file join $cases plot_figures_nan.log]
} -returnCodes error -match glob -result {*line 1 has no number for offset_1_mv: nan}

test figures-5 {a repeated figure fails} -body {
    datasheet::read_figures [file join $cases plot_figures_repeated.log]
} -returnCodes error -match glob -result {*line 2 repeats offset_1_mv}

test figures-6 {notes alone are no output} -body {
    datasheet::read_figures [file join $cases plot_figures_notes.log]
} -returnCodes error -match glob -result {*holds no figures}

# trim offsets

test ideal-1 {ideal thresholds of the held slices} -body {
    list [datasheet::ideal_mv 1] [datasheet::ideal_mv 8] [datasheet::ideal_mv 15]
} -result {-280.0 0.0 280.0}

test offsets-1 {offsets before trim as printed, after trim less the ideal threshold} -body {
    set offsets [datasheet::trim_offsets [file join $cases plot_trim] tt]
    list [rounded [lindex [dict get $offsets 1] 0]] [rounded [lindex [dict get $offsets 1] 1]] \
        [rounded [lindex [dict get $offsets 8] 1]] [rounded [lindex [dict get $offsets 15] 0]] \
        [rounded [lindex [dict get $offsets 15] 1]]
} -result {{-2.250 10.000} {0.625 -1.000} {1.125 -0.500} {6.500 -12.000} {-1.500 2.250}}

test offsets-2 {a corner without runs fails} -body {
    datasheet::trim_offsets [file join $cases plot_trim] ff_hot
} -returnCodes error -match glob -result {no trim runs for ff_hot in *plot_trim}

test offsets-3 {a missing sample fails} -body {
    datasheet::trim_offsets [file join $cases plot_trim_gap] tt
} -returnCodes error -match glob -result {trim sample 2 of tt is missing from *plot_trim_gap}

test offsets-4 {a missing threshold fails} -body {
    datasheet::trim_offsets [file join $cases plot_trim_missing] tt
} -returnCodes error -match glob -result {*command.log has no threshold_8_mv}

test statistics-1 {mean and sample sigma} -body {
    set result [datasheet::statistics {1 2 3 4}]
    list [dict get $result mean] [format %.5f [dict get $result sigma]] [dict get $result worst]
} -result {2.5 1.29099 4}

test statistics-2 {the largest magnitude keeps its sign, in either order} -body {
    list [dict get [datasheet::statistics {-5 3}] worst] [dict get [datasheet::statistics {3 -5}] worst] \
        [dict get [datasheet::statistics {5 -3}] worst] [dict get [datasheet::statistics {-3 5}] worst]
} -result {-5 -5 5 5}

test statistics-3 {a sigma of one value fails} -body {
    datasheet::statistics {2.0}
} -returnCodes error -match glob -result {*at least two values*}

test summary-1 {the printed summary carries the statistics} -body {
    set offsets [datasheet::trim_offsets [file join $cases plot_trim] tt]
    set all [dict create tt $offsets ss_cold $offsets ff_hot $offsets]
    lindex [datasheet::offset_summary $all] 1
} -result {tt slice 8: untrimmed mean -2.00 mV, sigma 3.18 mV, largest -4.25 mV; trimmed mean +0.31 mV, largest +1.12 mV}

# staircase

set deck {title
.param vdd=1.08
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
wrdata codes.txt v(d1) v(d2)
+ v(xdut.inp8)
}

test deck-1 {supply, columns and clock from the deck} -body {
    regsub -all {\n\+} $deck { } text
    list [datasheet::deck_vdd $text deck] [datasheet::deck_columns $text deck] [rounded [datasheet::deck_clock $text deck]]
} -result {1.08 {d1 1 d2 2 xdut.inp8 3} {0.000 0.000}}

test deck-2 {the clock's first mid-rise and period in seconds} -body {
    regsub -all {\n\+} $deck { } text
    lassign [datasheet::deck_clock $text deck] edge period
    list [close_to $edge 1.025e-9 1e-15] [close_to $period 2e-9 1e-15]
} -result {1 1}

test deck-3 {a deck without vdd fails} -body {
    datasheet::deck_vdd "title\nvclock a 0 pulse(0 1 1n 50p 50p 0.95n 2n)\n" deck
} -returnCodes error -result {deck sets no vdd}

test deck-4 {a deck without the table fails} -body {
    datasheet::deck_columns "title\n.param vdd=1.2\n" deck
} -returnCodes error -result {deck writes no codes.txt}

test deck-5 {a clock without a period fails} -body {
    datasheet::deck_clock "vclock a 0 pulse(0 1 1n 50p 50p)\n" deck
} -returnCodes error -match glob -result {*without delay, edges, width and period}

test deck-6 {a garbled clock number fails} -body {
    datasheet::deck_clock "vclock a 0 pulse(0 1 1n 50p 50p 0.95n 2x)\n" deck
} -returnCodes error -result {deck has an unreadable number 2x}

test code-1 {a thermometer code counts its ones} -body {
    list [datasheet::read_code {1.2 1.2 1.2 0 0} {0 0 0 1.2 1.2} 1.2] [datasheet::read_code {0 0 0 0 0} {1.2 1.2 1.2 1.2 1.2} 1.2]
} -result {3 0}

test code-2 {a bubble, a bit between levels or equal outputs give no code} -body {
    list [datasheet::read_code {1.2 0 1.2} {0 1.2 0} 1.2] [datasheet::read_code {1.2 0.6 0} {0 0.6 1.2} 1.2] \
        [datasheet::read_code {1.2 1.2 0} {0 1.2 1.2} 1.2]
} -result {x x x}

test code-3 {code centres} -body {
    list [datasheet::code_centre_mv 0] [datasheet::code_centre_mv 8] [datasheet::code_centre_mv 15]
} -result {-300.0 20.0 300.0}

test staircase-1 {each cycle's edge, input and code, with the columns found by name} -body {
    set cycles [datasheet::staircase [file join $cases plot_staircase]]
    lmap cycle $cycles {
        lassign $cycle edge input code
        list [format %.3f $edge] [format %.1f $input] $code
    }
} -result {{1.025 -180.0 3} {3.025 180.0 12} {5.025 0.0 x}}

test staircase-2 {a run folder without its deck fails} -body {
    datasheet::staircase [file join $cases plot_no_such_folder]
} -returnCodes error -match glob -result {no deck at *run.sp}

# delay against overdrive

test delay-1 {delays by slice in overdrive order, whatever the printed order} -body {
    set table [datasheet::delay_table [file join $cases plot_model_delay.log]]
    list [dict keys $table] [dict get $table 8] [dict get $table 15]
} -result {{1 8 15} {{1 0.9} {3 0.78} {10 0.612} {30 0.56} {100 0.5}} {{1 0.96} {3 0.83} {10 0.71} {30 0.62} {100 0.54}}}

test delay-2 {a missing point fails and is named} -body {
    datasheet::delay_table [file join $cases plot_model_short.log]
} -returnCodes error -match glob -result {*has no delay_15_100mv_ns}

test delay-3 {a garbled delay fails} -body {
    datasheet::delay_table [file join $cases plot_model_garbled.log]
} -returnCodes error -match glob -result {*has no number for delay_8_10mv_ns: fast}

test delay-4 {a negative delay fails} -body {
    datasheet::delay_table [file join $cases plot_model_negative.log]
} -returnCodes error -match glob -result {*gives delay_8_10mv_ns as -0.612}

# axes

test axis-1 {a symmetric offset axis} -body {
    datasheet::nice_axis -23.4 17.2 6
} -result {-30.0 20.0 10.0}

test axis-2 {a time axis} -body {
    datasheet::nice_axis 0 135 7
} -result {0.0 140.0 20.0}

test axis-3 {a small delay axis} -body {
    datasheet::nice_axis 0 1.1133 6
} -result {0.0 1.2000000000000002 0.2}

test axis-4 {a reversed or garbled range fails} -body {
    list [catch {datasheet::nice_axis 5 1} first] [catch {datasheet::nice_axis a 1} second] $first
} -result {1 1 {no axis from 5 to 1}}

test axis-5 {decades around the overdrives} -body {
    list [datasheet::decades 1 100] [datasheet::decades 3 30]
} -result {{1.0 100.0} {1.0 100.0}}

test axis-6 {no logarithmic axis through zero} -body {
    datasheet::decades 0 100
} -returnCodes error -match glob -result {no logarithmic axis*}

test scale-1 {values to pixels, with the pixels running upward} -body {
    list [datasheet::scale 0 -30 30 260 30] [datasheet::scale 30 -30 30 260 30] [datasheet::scale -15 -30 30 260 30]
} -result {145.0 30.0 202.5}

test scale-2 {a logarithmic axis puts 10 mV halfway across two decades} -body {
    list [datasheet::scale 10 1 100 0 200 1] [format %.2f [datasheet::scale 3 1 100 0 200 1]]
} -result {100.0 47.71}

test scale-3 {a value below zero on a logarithmic axis fails} -body {
    datasheet::scale -1 1 100 0 200 1
} -returnCodes error -match glob -result {no logarithmic position*}

# drawing, without rendering

# 18 points a marker, one more for the legend; the squares share rectangle with the three
# frames, the background and the four squares of the legend
test draw-1 {the offset plot marks every sample before and after trim} -body {
    set offsets [datasheet::trim_offsets [file join $cases plot_trim] tt]
    set lines [datasheet::offset_plot [dict create tt $offsets ss_cold $offsets ff_hot $offsets]]
    list [llength [lsearch -all -glob $lines {circle *}]] [llength [lsearch -all -glob $lines {rectangle *}]]
} -result {19 26}

# nine curves, the limit and four legend lines
test draw-2 {the delay plot draws a line for each slice and corner} -body {
    set table [datasheet::delay_table [file join $cases plot_model_delay.log]]
    set lines [datasheet::delay_plot [dict create tt $table ss_cold $table ff_hot $table]]
    llength [lsearch -all -glob $lines {polyline *}]
} -result 14

# gathering

test gather-1 {an unknown plot fails} -body {
    datasheet::gather [file join $cases plot_build] {offset histogram}
} -returnCodes error -result {unknown plot histogram; the plots are offset, staircase, delay}

test gather-2 {missing trim runs are named} -body {
    datasheet::gather [file join $cases plot_build] offset
} -returnCodes error -match glob -result {the offset plot needs the trim bench's runs, and *plot_build/trim does not exist}

test gather-3 {a corner missing from the model bench is named} -body {
    datasheet::gather [file join $cases plot_build] delay
} -returnCodes error -match glob -result {the delay plot needs the model bench's run at ff_hot, and *plot_build/model/ff_hot/command.log does not exist}

test gather-4 {missing staircase runs are named} -body {
    datasheet::gather [file join $cases plot_build] staircase
} -returnCodes error -match glob -result {the staircase plot needs the staircase bench's runs*}

test tool-1 {a missing ImageMagick fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $cases plot_no_such_folder]
    auto_reset
} -body {
    datasheet::magick_command
} -cleanup {
    set env(PATH) $saved_path
    auto_reset
} -returnCodes error -result {neither magick nor convert (ImageMagick) is installed}

test main-1 {a missing build folder fails before anything is drawn} -body {
    datasheet::main [list [file join $cases plot_no_such_build] [file join $cases]]
} -returnCodes error -match glob -result {no build folder *plot_no_such_build}

test main-2 {too few arguments fail} -body {
    datasheet::main {}
} -returnCodes error -match glob -result {usage: *}

cleanupTests
