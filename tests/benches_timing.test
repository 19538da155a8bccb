# The walk and pulse benches on stand-in circuits, and the Gaussian pulses they carry.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval benches_timing_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable benches [file join $bharal::root benches tia]
    variable folder [bharal::test_folder benches_timing]
    variable runs [dict create]

    # The pulses' sigma from their 300 ps FWHM, 127.40 ps.
    variable sigma [expr {300e-12 / (2 * sqrt(2 * log(2)))}]

    # The one-pole stand-in's 1 kOhm and 0.31831 pF, 318.31 ps.
    variable tau [expr {1e3 * 0.31831e-12}]

    # The wide-band stand-in's 1 kOhm and 1.59155 fF, 1.59 ps.
    variable wide_tau [expr {1e3 * 1.59155e-15}]

    # The walk bench's pulses in uA, and the names it gives their figures.
    variable amplitudes {2 6.3 20 63 200}
    variable names {2u 6u3 20u 63u 200u}

    # The bench measures on ngspice's time points, which the PWL's breakpoints hold at most 5 ps
    # apart through each pulse, and interpolates linearly between them. On the wide-band stand-in
    # it reads each Gaussian crossing, rise and width to within 0.1 ps, so 1 ps leaves room
    # tenfold. Wrong readings lie hundreds of ps away. A falling-edge crossing of the 2 uA pulse
    # lies near +449 ps against -53 ps on the rising edge, a doubled walk reads 594 ps against 297,
    # and a flipped sign crosses nowhere.
    variable tolerance_ps 1.0

    # A peak read on time points 2.5 ps either side of the top of a Gaussian falls short by
    # (2.5/127.4)^2/2 = 0.019 %, and by less on the broader one-pole pulse.
    variable tolerance_peak 0.1%
}

# RUN A BENCH ONCE
proc benches_timing_test::figures {deck netlist} {
    variable runs
    set key [list $deck $netlist]
    if {![dict exists $runs $key]} {
        dict set runs $key [bharal::spice::run $deck $netlist -corner tt -temp 27]
    }
    return [dict get $runs $key]
}

proc benches_timing_test::standin {standin} {
    variable cases
    return [file join $cases tia_$standin.spice]
}

proc benches_timing_test::bench {bench standin} {
    variable benches
    return [benches_timing_test::figures [file join $benches $bench.sp] [benches_timing_test::standin $standin]]
}

proc benches_timing_test::figure {bench standin name} {
    return [dict get [benches_timing_test::bench $bench $standin] $name]
}

# COPY OF A BENCH
# Copies the bench's deck into its own folder under the test folder and applies the patch, if one
# is given.
proc benches_timing_test::bench_copy {bench name {patch ""}} {
    variable benches
    variable cases
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    set deck [file join $copy $bench.sp]
    file copy [file join $benches $bench.sp] $deck
    if {$patch eq ""} {
        return $deck
    }
    if {[auto_execok patch] eq ""} {
        error "patch is not on the path, so $patch cannot be applied"
    }
    exec patch --batch --silent --no-backup-if-mismatch $deck [file join $cases $patch]
    return $deck
}

# HAND CALCULATION
# tcllib's math::special::erfc (math::special 0.5.4) gave 1.53777e-12 at 5 against 1.53746e-12
# and 3.85e-16 at 6 against 2.152e-17, so erfc is integrated here by Simpson's rule instead. The
# integral runs 10 past the argument, where exp(-s^2) has fallen below exp(-100) of its value there.
proc benches_timing_test::erfc {argument} {
    if {$argument < 0} {
        return [expr {2 - [benches_timing_test::erfc [expr {-$argument}]]}]
    }
    set intervals 2000
    set step [expr {10.0 / $intervals}]
    set end [expr {$argument + 10}]
    set sum [expr {exp(-$argument * $argument) + exp(-$end * $end)}]
    for {set index 1} {$index < $intervals} {incr index} {
        set value [expr {$argument + $index * $step}]
        set sum [expr {$sum + ($index % 2 ? 4 : 2) * exp(-$value * $value)}]
    }
    return [expr {2 / sqrt(acos(-1)) * $sum * $step / 3}]
}

# The Gaussian of unit peak convolved with (1/tau) exp(-t/tau), t seconds from its centre.
# This exponentially modified Gaussian is
# y(t) = (sigma/tau) sqrt(pi/2) exp(sigma^2/(2 tau^2) - t/tau) erfc((sigma/tau - t/sigma)/sqrt(2)).
proc benches_timing_test::one_pole_response {time} {
    variable sigma
    variable tau
    set argument [expr {($sigma / $tau - $time / $sigma) / sqrt(2)}]
    return [expr {$sigma / $tau * sqrt(acos(-1) / 2) * exp($sigma * $sigma / (2 * $tau * $tau) - $time / $tau)
        * [benches_timing_test::erfc $argument]}]
}

# The slope of the response, less a positive factor.
proc benches_timing_test::one_pole_slope {time} {
    variable sigma
    variable tau
    set argument [expr {($sigma / $tau - $time / $sigma) / sqrt(2)}]
    return [expr {sqrt(2 / acos(-1)) / $sigma * exp(-$argument * $argument)
        - [benches_timing_test::erfc $argument] / $tau}]
}

proc benches_timing_test::one_pole_above {level time} {
    return [expr {[benches_timing_test::one_pole_response $time] - $level}]
}

