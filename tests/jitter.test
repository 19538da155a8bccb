# The jitter check against the triangular rule, sigma_v / slope and the edge.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval jitter_test {
    # A bench's figures where both estimates are 2.6 ps: 260 ps / 100, and 0.26 mV over 0.1 mV/ps.
    variable figures {jitter_ps 2.6 snr 100 noise_mv 0.26 slope_mv_per_ps 0.1 cross_ps -53.0 clean_cross_ps -53.0}
    variable rise 260.0
}

# The figures with some of them replaced.
proc jitter_test::with {args} {
    variable figures
    return [dict merge $figures $args]
}

# HAND CALCULATION
test jitter-check-1.1 {both estimates and their ratios} -body {
    set checked [bharal::jitter::check [jitter_test::with jitter_ps 2.73] $jitter_test::rise]
    lmap name {rule_ps rule_ratio slope_ps slope_ratio} {dict get $checked $name}
} -match each_within -result {{2.6 1e-9} {1.05 1e-9} {2.6 1e-9} {1.05 1e-9}}
# 260 ps / 100 = 2.6 ps and 0.26 mV / 0.1 mV/ps = 2.6 ps, each 2.73 / 2.6 = 1.05 of the jitter.

# FACTOR OF 2
test jitter-check-2.1 {a jitter twice the estimates fails on both} -body {
    bharal::jitter::check [jitter_test::with jitter_ps 5.2] $jitter_test::rise
} -returnCodes error -result {jitter: the jitter 5.2 ps is 2.000 times t_r / SNR = 2.6 ps; the jitter 5.2 ps is 2.000 times sigma_v / slope = 2.6 ps}

test jitter-check-2.2 {a jitter half the estimates fails on both} -body {
    bharal::jitter::check [jitter_test::with jitter_ps 1.3] $jitter_test::rise
} -returnCodes error -result {jitter: the jitter 1.3 ps is 0.500 times t_r / SNR = 2.6 ps; the jitter 1.3 ps is 0.500 times sigma_v / slope = 2.6 ps}

# LIMITS OF THE RULE
# A rise of 260/1.31 = 198.47 ps puts the jitter 1.31 times the rule, and so on.
test jitter-check-3.1 {the rule: 1.31 times fails} -body {
    bharal::jitter::check $jitter_test::figures [expr {260.0 / 1.31}]
} -returnCodes error -match glob -result {jitter: the jitter 2.6 ps is 1.310 times t_r / SNR = 1.985 ps}

test jitter-check-3.2 {the rule: 1.29 times passes} -body {
    dict get [bharal::jitter::check $jitter_test::figures [expr {260.0 / 1.29}]] rule_ratio
} -match within -result {1.29 1e-9}

test jitter-check-3.3 {the rule: 0.69 times fails} -body {
    bharal::jitter::check $jitter_test::figures [expr {260.0 / 0.69}]
} -returnCodes error -match glob -result {jitter: the jitter 2.6 ps is 0.690 times t_r / SNR = 3.768 ps}

test jitter-check-3.4 {the rule: 0.71 times passes} -body {
    dict get [bharal::jitter::check $jitter_test::figures [expr {260.0 / 0.71}]] rule_ratio
} -match within -result {0.71 1e-9}

# LIMITS OF SIGMA_V / SLOPE
# A noise of 0.26/1.31 mV puts the jitter 1.31 times sigma_v / slope, and so on.
test jitter-check-4.1 {sigma_v / slope: 1.31 times fails} -body {
    bharal::jitter::check [jitter_test::with noise_mv [expr {0.26 / 1.31}]] $jitter_test::rise
} -returnCodes error -result {jitter: the jitter 2.6 ps is 1.310 times sigma_v / slope = 1.985 ps}

test jitter-check-4.2 {sigma_v / slope: 1.29 times passes} -body {
    dict get [bharal::jitter::check [jitter_test::with noise_mv [expr {0.26 / 1.29}]] $jitter_test::rise] slope_ratio
} -match within -result {1.29 1e-9}

test jitter-check-4.3 {sigma_v / slope: 0.69 times fails} -body {
    bharal::jitter::check [jitter_test::with noise_mv [expr {0.26 / 0.69}]] $jitter_test::rise
} -returnCodes error -result {jitter: the jitter 2.6 ps is 0.690 times sigma_v / slope = 3.768 ps}

test jitter-check-4.4 {sigma_v / slope: 0.71 times passes} -body {
    dict get [bharal::jitter::check [jitter_test::with noise_mv [expr {0.26 / 0.71}]] $jitter_test::rise] slope_ratio
} -match within -result {0.71 1e-9}

# EDGE
test jitter-check-5.1 {a falling output at the noiseless crossing fails} -body {
    bharal::jitter::check [jitter_test::with slope_mv_per_ps -0.1] $jitter_test::rise
} -returnCodes error -result {jitter: the output falls at the noiseless crossing (-0.1 mV/ps), so the bench reads a falling edge}

test jitter-check-5.2 {the crossings' mean 2.61 ps after the noiseless crossing fails} -body {
    bharal::jitter::check [jitter_test::with cross_ps -50.39] $jitter_test::rise
} -returnCodes error -result {jitter: the crossings' mean -50.4 ps lies 2.6 ps from the noiseless crossing at -53.0 ps}

test jitter-check-5.3 {the crossings' mean 2.61 ps before the noiseless crossing fails} -body {
    bharal::jitter::check [jitter_test::with cross_ps -55.61] $jitter_test::rise
} -returnCodes error -result {jitter: the crossings' mean -55.6 ps lies 2.6 ps from the noiseless crossing at -53.0 ps}

test jitter-check-5.4 {the crossings' mean 2.59 ps either side passes} -body {
    list [dict get [bharal::jitter::check [jitter_test::with cross_ps -50.41] $jitter_test::rise] rule_ratio] \
        [dict get [bharal::jitter::check [jitter_test::with cross_ps -55.59] $jitter_test::rise] rule_ratio]
} -result {1.0 1.0}

# MISSING AND GARBLED INPUTS
test jitter-check-6.1 {a missing figure fails} -body {
    bharal::jitter::check [dict remove $jitter_test::figures slope_mv_per_ps] $jitter_test::rise
} -returnCodes error -result {jitter: the bench's figures have no slope_mv_per_ps}

test jitter-check-6.2 {a garbled figure fails} -body {
    bharal::jitter::check [jitter_test::with snr 1OO] $jitter_test::rise
} -returnCodes error -result {jitter: snr is "1OO", not a number}

test jitter-check-6.3 {a garbled rise fails} -body {
    bharal::jitter::check $jitter_test::figures {}
} -returnCodes error -result {jitter: the pulse bench's rise "" is not a number}

test jitter-check-6.4 {a jitter of zero fails} -body {
    bharal::jitter::check [jitter_test::with jitter_ps 0] $jitter_test::rise
} -returnCodes error -result {jitter: jitter_ps is 0, not positive}

test jitter-check-6.5 {a negative noise fails} -body {
    bharal::jitter::check [jitter_test::with noise_mv -0.26] $jitter_test::rise
} -returnCodes error -result {jitter: noise_mv is -0.26, not positive}

cleanupTests
