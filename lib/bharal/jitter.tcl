# The jitter bench's figure held against the triangular rule and against sigma_v / slope.

namespace eval bharal::jitter {
    # Both estimates must lie within 30 % of the bench's jitter.
    variable tolerance 0.30

    variable names {jitter_ps snr noise_mv slope_mv_per_ps cross_ps clean_cross_ps}
}

# CHECKS
# FIGURES are the jitter bench's, and RISE_PS the pulse bench's 10 to 90 % rise of its small pulse
# at the same point. Returns the two estimates and their ratios to the bench's jitter, or fails
# naming every check that misses.
proc bharal::jitter::check {figures rise_ps} {
    variable tolerance
    variable names

    # Inputs
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "jitter: the bench's figures have no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "jitter: $name is \"[dict get $figures $name]\", not a number"
        }
    }
    if {![string is double -strict $rise_ps]} {
        error "jitter: the pulse bench's rise \"$rise_ps\" is not a number"
    }
    dict with figures {}
    foreach {name value} [list jitter_ps $jitter_ps snr $snr noise_mv $noise_mv rise_ps $rise_ps] {
        if {$value <= 0} {
            error "jitter: $name is $value, not positive"
        }
    }

    # Estimates
    set misses {}
    if {$slope_mv_per_ps <= 0} {
        lappend misses [format "the output falls at the noiseless crossing (%.4g mV/ps), so the bench reads a falling edge" $slope_mv_per_ps]
    }
    set rule_ps [bharal::equations::jitter -rise $rise_ps -snr $snr]
    set slope_ps [expr {$slope_mv_per_ps > 0 ? $noise_mv / $slope_mv_per_ps : 0.0}]
    set result [dict create rule_ps $rule_ps rule_ratio [expr {$jitter_ps / $rule_ps}]]
    if {$slope_ps > 0} {
        dict set result slope_ps $slope_ps
        dict set result slope_ratio [expr {$jitter_ps / $slope_ps}]
    }

    # Ratios
    if {abs([dict get $result rule_ratio] - 1) > $tolerance} {
        lappend misses [format "the jitter %.4g ps is %.3f times t_r / SNR = %.4g ps" $jitter_ps [dict get $result rule_ratio] $rule_ps]
    }
    if {[dict exists $result slope_ratio] && abs([dict get $result slope_ratio] - 1) > $tolerance} {
        lappend misses [format "the jitter %.4g ps is %.3f times sigma_v / slope = %.4g ps" $jitter_ps [dict get $result slope_ratio] $slope_ps]
    }

    # Edge
    # The crossings' mean lies within one jitter of the noiseless crossing. A crossing on the other
    # edge lies a pulse width away.
    if {abs($cross_ps - $clean_cross_ps) > $jitter_ps} {
        lappend misses [format "the crossings' mean %+.1f ps lies %.1f ps from the noiseless crossing at %+.1f ps" \
            $cross_ps [expr {abs($cross_ps - $clean_cross_ps)}] $clean_cross_ps]
    }

    if {[llength $misses] > 0} {
        error "jitter: [join $misses {; }]"
    }
    return $result
}