# Where the function changes sign between low and high. Sixty halvings take a bracket of a few ns
# below 1e-20 s.
proc benches_timing_test::bisect {function low high} {
    set sign_low [expr {[{*}$function $low] < 0}]
    if {$sign_low == ([{*}$function $high] < 0)} {
        error "hand calculation: $function keeps its sign from $low s to $high s"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {([{*}$function $middle] < 0) == $sign_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# The walk and pulse figures of the one-pole stand-in, each pulse's peak relative to the Gaussian's.
proc benches_timing_test::one_pole {} {
    variable sigma
    variable tau
    variable amplitudes
    variable names
    variable hand
    if {[info exists hand]} {
        return $hand
    }

    # Peak
    set peak_time [benches_timing_test::bisect one_pole_slope [expr {-3 * $sigma}] [expr {6 * $sigma}]]
    set peak [benches_timing_test::one_pole_response $peak_time]
    set early [expr {-6 * $sigma}]
    set late [expr {$peak_time + 20 * $tau}]

    # Walk crossings
    # Half the 2 uA pulse's peak is 0.5 * 2/A of the peak of a pulse of A uA.
    set crossings {}
    foreach amplitude $amplitudes name $names {
        set level [expr {$peak * 0.5 * 2 / $amplitude}]
        set crossing [benches_timing_test::bisect [list one_pole_above $level] $early $peak_time]
        dict set hand cross_${name}_ps [expr {$crossing * 1e12}]
        lappend crossings $crossing
    }
    dict set hand walk_ps [expr {([tcl::mathfunc::max {*}$crossings] - [tcl::mathfunc::min {*}$crossings]) * 1e12}]

    # Rise and width
    set low [benches_timing_test::bisect [list one_pole_above [expr {0.1 * $peak}]] $early $peak_time]
    set high [benches_timing_test::bisect [list one_pole_above [expr {0.9 * $peak}]] $early $peak_time]
    set lead [benches_timing_test::bisect [list one_pole_above [expr {0.5 * $peak}]] $early $peak_time]
    set trail [benches_timing_test::bisect [list one_pole_above [expr {0.5 * $peak}]] $peak_time $late]
    dict set hand rise_ps [expr {($high - $low) * 1e12}]
    dict set hand fwhm_ps [expr {($trail - $lead) * 1e12}]
    dict set hand peak $peak
    return $hand
}

proc benches_timing_test::hand {name} {
    return [dict get [benches_timing_test::one_pole] $name]
}

# WALK AGAINST THE HAND CALCULATION
# Names each crossing and the walk that the figures lack or that lies outside the tolerance.
proc benches_timing_test::walk_misses {figures} {
    variable names
    variable tolerance_ps
    set misses {}
    foreach name [list {*}[lmap name $names {string cat cross_ $name _ps}] walk_ps] {
        if {![dict exists $figures $name]
                || ![matches::within [list [benches_timing_test::hand $name] $tolerance_ps] [dict get $figures $name]]} {
            lappend misses $name
        }
    }
    return $misses
}

# The walk of a copy of the bench on the one-pole stand-in. A run that fails gives no figures.
proc benches_timing_test::walk_copy_misses {deck} {
    if {[catch {benches_timing_test::figures $deck [benches_timing_test::standin ac_pole]} figures]} {
        set figures {}
    }
    return [benches_timing_test::walk_misses $figures]
}

# PULSE SAMPLES
# Times and currents of the deck's samples within 1 ns of the centre.
proc benches_timing_test::near {deck centre} {
    set near {}
    foreach {time current} [bharal::pulses::samples $deck] {
        if {abs($time - $centre) < 1e-9} {
            lappend near $time $current
        }
    }
    return $near
}

# Where the samples first pass the level upward, and where they then pass it downward, each
# interpolated linearly between the two samples either side.
proc benches_timing_test::half_points {samples level} {
    set points {}
    set rising 1
    foreach {time current} [lrange $samples 2 end] {previous_time previous_current} [lrange $samples 0 end-2] {
        set above [expr {$current >= $level}]
        set was_above [expr {$previous_current >= $level}]
        if {$above != $was_above && $above == $rising} {
            lappend points [expr {$previous_time + ($level - $previous_current)
                * ($time - $previous_time) / ($current - $previous_current)}]
            set rising [expr {!$rising}]
        }
    }
    return $points
}

# SCRATCH ROOT
# A root with copies of the three decks, one of them edited by the string map, for bharal pulses to
# work in.
proc benches_timing_test::scratch_root {name edit {deck walk}} {
    variable benches
    variable folder
    set root [file join $folder $name]
    file delete -force $root
    file mkdir [file join $root benches tia]
    foreach other {pulse walk jitter} {
        file copy [file join $benches $other.sp] [file join $root benches tia $other.sp]
    }
    set text [bharal::params::slurp [file join $benches $deck.sp]]
    set edited [string map $edit $text]
    if {$edited eq $text} {
        error "the edit $edit leaves $deck.sp as it was"
    }
    set channel [open [file join $root benches tia $deck.sp] w]
    puts -nonewline $channel $edited
    close $channel
    return $root
}

proc benches_timing_test::pulses_in {root args} {
    set repository $bharal::root
    set bharal::root $root
    try {
        return [bharal::pulses::main {*}$args]
    } finally {
        set bharal::root $repository
    }
}

# HAND CALCULATION CHECKS
# Reference values from Python's math.erfc.
test benches-timing-hand-1.1 {erfc by Simpson's rule matches known values up to 6} -body {
    lmap x {-1 0.5 3 5 6} {
        benches_timing_test::erfc $x
    }
} -match each_within -result {
    {1.8427007929497148 0.001%} {0.4795001221869535 0.001%} {2.2090496998585438e-05 0.001%}
    {1.5374597944280351e-12 0.001%} {2.1519736712498916e-17 0.001%}
}
# The hand calculation takes erfc of arguments up to 4.6, and of negative ones through 2 - erfc(-x).

# The closed form at the peak against (1/tau) exp(-u/tau) exp(-(t - u)^2/(2 sigma^2)) integrated by
# Simpson's rule over u from 0 to 20 tau.
test benches-timing-hand-1.2 {the closed form is the convolution it stands for} -body {
    set time 143.45e-12
    set tau $benches_timing_test::tau
    set sigma $benches_timing_test::sigma
    set intervals 4000
    set step [expr {20 * $tau / $intervals}]
    set sum 0
    for {set index 0} {$index <= $intervals} {incr index} {
        set delay [expr {$index * $step}]
        set weight [expr {$index == 0 || $index == $intervals ? 1 : ($index % 2 ? 4 : 2)}]
        set offset [expr {$time - $delay}]
        set sum [expr {$sum + $weight * exp(-$delay / $tau) / $tau * exp(-$offset * $offset / (2 * $sigma * $sigma))}]
    }
    expr {$sum * $step / 3}
} -match within -result [list [benches_timing_test::one_pole_response 143.45e-12] 1e-6]
# 0.53052 both ways.

# WALK BENCH, WIDE BAND
# The 100 GHz pole delays a pulse of 127.4 ps sigma by its 1.59 ps time constant and barely
# widens it, so each crossing is the Gaussian's own at 1/A of its peak, -sigma sqrt(2 ln A), plus 1.59 ps.
test benches-timing-walk-1.1 {wide band: walk is the Gaussian's own} -body {
    benches_timing_test::figure walk walk_wideband walk_ps
} -match within -result [list [expr {(sqrt(2 * log(200)) - sqrt(2 * log(2))) * $benches_timing_test::sigma * 1e12}] 2.0]
# (sqrt(2 ln 200) - sqrt(2 ln 2)) sigma = (3.2552 - 1.1774) x 127.40 ps = 264.71 ps.

test benches-timing-walk-1.2 {wide band: the 2 uA pulse crosses half its peak 150 ps early} -body {
    benches_timing_test::figure walk walk_wideband cross_2u_ps
} -match within -result [list [expr {(-sqrt(2 * log(2)) * $benches_timing_test::sigma + $benches_timing_test::wide_tau) * 1e12}] 1.0]
# -sqrt(2 ln 2) sigma + tau = -150.00 + 1.59 = -148.41 ps.

test benches-timing-walk-1.3 {wide band: the 200 uA pulse crosses 1/200 of its peak} -body {
    benches_timing_test::figure walk walk_wideband cross_200u_ps
} -match within -result [list [expr {(-sqrt(2 * log(200)) * $benches_timing_test::sigma + $benches_timing_test::wide_tau) * 1e12}] 1.0]
# -sqrt(2 ln 200) sigma + tau = -3.2552 x 127.40 + 1.59 = -414.71 + 1.59 = -413.12 ps.

test benches-timing-walk-1.4 {wide band: the peaks are linear in the current} -body {
    lmap name $benches_timing_test::names {
        benches_timing_test::figure walk walk_wideband peak_${name}_mv
    }
} -match each_within -result {{8 0.1%} {25.2 0.1%} {80 0.1%} {252 0.1%} {800 0.1%}}
# 4 kOhm times 2, 6.3, 20, 63 and 200 uA.

test benches-timing-walk-1.5 {wide band: the bench returns only its figures} -body {
    lsort [dict keys [benches_timing_test::bench walk walk_wideband]]
} -result {cross_200u_ps cross_20u_ps cross_2u_ps cross_63u_ps cross_6u3_ps peak_200u_mv peak_20u_mv peak_2u_mv peak_63u_mv peak_6u3_mv walk_ps}

# PULSE BENCH, WIDE BAND
# The 1.59 ps delay cancels in the rise and the width, so both are the Gaussian's own.
test benches-timing-pulse-1.1 {wide band: small pulse rise is the Gaussian's 10-90 % rise} -body {
    benches_timing_test::figure pulse walk_wideband rise_small_ps
} -match within -result [list [expr {(sqrt(2 * log(10)) - sqrt(2 * log(10 / 9.0))) * $benches_timing_test::sigma * 1e12}] 1.0]
# (sqrt(2 ln 10) - sqrt(2 ln (10/9))) sigma = (2.1460 - 0.4590) x 127.40 ps = 214.91 ps.

test benches-timing-pulse-1.2 {wide band: small pulse width is the 300 ps FWHM} -body {
    benches_timing_test::figure pulse walk_wideband fwhm_small_ps
} -match within -result {300 1.0}

test benches-timing-pulse-1.3 {wide band: large pulse rise and width as the small one's} -body {
    list [benches_timing_test::figure pulse walk_wideband rise_large_ps] \
        [benches_timing_test::figure pulse walk_wideband fwhm_large_ps]
} -match each_within -result [list [list [expr {(sqrt(2 * log(10)) - sqrt(2 * log(10 / 9.0))) * $benches_timing_test::sigma * 1e12}] 1.0] {300 1.0}]
# 214.91 ps and 300 ps, since the stand-in is linear.

test benches-timing-pulse-1.4 {wide band: peaks are 4 kOhm times the current} -body {
    list [benches_timing_test::figure pulse walk_wideband peak_small_mv] \
        [benches_timing_test::figure pulse walk_wideband peak_large_mv]
} -match each_within -result {{8 0.1%} {800 0.1%}}
# 4 kOhm x 2 uA = 8 mV and 4 kOhm x 200 uA = 800 mV.

test benches-timing-pulse-1.5 {wide band: the bench returns only its figures} -body {
    lsort [dict keys [benches_timing_test::bench pulse walk_wideband]]
} -result {fwhm_large_ps fwhm_small_ps peak_large_mv peak_small_mv rise_large_ps rise_small_ps}

# WALK BENCH, ONE POLE
# The 500 MHz pole of tia_ac_pole.spice turns the Gaussian into the exponentially modified
# Gaussian of benches_timing_test::one_pole_response, with sigma = 127.40 ps and tau = 318.31 ps.
# Its peak, 0.53052 of the Gaussian's, lies 143.45 ps after the centre. Bisection on that curve
# puts its rising edge through 1/A of the peak at -53.35, -163.13, -238.49, -298.63 and -350.54 ps
# for A = 2, 6.3, 20, 63 and 200, a walk of 297.19 ps.
test benches-timing-walk-2.1 {one pole: walk from the hand calculation} -body {
    benches_timing_test::figure walk ac_pole walk_ps
} -match within -result [list [benches_timing_test::hand walk_ps] $benches_timing_test::tolerance_ps]
# -53.35 - (-350.54) = 297.19 ps, against 264.71 ps for the Gaussian alone.

test benches-timing-walk-2.2 {one pole: 2 uA crossing} -body {
    benches_timing_test::figure walk ac_pole cross_2u_ps
} -match within -result [list [benches_timing_test::hand cross_2u_ps] $benches_timing_test::tolerance_ps]
# -53.35 ps.

test benches-timing-walk-2.3 {one pole: 6.3 uA crossing} -body {
    benches_timing_test::figure walk ac_pole cross_6u3_ps
} -match within -result [list [benches_timing_test::hand cross_6u3_ps] $benches_timing_test::tolerance_ps]
# -163.13 ps.

test benches-timing-walk-2.4 {one pole: 20 uA crossing} -body {
    benches_timing_test::figure walk ac_pole cross_20u_ps
} -match within -result [list [benches_timing_test::hand cross_20u_ps] $benches_timing_test::tolerance_ps]
# -238.49 ps.

test benches-timing-walk-2.5 {one pole: 63 uA crossing} -body {
    benches_timing_test::figure walk ac_pole cross_63u_ps
} -match within -result [list [benches_timing_test::hand cross_63u_ps] $benches_timing_test::tolerance_ps]
# -298.63 ps.

test benches-timing-walk-2.6 {one pole: 200 uA crossing} -body {
    benches_timing_test::figure walk ac_pole cross_200u_ps
} -match within -result [list [benches_timing_test::hand cross_200u_ps] $benches_timing_test::tolerance_ps]
# -350.54 ps.

test benches-timing-walk-2.7 {one pole: the peaks are 4 kOhm times the current times the pole's loss} -body {
    lmap name $benches_timing_test::names {
        benches_timing_test::figure walk ac_pole peak_${name}_mv
    }
} -match each_within -result [lmap amplitude $benches_timing_test::amplitudes {
    list [expr {4e3 * $amplitude * 1e-6 * [benches_timing_test::hand peak] * 1e3}] $benches_timing_test::tolerance_peak
}]
# 4 kOhm x 2 uA x 0.53052 = 4.2442 mV, and in proportion up to 424.42 mV at 200 uA.

test benches-timing-walk-2.8 {one pole: the walk check finds no miss} -body {
    benches_timing_test::walk_misses [benches_timing_test::bench walk ac_pole]
} -result {}

# PULSE BENCH, ONE POLE
# The same hand calculation at 10, 50 and 90 % of the peak.
test benches-timing-pulse-2.1 {one pole: peaks from the hand calculation} -body {
    list [benches_timing_test::figure pulse ac_pole peak_small_mv] \
        [benches_timing_test::figure pulse ac_pole peak_large_mv]
} -match each_within -result [list \
    [list [expr {4e3 * 2e-6 * [benches_timing_test::hand peak] * 1e3}] $benches_timing_test::tolerance_peak] \
    [list [expr {4e3 * 200e-6 * [benches_timing_test::hand peak] * 1e3}] $benches_timing_test::tolerance_peak]]
# 4 kOhm x 2 uA x 0.53052 = 4.2442 mV and 4 kOhm x 200 uA x 0.53052 = 424.42 mV.

test benches-timing-pulse-2.2 {one pole: rise from the hand calculation} -body {
    list [benches_timing_test::figure pulse ac_pole rise_small_ps] \
        [benches_timing_test::figure pulse ac_pole rise_large_ps]
} -match each_within -result [lrepeat 2 [list [benches_timing_test::hand rise_ps] $benches_timing_test::tolerance_ps]]
# 10-90 % rise 257.28 ps, against 214.91 ps for the Gaussian alone.

test benches-timing-pulse-2.3 {one pole: width from the hand calculation} -body {
    list [benches_timing_test::figure pulse ac_pole fwhm_small_ps] \
        [benches_timing_test::figure pulse ac_pole fwhm_large_ps]
} -match each_within -result [lrepeat 2 [list [benches_timing_test::hand fwhm_ps] $benches_timing_test::tolerance_ps]]
# Half the peak at -53.35 ps and +448.65 ps, 502.00 ps apart.

# PLANTED BUGS
# Each patch goes onto a copy of walk.sp. The unpatched copy must pass first, so that a run that
# cannot start does not pass for a caught bug.
test benches-timing-walk-3.1 {planted bugs: the unpatched copy agrees with the hand calculation} -body {
    benches_timing_test::walk_copy_misses [benches_timing_test::bench_copy walk unpatched]
} -result {}

test benches-timing-walk-3.2 {planted bugs: crossings on the falling edge are caught} -body {
    benches_timing_test::walk_copy_misses [benches_timing_test::bench_copy walk falling_edge walk_falling_edge.patch]
} -result {cross_2u_ps cross_6u3_ps cross_20u_ps cross_63u_ps cross_200u_ps walk_ps}

test benches-timing-walk-3.3 {planted bugs: a flipped sign is caught} -body {
    benches_timing_test::walk_copy_misses [benches_timing_test::bench_copy walk sign walk_sign.patch]
} -result {cross_2u_ps cross_6u3_ps cross_20u_ps cross_63u_ps cross_200u_ps walk_ps}

# NEGATIVE-GOING OUTPUT
test benches-timing-walk-4.1 {sign error: the bench refuses the walk in its own words} -body {
    benches_timing_test::figures [benches_timing_test::bench_copy walk refused walk_sign.patch] [benches_timing_test::standin ac_pole]
} -returnCodes error -match glob -result {*walk bench: the 2 uA pulse is negative-going*}

# JITTER BENCH
# tia_jitter_pole.spice is the one-pole stand-in with the thermal noise of 1 kOhm sensed at each
# input. The bench sizes its sources from the stand-in's noise, sets the pulse to SNR 100, and the
# one-pole hand calculation above gives each figure.

# Output rms from 1 kHz to 2 GHz: each side adds (2 kOhm)^2 x 4kT/1 kOhm over the pole, so
# v^2 = 2 x 4e6 x 4kT/1e3 x f_p (atan(2 GHz/f_p) - atan(1 kHz/f_p)), f_p = 1/(2 pi tau) = 500 MHz.
proc benches_timing_test::jitter_noise_v {} {
    variable tau
    set pole [expr {1 / (2 * acos(-1) * $tau)}]
    set thermal [expr {4 * 1.380649e-23 * 300.15 / 1e3}]
    return [expr {sqrt(2 * 4e6 * $thermal * $pole * (atan(2e9 / $pole) - atan(1e3 / $pole)))}]
}

# Each source's density makes the held steps' output power that rms: density^2 times the integral
# of sinc^2(pi f 50 ps) x 2 x (2 kOhm)^2 / (1 + (f/f_p)^2) from 1 kHz to 20 GHz. Simpson's rule in
# steps of 1 MHz, a five-hundredth of the pole.
proc benches_timing_test::jitter_density_pa {} {
    variable tau
    set pole [expr {1 / (2 * acos(-1) * $tau)}]
    set intervals 20000
    set low 1e3
    set step [expr {(20e9 - $low) / $intervals}]
    set sum 0
    for {set index 0} {$index <= $intervals} {incr index} {
        set frequency [expr {$low + $index * $step}]
        set x [expr {acos(-1) * $frequency * 50e-12}]
        set value [expr {(sin($x) / $x) ** 2 * 2 * 4e6 / (1 + ($frequency / $pole) ** 2)}]
        set weight [expr {$index == 0 || $index == $intervals ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    set power [expr {$sum * $step / 3}]
    return [expr {[benches_timing_test::jitter_noise_v] / sqrt($power) * 1e12}]
}

# The response's slope, the closed form's derivative.
proc benches_timing_test::one_pole_derivative {time} {
    variable sigma
    variable tau
    return [expr {$sigma / $tau * sqrt(acos(-1) / 2) * exp($sigma * $sigma / (2 * $tau * $tau) - $time / $tau)
        * [benches_timing_test::one_pole_slope $time]}]
}

# The jitter figures by hand. At SNR 100 the output peaks at 100 v, so sigma_t = v / slope is the
# peak over 100 times the response's derivative at its half point. The bench's slope is the chord
# from 45 to 55 % of the peak.
proc benches_timing_test::jitter_hand {} {
    variable sigma
    variable tau
    set peak [benches_timing_test::hand peak]
    set noise [benches_timing_test::jitter_noise_v]
    set peak_time [benches_timing_test::bisect one_pole_slope [expr {-3 * $sigma}] [expr {6 * $sigma}]]
    set early [expr {-6 * $sigma}]
    set half [benches_timing_test::bisect [list one_pole_above [expr {0.5 * $peak}]] $early $peak_time]
    set below [benches_timing_test::bisect [list one_pole_above [expr {0.45 * $peak}]] $early $peak_time]
    set above [benches_timing_test::bisect [list one_pole_above [expr {0.55 * $peak}]] $early $peak_time]
    return [dict create \
        noise_mv [expr {$noise * 1e3}] \
        amplitude_ua [expr {100 * $noise / (4e3 * $peak) * 1e6}] \
        peak_mv [expr {100 * $noise * 1e3}] \
        clean_cross_ps [expr {$half * 1e12}] \
        slope_mv_per_ps [expr {0.1 * 100 * $noise * 1e3 / (($above - $below) * 1e12)}] \
        jitter_ps [expr {$peak / (100 * [benches_timing_test::one_pole_derivative $half]) * 1e12}]]
}

# The bench reads the noise and the density within 0.5 %, which leaves room for ngspice's
# integration of the noise and of the transfers on 100 points a decade. A wrong sinc or a density
# taken once instead of twice misses by 2 % or more. The jitter of 200 pulses carries a statistical
# error of 1/sqrt(398), 5 %, so it is held within 15 %, where a factor of 2 fails.
test benches-timing-jitter-1.1 {one pole: the noise analysis' output rms by hand} -body {
    benches_timing_test::figure jitter jitter_pole noise_mv
} -match within -result [list [dict get [benches_timing_test::jitter_hand] noise_mv] 0.5%]
# 0.29649 mV.

test benches-timing-jitter-1.2 {one pole: each source's density by hand} -body {
    benches_timing_test::figure jitter jitter_pole density_pa
} -match within -result [list [benches_timing_test::jitter_density_pa] 0.5%]
# 3.838 pA/sqrt(Hz), below the resistors' own 4.071 pA/sqrt(Hz), since the transient's noise
# reaches past 2 GHz and the noise analysis stops there.

test benches-timing-jitter-1.3 {one pole: the static rms within 10 % of the hand calculation} -body {
    benches_timing_test::figure jitter jitter_pole static_mv
} -match within -result [list [dict get [benches_timing_test::jitter_hand] noise_mv] 10%]

test benches-timing-jitter-1.4 {one pole: the static ratio is the static rms over the noise analysis'} -body {
    set figures [benches_timing_test::bench jitter jitter_pole]
    expr {[dict get $figures static_ratio] * [dict get $figures noise_mv] / [dict get $figures static_mv]}
} -match within -result {1 0.01%}

test benches-timing-jitter-1.5 {one pole: SNR 100, the peak and the amplitude that give it} -body {
    lmap name {snr peak_mv amplitude_ua} {
        benches_timing_test::figure jitter jitter_pole $name
    }
} -match each_within -result [list {100 0.1%} \
    [list [dict get [benches_timing_test::jitter_hand] peak_mv] 0.5%] \
    [list [dict get [benches_timing_test::jitter_hand] amplitude_ua] 0.5%]]
# 29.649 mV from 13.972 uA, 4 kOhm x 0.53052 x 13.972 uA.

test benches-timing-jitter-1.6 {one pole: the noiseless crossing and the slope there} -body {
    list [benches_timing_test::figure jitter jitter_pole clean_cross_ps] \
        [benches_timing_test::figure jitter jitter_pole slope_mv_per_ps]
} -match each_within -result [list \
    [list [dict get [benches_timing_test::jitter_hand] clean_cross_ps] $benches_timing_test::tolerance_ps] \
    [list [dict get [benches_timing_test::jitter_hand] slope_mv_per_ps] 1%]]
# -53.35 ps, as the walk bench's 2 uA pulse, and 0.1142 mV/ps.

test benches-timing-jitter-1.7 {one pole: the jitter by hand} -body {
    benches_timing_test::figure jitter jitter_pole jitter_ps
} -match within -result [list [dict get [benches_timing_test::jitter_hand] jitter_ps] 15%]
# 2.595 ps.

test benches-timing-jitter-1.8 {one pole: the crossings' mean lies at the noiseless crossing} -body {
    benches_timing_test::figure jitter jitter_pole cross_ps
} -match within -result [list [dict get [benches_timing_test::jitter_hand] clean_cross_ps] 1.0]

test benches-timing-jitter-1.9 {one pole: the bench returns only its figures} -body {
    lsort [dict keys [benches_timing_test::bench jitter jitter_pole]]
} -result {amplitude_ua clean_cross_ps cross_ps density_pa jitter_ps noise_mv peak_mv slope_mv_per_ps snr static_mv static_ratio}

test benches-timing-jitter-1.10 {one pole: the jitter check passes with the pulse bench's rise} -body {
    set checked [bharal::jitter::check [benches_timing_test::bench jitter jitter_pole] \
        [benches_timing_test::figure pulse jitter_pole rise_small_ps]]
    list [dict get $checked rule_ps] [dict get $checked slope_ps]
} -match each_within -result {{2.573 0.5%} {2.595 1.5%}}
# 257.28 ps / 100, and 0.29649 mV over the 0.1142 mV/ps chord, 2.595 ps.

# REPEATS
# Two runs of one deck under seed 1, each run afresh.
proc benches_timing_test::twice {deck names} {
    set figures {}
    foreach run {1 2} {
        set printed [bharal::spice::run $deck [benches_timing_test::standin jitter_pole] -corner tt -temp 27 -seed 1]
        lappend figures [lmap name $names {dict get $printed $name}]
    }
    return $figures
}

test benches-timing-jitter-2.1 {the bench gives the same figures on two runs} -body {
    lassign [benches_timing_test::twice [file join $benches_timing_test::benches jitter.sp] {static_mv jitter_ps cross_ps}] first second
    expr {$first eq $second ? "same" : "$first against $second"}
} -result same

test benches-timing-jitter-2.2 {a trnoise deck differs between two runs} -body {
    lassign [benches_timing_test::twice [file join $benches_timing_test::cases jitter_trnoise.sp] trnoise_mv] first second
    expr {$first != $second}
} -result 1

# PLANTED BUGS AND THE STATIC GATE
# Each patch or edit goes onto a copy of jitter.sp.
proc benches_timing_test::jitter_checked {deck} {
    set figures [benches_timing_test::figures $deck [benches_timing_test::standin jitter_pole]]
    return [bharal::jitter::check $figures [benches_timing_test::figure pulse jitter_pole rise_small_ps]]
}

test benches-timing-jitter-3.1 {planted bugs: the unpatched copy passes the check} -body {
    dict keys [benches_timing_test::jitter_checked [benches_timing_test::bench_copy jitter jitter_unpatched]]
} -result {rule_ps rule_ratio slope_ps slope_ratio}

test benches-timing-jitter-3.2 {planted bugs: crossings on the falling edge are caught} -body {
    benches_timing_test::jitter_checked [benches_timing_test::bench_copy jitter jitter_falling jitter_falling_edge.patch]
} -returnCodes error -match glob -result {jitter: *the crossings' mean * lies * ps from the noiseless crossing at -53.* ps}

test benches-timing-jitter-3.3 {planted bugs: a jitter twice too large is caught by both estimates} -body {
    benches_timing_test::jitter_checked [benches_timing_test::bench_copy jitter jitter_doubled jitter_doubled.patch]
} -returnCodes error -match glob -result {jitter: the jitter * ps is 2.0* times t_r / SNR = *; the jitter * ps is 2.0* times sigma_v / slope = *}

# A copy whose sources are scaled by a factor gives a static ratio that factor times the bench's
# own, since the stand-in is linear and the seed holds the random steps. The factors put the ratio
# at 0.89, 0.91, 1.09 and 1.11.
proc benches_timing_test::static_scaled {name target} {
    set ratio [benches_timing_test::figure jitter jitter_pole static_ratio]
    set factor [expr {$target / $ratio}]
    set deck [benches_timing_test::bench_copy jitter $name]
    set text [bharal::params::slurp $deck]
    set edited [string map [list {set noise_gain = $&sigma_a} "let sigma_a = sigma_a*$factor\nset noise_gain = \$&sigma_a"] $text]
    if {$edited eq $text} {
        error "the edit leaves the copy of jitter.sp as it was"
    }
    set channel [open $deck w]
    puts -nonewline $channel $edited
    close $channel
    return [dict get [benches_timing_test::figures $deck [benches_timing_test::standin jitter_pole]] static_ratio]
}

test benches-timing-jitter-4.1 {static gate: a ratio of 1.11 fails the run} -body {
    benches_timing_test::static_scaled static_high_past 1.11
} -returnCodes error -match glob -result {*jitter bench: the static rms is outside 10 %*}

test benches-timing-jitter-4.2 {static gate: a ratio of 1.09 passes} -body {
    benches_timing_test::static_scaled static_high_inside 1.09
} -match within -result {1.09 0.001}

test benches-timing-jitter-4.3 {static gate: a ratio of 0.89 fails the run} -body {
    benches_timing_test::static_scaled static_low_past 0.89
} -returnCodes error -match glob -result {*jitter bench: the static rms is outside 10 %*}

test benches-timing-jitter-4.4 {static gate: a ratio of 0.91 passes} -body {
    benches_timing_test::static_scaled static_low_inside 0.91
} -match within -result {0.91 0.001}

# PULSE SOURCES
test benches-timing-pulses-1.1 {the committed decks carry the sources bharal pulses writes} -body {
    bharal::pulses::main --check
} -result {}

test benches-timing-pulses-1.2 {walk: the greatest current is 200 uA at 85 ns} -body {
    set greatest {0 0}
    foreach {time current} [bharal::pulses::samples walk] {
        if {$current > [lindex $greatest 1]} {
            set greatest [list $time $current]
        }
    }
    return $greatest
} -match each_within -result {{85e-9 1e-18} {200e-6 1e-12}}

# The samples of each pulse must climb strictly to its centre and fall strictly after: 128 samples
# each side, and the zero one step beyond each end.
test benches-timing-pulses-1.3 {walk: the samples rise then fall around each centre} -body {
    lmap centre {5e-9 25e-9 45e-9 65e-9 85e-9} {
        set rises 0
        set falls 0
        set breaks 0
        foreach {time current} [lrange [benches_timing_test::near walk $centre] 2 end] \
                {previous_time previous_current} [lrange [benches_timing_test::near walk $centre] 0 end-2] {
            if {$time <= $centre && $current > $previous_current} {
                incr rises
            } elseif {$previous_time >= $centre && $current < $previous_current} {
                incr falls
            } else {
                incr breaks
            }
        }
        list $rises $falls $breaks
    }
} -result {{129 129 0} {129 129 0} {129 129 0} {129 129 0} {129 129 0}}

# Linear interpolation between 5 ps samples moves each half point by under 0.01 ps, since the
# Gaussian's curvature there, 0.19/sigma^2 of its peak, bends it by (5 ps)^2/8 x 0.19/sigma^2 =
# 3.7e-5 of the peak, where it falls 0.0046 of the peak per ps. 0.1 ps holds that, while a sigma
# 1 % off moves the width 3 ps.
# Between two pulses the source holds zero, from one step after the last sample of one (5.645 ns) to one
# step before the first of the next (24.355 ns), and nothing else lies between.
test benches-timing-pulses-1.3.1 {walk: zero between the pulses} -body {
    set samples [bharal::pulses::samples walk]
    lmap {time current} $samples {
        expr {$time > 5.644e-9 && $time < 24.356e-9 ? $current : [continue]}
    }
} -result {0 0}

test benches-timing-pulses-1.3.2 {overlapping pulses fail} -body {
    set saved $bharal::pulses::decks
    dict set bharal::pulses::decks walk pulses {{2e-6 5e-9} {6.3e-6 6.2e-9}}
    try {
        bharal::pulses::samples walk
    } finally {
        set bharal::pulses::decks $saved
    }
} -returnCodes error -result {pulses: the walk deck's pulse at 6.2e-09 s starts before the last one ends}

test benches-timing-pulses-1.3.3 {a pulse too near time zero fails} -body {
    set saved $bharal::pulses::decks
    dict set bharal::pulses::decks walk pulses {{2e-6 0.6e-9}}
    try {
        bharal::pulses::samples walk
    } finally {
        set bharal::pulses::decks $saved
    }
} -returnCodes error -result {pulses: the walk deck's pulse at 6e-10 s starts before the last one ends}

test benches-timing-pulses-1.3.4 {a deck that ends within its last pulse fails} -body {
    set saved $bharal::pulses::decks
    dict set bharal::pulses::decks walk end 85.5e-9
    try {
        bharal::pulses::samples walk
    } finally {
        set bharal::pulses::decks $saved
    }
} -returnCodes error -result {pulses: the walk deck ends at 8.55e-08 s, before its last pulse}

test benches-timing-pulses-1.4 {walk: the 2 uA pulse's half points lie 300 ps apart} -body {
    lassign [benches_timing_test::half_points [benches_timing_test::near walk 5e-9] 1e-6] lead trail
    expr {($trail - $lead) * 1e12}
} -match within -result {300 0.1}

test benches-timing-pulses-1.5 {an unknown deck fails} -body {
    bharal::pulses::samples nodeck
} -returnCodes error -match glob -result {*no pulses for the deck nodeck*}

test benches-timing-pulses-1.6 {a text without an IIN line fails} -body {
    bharal::pulses::replace walk "TIA walk bench\nXdut INP INN OUTP OUTN PD VDD VSS tia\n.end\n"
} -returnCodes error -match glob -result {*walk deck has no IIN line*}

test benches-timing-pulses-1.7 {a hand-edited source is rewritten as committed} -body {
    set committed [bharal::params::slurp [file join $benches_timing_test::benches walk.sp]]
    set edited [string map {{4.995e-09 1.99846e-06 5e-09 2e-06} {4.995e-09 1.99846e-06 5e-09 2.1e-06}} $committed]
    set written [bharal::pulses::replace walk $edited]
    list [expr {$edited ne $committed}] [expr {$written ne $edited}] [expr {$written eq $committed}]
} -result {1 1 1}

test benches-timing-pulses-1.8 {--check fails on a hand-edited deck and names only that deck} -body {
    benches_timing_test::pulses_in [benches_timing_test::scratch_root edited \
        {{4.995e-09 1.99846e-06 5e-09 2e-06} {4.995e-09 1.99846e-06 5e-09 2.1e-06}}] --check
} -returnCodes error -match regexp -result {^pulses: \S+/edited/benches/tia/walk\.sp differ from what bharal pulses writes$}

test benches-timing-pulses-1.9 {without --check the edited deck is written back as committed} -body {
    set root [benches_timing_test::scratch_root rewritten \
        {{4.995e-09 1.99846e-06 5e-09 2e-06} {4.995e-09 1.99846e-06 5e-09 2.1e-06}}]
    benches_timing_test::pulses_in $root
    expr {[bharal::params::slurp [file join $root benches tia walk.sp]]
        eq [bharal::params::slurp [file join $benches_timing_test::benches walk.sp]]}
} -match glob -output {bharal pulses: wrote */rewritten/benches/tia/walk.sp
} -result 1

test benches-timing-pulses-1.10 {an unknown option fails} -body {
    bharal::pulses::main --nooption
} -returnCodes error -match glob -result {*unknown option --nooption*}

# TRAIN SOURCE
test benches-timing-pulses-2.1 {jitter: the train is the pulses' Gaussian once a period} -body {
    bharal::pulses::train
} -result {{BSHAPE SHAPE 0 V = exp(-pwr(abs(time - {period}*floor(time/{period}) - {period}/2), 2)/(2*pwr(1.27398e-10, 2))) * (time > {period})}}
# sigma = 300 ps / (2 sqrt(2 ln 2)) = 127.398 ps.

test benches-timing-pulses-2.2 {--check fails on a hand-edited train and names only jitter.sp} -body {
    benches_timing_test::pulses_in [benches_timing_test::scratch_root train_edited {1.27398e-10 1.3e-10} jitter] --check
} -returnCodes error -match regexp -result {^pulses: \S+/train_edited/benches/tia/jitter\.sp differ from what bharal pulses writes$}

test benches-timing-pulses-2.3 {a text without a BSHAPE line fails} -body {
    bharal::pulses::replace jitter "TIA jitter bench\nXdut INP INN OUTP OUTN PD VDD VSS tia\n.end\n"
} -returnCodes error -match glob -result {*jitter deck has no BSHAPE line*}

file delete -force $benches_timing_test::folder

cleanupTests
