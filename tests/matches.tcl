# Matches of measured figures within a tolerance, shared by the tests that source this file.
package require tcltest

namespace eval matches {}

# MATCH WITHIN A TOLERANCE
# The expected result is a value and a tolerance, absolute or in percent.
proc matches::within {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    if {[string match *% $tolerance]} {
        set tolerance [expr {abs($value) * [string trimright $tolerance %] / 100.0}]
    }
    return [expr {abs($actual - $value) <= $tolerance}]
}
::tcltest::customMatch within matches::within

# MATCH A LIST WITHIN TOLERANCES
# The expected result holds a value and a tolerance for each value of the list.
proc matches::each_within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        if {![matches::within $pair $value]} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch each_within matches::each_within
