package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {} {*}$argv

# tcltest reports per file; sum them into one closing line
set passed 0
set failed 0
set missing 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr missing
        continue
    }
    incr passed $pass
    incr failed $fail
    incr failed $skip
}
incr failed $missing
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
