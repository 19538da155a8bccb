# The gm/ID driver on ngspice at tt, and the table against a second simulation of a single transistor.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval tables_simulation_test {
    variable out [bharal::test_folder tables_simulation]
    variable path [file join $out tt.tsv]
}

# BUILD THE TT TABLE ONCE
test tables-simulation-1 {the driver writes the whole tt table} -setup {
    file delete -force $tables_simulation_test::out
    file mkdir $tables_simulation_test::out
} -body {
    bharal::tables::build tt $bharal::tables::grid 1 0 $tables_simulation_test::out "tables_simulation.test"
} -result {tt 10584}

test tables-simulation-2 {the table reads back with every curve} -body {
    set table [bharal::tables::load $tables_simulation_test::path]
    set curves [dict get $table curves]
    list [dict size $curves] [dict keys [dict get $curves {sg13_lv_pmos -40 0.9 0.3}]] \
        [llength [dict get $curves {sg13_lv_pmos -40 0.9 0.3} 1]]
} -result {36 {0.13 0.18 0.26 0.36 0.5 1} 49}

# SECOND SIMULATION
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test tables-simulation-$device "$device agrees with a single-transistor deck within 5 %" -body {
        set table [bharal::tables::load $tables_simulation_test::path]
        set result [bharal::crosscheck::device $table $device]
        foreach figure [bharal::crosscheck::figures] {
            lassign [dict get $result $figure] ours theirs error
            puts [format "%s %s: table %.5g, single transistor %.5g, %+.2f %%" $device $figure $ours $theirs [expr {100 * $error}]]
        }
        bharal::crosscheck::misses $result
    } -result {}
}

file delete -force $tables_simulation_test::out

cleanupTests
