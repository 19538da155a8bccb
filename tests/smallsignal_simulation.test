# The small-signal solver against ngspice: linear stand-in decks, the rppd resistance it reads, and the first-cut TIA.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval smallsignal_simulation_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable netlist [file join $cases first_cut.spice]
    variable tolerance 0.02

    # Peaking is held to 2 % of the stand-in's figure, and to 0.01 dB where that is smaller,
    # since a flat response reads 0 dB in both and 2 % of nothing is no tolerance.
    variable peaking_floor 0.01
}

# Solver against the stand-in deck. Returns the figures outside the tolerance.
proc smallsignal_simulation_test::compare {circuit name} {
    set solved [bharal::smallsignal::solve $circuit]
    set simulated [bharal::smallsignal::simulate $circuit $name]
    foreach figure {zt_ohm bandwidth_hz peaking_db output_noise_v} {
        puts [format "%s %s: solver %.6g, stand-in %.6g" $name $figure [dict get $solved $figure] [dict get $simulated $figure]]
    }
    return [smallsignal_simulation_test::misses $solved $simulated]
}

proc smallsignal_simulation_test::misses {solved simulated} {
    variable tolerance
    variable peaking_floor
    set misses {}
    foreach figure {zt_ohm bandwidth_hz peaking_db output_noise_v} {
        set ours [dict get $solved $figure]
        set theirs [dict get $simulated $figure]
        set allowed [expr {$tolerance * abs($theirs)}]
        if {$figure eq "peaking_db"} {
            set allowed [expr {max($allowed, $peaking_floor)}]
        }
        if {!([bharal::tables::finite $ours] && abs($ours - $theirs) <= $allowed)} {
            lappend misses $figure
        }
    }
    return $misses
}

# The bench rows outside the prediction check's 30 %, peaking left out.
proc smallsignal_simulation_test::bench_misses {rows} {
    set misses {}
    foreach row $rows {
        lassign $row label predicted simulated key
        if {$key eq "peaking"} continue
        if {!([bharal::tables::finite $predicted] && abs($predicted - $simulated) <= 0.3 * abs($simulated))} {
            lappend misses $key
        }
    }
    return $misses
}

# TOLERANCES
namespace eval smallsignal_simulation_test {
    variable standin {zt_ohm 1000.0 bandwidth_hz 1e9 peaking_db 2.0 output_noise_v 1e-3}
}

foreach {name figure value result} {
    inside-zt zt_ohm 1019.0 {}
    past-zt zt_ohm 1021.0 zt_ohm
    below-bandwidth bandwidth_hz 0.979e9 bandwidth_hz
    past-peaking peaking_db 2.041 peaking_db
    past-noise output_noise_v 1.021e-3 output_noise_v
    not-a-number zt_ohm NaN zt_ohm
} {
    test smallsignal-simulation-tolerance-$name "2 % between solver and stand-in, $name" -body {
        smallsignal_simulation_test::misses [dict replace $smallsignal_simulation_test::standin $figure $value] \
            $smallsignal_simulation_test::standin
    } -result $result
}

foreach {name solver standin result} {
    inside {0.009} {0.0} {}
    past {0.011} {0.0} peaking_db
} {
    test smallsignal-simulation-tolerance-flat-$name "a flat response's peaking within 0.01 dB, $name" -body {
        smallsignal_simulation_test::misses [dict replace $smallsignal_simulation_test::standin peaking_db $solver] \
            [dict replace $smallsignal_simulation_test::standin peaking_db $standin]
    } -result $result
}

foreach {name rows result} {
    inside {{t 1.29 1.0 transimpedance} {b 0.71 1.0 bandwidth}} {}
    past-high {{t 1.31 1.0 transimpedance} {b 1.0 1.0 bandwidth}} transimpedance
    past-low {{t 1.0 1.0 transimpedance} {b 0.69 1.0 bandwidth}} bandwidth
    peaking {{p 5.0 0.0 peaking} {n 1.0 1.0 input_noise}} {}
} {
    test smallsignal-simulation-bench-gate-$name "30 % between solver and bench, $name" -body {
        smallsignal_simulation_test::bench_misses $rows
    } -result $result
}

