# Runs every tests/*.test and exits non-zero when a test fails or a file reports no tests.
package require tcltest
namespace import ::tcltest::*
configure -testdir [file normalize [file dirname [info script]]] {*}$argv

# COUNT FILES THAT REPORT
# runAllTests adds each file's summary into numTests(Total) and resets it to 0 at the end,
# so a write of a non-zero total marks one file that reported.
set reports 0
trace add variable ::tcltest::numTests(Total) write {apply {{args} {
    if {$::tcltest::numTests(Total) != 0} { incr ::reports }
}}}
set files [llength [::tcltest::GetMatchingFiles]]
set failed [runAllTests]

if {$reports != $files} {
    puts "all.tcl: [expr {$files - $reports}] of $files test files reported no tests"
    exit 1
}
if {$failed} {
    exit 1
}
