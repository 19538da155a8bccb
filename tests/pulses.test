# The half circuit's response to the Gaussian pulses, and the walk the sizer predicts from it.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval pulses_test {}

# ONE POLE
# 2 kOhm and 159.155 fF at one node, tau 318.31 ps: the differential transimpedance is 4 kOhm over
# 1 + s tau, as the one-pole stand-in of the benches has it.
proc pulses_test::pole {{resistance 2000.0} {capacitance 159.155e-15}} {
    return [bharal::smallsignal::expansion [dict create temp 300 nodes {in} input in output in \
        elements [list [list resistor R in 0 $resistance] [list capacitor C in 0 $capacitance]]]]
}

# THE GAUSSIAN'S OWN WALK
# sigma = 300 ps / (2 sqrt(2 ln 2)) = 127.398 ps, and (sqrt(2 ln 200) - sqrt(2 ln 2)) sigma
# = (3.25524 - 1.17741) x 127.398 ps = 264.713 ps.
test pulses-gaussian-1 {the Gaussian walks 264.71 ps over the walk bench's pulses} -body {
    bharal::pulses::gaussian_walk_ps
} -match within -result {264.713 0.001}

# WALK OF ONE POLE
# The Gaussian through one pole is the exponentially modified Gaussian, proportional to
# exp(sigma^2 / (2 tau^2) - t / tau) erfc((sigma / tau - t / sigma) / sqrt(2)). Its peak, 0.53052 of
# the Gaussian's at 143.45 ps, and its rising-edge crossings at 1/2, 1/6.3, 1/20, 1/63 and 1/200 of
# the peak, -53.35, -163.13, -238.49, -298.63 and -350.54 ps, were solved from that closed form by
# bisection with Python's math.erfc. They agree with the walk bench on the one-pole stand-in to
# 0.1 ps (tests/benches_timing.test).
test pulses-walk-1.1 {one pole: the crossings from the pulses' centres} -body {
    lmap crossing [dict get [bharal::pulses::walk [pulses_test::pole]] crossings_s] {expr {$crossing * 1e12}}
} -match each_within -result {{-53.35 0.2} {-163.13 0.2} {-238.49 0.2} {-298.63 0.2} {-350.54 0.2}}
# The trapezoidal steps of 5 ps and the linear reading between them stay within 0.1 ps of the
# closed form. Twice the tau moves the first crossing to -35.35 ps and the walk to 306.75 ps.

test pulses-walk-1.2 {one pole: the walk} -body {
    bharal::pulses::walk_ps [pulses_test::pole]
} -match within -result {297.19 0.2}

test pulses-walk-1.3 {one pole: the peak per ampere and its time} -body {
    set walk [bharal::pulses::walk [pulses_test::pole]]
    list [dict get $walk peak_ohm] [expr {[dict get $walk peak_s] * 1e12}]
} -match each_within -result {{2122.08 0.5} {143.45 5}}
# 4 kOhm x 0.53052 = 2122.08 V/A. The peak is read on the 5 ps steps.

test pulses-walk-1.4 {a pole ten times faster walks 4.2 ps more than the Gaussian alone} -body {
    bharal::pulses::walk_ps [pulses_test::pole 2000.0 15.9155e-15]
} -match within -result {268.91 0.2}
# tau 31.83 ps: the same closed form gives 268.91 ps.

# ORDER OF THE PULSES
# The threshold comes from the smallest pulse and the walk is the greatest less the least crossing,
# whichever order the deck lists the pulses in.
test pulses-walk-2.1 {the pulses listed largest first give the same walk} -body {
    set saved $bharal::pulses::decks
    dict set bharal::pulses::decks walk pulses [lreverse [dict get $saved walk pulses]]
    try {
        bharal::pulses::walk_ps [pulses_test::pole]
    } finally {
        set bharal::pulses::decks $saved
    }
} -match within -result {297.19 0.2}

# RESPONSES THAT FAIL
test pulses-fail-1 {an inverting transfer fails} -body {
    set expansion [pulses_test::pole]
    dict set expansion numerators [list [lmap coefficient [lindex [dict get $expansion numerators] 0] {expr {-$coefficient}}]]
    bharal::pulses::walk $expansion
} -returnCodes error -result {pulses: the pulse response is not positive}

test pulses-fail-2 {a transfer with more zeros than poles fails} -body {
    bharal::pulses::transfer {characteristic {1.0 1e-10} numerators {{1.0 1e-10 1e-20}} input_index 0}
} -returnCodes error -result {pulses: the transfer has more zeros than poles}

test pulses-fail-3 {a transfer without poles fails} -body {
    bharal::pulses::transfer {characteristic {1.0} numerators {{1.0}} input_index 0}
} -returnCodes error -result {pulses: the transfer has no pole}

test pulses-fail-4 {a singular matrix fails} -body {
    bharal::pulses::transfer {characteristic {0.0 0.0} numerators {{1.0}} input_index 0}
} -returnCodes error -result {pulses: the nodal matrix is singular}

test pulses-fail-5 {an expansion without its polynomial in s fails} -body {
    bharal::pulses::transfer {numerators {{1.0}} input_index 0}
} -returnCodes error -result {pulses: the expansion has no characteristic}

test pulses-fail-6 {a response too slow to peak within the steps fails} -body {
    bharal::pulses::walk [pulses_test::pole 2000.0 1e-9]
} -returnCodes error -result {pulses: the pulse response does not fall to 0.9 of its peak within 4000 steps of 5e-12 s}
# tau 2 us: the response still rises 20 ns after the centre.

cleanupTests