# LINEAR STAND-IN
test smallsignal-simulation-peaking {a half circuit with about 2 dB of peaking agrees with its stand-in within 2 %} -body {
    set arguments [bharal::params::slurp [file join $smallsignal_simulation_test::cases smallsignal_peaking.tcl]]
    set arguments [join [lsearch -all -inline -not -regexp [split $arguments \n] {^#}] " "]
    smallsignal_simulation_test::compare [bharal::smallsignal::tia {*}$arguments] peaking
} -result {}

# The layout's couplings, as the sizer's layout passes add them: X to its own and to the opposite
# output, and the input to X and to the opposite X. Without them the solver's figures move by
# more than the tolerance, so the stand-in tells a coupling stamped with the wrong sign.
test smallsignal-simulation-couplings {the peaked half circuit with coupling capacitors agrees with its stand-in within 2 %} -body {
    set arguments [bharal::params::slurp [file join $smallsignal_simulation_test::cases smallsignal_peaking.tcl]]
    set arguments [join [lsearch -all -inline -not -regexp [split $arguments \n] {^#}] " "]
    set plain [bharal::smallsignal::tia {*}$arguments]
    set coupled $plain
    foreach element {{capacitor coupling.x.y x y 8e-15} {capacitor coupling.x.-y x -y 3e-15}
            {capacitor coupling.in.x in x 4e-15} {capacitor coupling.in.-x in -x 1e-15}} {
        dict lappend coupled elements $element
    }
    set moved [smallsignal_simulation_test::misses [bharal::smallsignal::solve $coupled] [bharal::smallsignal::solve $plain]]
    list [smallsignal_simulation_test::compare $coupled couplings] [expr {[llength $moved] > 0}]
} -result {{} 1}

test smallsignal-simulation-first-cut {the first cut's half circuit at tt, 27 C agrees with its stand-in within 2 %} -body {
    set circuit [bharal::smallsignal::operating_point $smallsignal_simulation_test::netlist tt 27]
    smallsignal_simulation_test::compare $circuit first-cut
} -result {}

# RPPD RESISTANCE
# The operating-point deck reads r_dc. It must be the resistance that an AC run sees, with no
# current and with 0.3 V across, while the model's r_ac leaves out the contacts.
test smallsignal-simulation-rppd {r_dc is the rppd's AC resistance and r_ac is not} -body {
    set figures [bharal::spice::run [file join $smallsignal_simulation_test::cases rppd_resistance.sp] \
        [file join $smallsignal_simulation_test::cases rppd_resistance.spice] -corner tt -temp 27]
    set result {}
    foreach case {zero bias} {
        set ac [dict get $figures ${case}_ac_ohm]
        puts [format "rppd 1 x 7.8 um, %s: AC %.6g, r_dc %.6g, r_ac %.6g Ohm" $case $ac \
            [dict get $figures ${case}_dc_ohm] [dict get $figures ${case}_model_ac_ohm]]
        lappend result [expr {abs([dict get $figures ${case}_dc_ohm] / $ac - 1) < 0.001}] \
            [expr {abs([dict get $figures ${case}_model_ac_ohm] / $ac - 1) > 0.02}]
    }
    set result
} -result {1 1 1 1}

# FIRST CUT AGAINST THE BENCHES
# The first prediction, held to the prediction check's 30 %. Peaking is printed only, since
# the bench reads 0 dB for a flat response.
test smallsignal-simulation-benches {the solver on the first cut is within 30 % of the ac and noise benches at tt, 27 C} -body {
    set comparison [bharal::smallsignal::compare $smallsignal_simulation_test::netlist tt 27]
    foreach row [dict get $comparison rows] {
        lassign $row label predicted simulated key
        puts [format "first cut at tt, 27 C, %s: solver %.5g, bench %.5g" $label $predicted $simulated]
    }
    list [llength [dict get $comparison rows]] [smallsignal_simulation_test::bench_misses [dict get $comparison rows]]
} -result {4 {}}

cleanupTests
