# bharal::params::read on good, missing and broken parameter files.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval params_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
}

proc params_test::read {name} {
    variable cases
    return [bharal::params::read [file join $cases $name]]
}

test params-good-1 {a good file gives the block and every instance} -body {
    set params [params_test::read params_good.tcl]
    list [dict get $params block] [dict keys [dict get $params instances]]
} -result {tia {M1 MPD RFP CB}}

test params-good-2 {values come back as written} -body {
    set instances [dict get [params_test::read params_good.tcl] instances]
    list [dict get $instances M1] [dict get $instances RFP]
} -result {{model sg13_lv_nmos w 160 l 0.13 ng 40} {model rppd w 1 l 7.8 b 0 m 1}}

test params-wiring-1 {the committed design's wiring is the sizer's capacitors} -body {
    set wiring [bharal::params::wiring [file join $bharal::root designs tia params.tcl]]
    list [lsort -unique [lmap element $wiring {lindex $element 0}]] [lrange [lindex $wiring 0] 0 3]
} -result {capacitor {capacitor wiring.in in 0}}

test params-wiring-2 {a file without wiring gives none} -body {
    bharal::params::wiring [file join $params_test::cases params_good.tcl]
} -result {}

test params-wiring-3 {a wiring element that is not a capacitor of a value fails} -setup {
    set path [file join [bharal::test_folder params] wiring.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "set block tia\nset wiring {{capacitor wiring.x x 0 24fF}}"
    close $channel
} -body {
    bharal::params::wiring $path
} -returnCodes error -match glob -result {params: the wiring in *wiring.tcl holds {capacitor wiring.x x 0 24fF}, not a capacitor {capacitor name node node F}}

test params-missing-1 {a missing file fails} -body {
    params_test::read params_absent.tcl
} -returnCodes error -match glob -result {params: cannot read *params_absent.tcl}

test params-garbled-1 {an unbalanced brace fails} -body {
    params_test::read params_garbled.tcl
} -returnCodes error -match glob -result {params: *params_garbled.tcl does not evaluate: *}

test params-model-1 {a misspelt model fails and names it} -body {
    params_test::read params_bad_model.tcl
} -returnCodes error -match glob -result {params: M1 in * has model sg13_lv_nmso, which is not one of *}

test params-width-1 {a width that is not a number fails} -body {
    params_test::read params_bad_width.tcl
} -returnCodes error -match glob -result {params: M1 w = 160um in * is not a number}

test params-width-2 {a width just below zero fails} -body {
    params_test::read params_negative_width.tcl
} -returnCodes error -match glob -result {params: M1 w = -0.001 in * is not a number}

test params-fingers-1 {a fractional finger count fails} -body {
    params_test::read params_fractional_fingers.tcl
} -returnCodes error -match glob -result {params: M1 ng in * is not a whole number}

test params-keys-1 {a resistor without its length fails} -body {
    params_test::read params_no_length.tcl
} -returnCodes error -match glob -result {params: RFP in * has no l}

test params-keys-2 {a file without instances fails} -body {
    params_test::read params_no_instances.tcl
} -returnCodes error -match glob -result {params: * sets no instances}

test params-safe-1 {a file cannot run commands} -body {
    params_test::read params_command.tcl
} -returnCodes error -match glob -result {params: *params_command.tcl does not evaluate: invalid command name "exec"}

cleanupTests
