# The small-signal half-circuit solver against hand cases, without ngspice.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval smallsignal_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable fixtures [file normalize [file join [file dirname [info script]] fixtures]]

    # By hand at DC, with i into in:
    #   x: vx = -gm1 R1 vin = -10 vin
    #   y: vy (1/R2 + 1/RF) = -gm3 vx - vin/RF, so vy = 0.0995 vin / 0.0015 = 66.333 vin
    #   in: i = (vin + vy)/RF, so vy/i = 2000 x 66.333 / 67.333 = 1970.297 Ohm
    # The floating source gives twice that and a source into one input gives it once.
    variable resistive {
        {resistor RF in -y 2000}
        {conductance RL1 x 0 2e-3}
        {conductance RL2 y 0 1e-3}
        {transconductance M1 x in 0.02}
        {transconductance M3 y x 0.01}
    }
}

proc smallsignal_test::circuit {elements} {
    return [dict create temp 300 nodes {in x y} input in output y elements $elements]
}

proc smallsignal_test::near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch smallsignal_near smallsignal_test::near

proc smallsignal_test::magnitudes {response} {
    set result {}
    foreach key {zt zt_single} {
        lappend result [format %.3f [::math::complexnumbers::mod [dict get $response $key]]]
    }
    return $result
}

# HAND CASES
test smallsignal-hand-1 {a resistive half circuit gives twice the single-ended transimpedance for the floating source} -body {
    smallsignal_test::magnitudes [bharal::smallsignal::response [smallsignal_test::circuit $smallsignal_test::resistive] 1.0]
} -result {3940.594 1970.297}

# The resistive case with gm3 2 mS, RF 100 kOhm, Cs 60 fF and cgd 2 fF from in to x. By hand,
# A = vy/vin = 0.01999 / 0.00101 = 19.792 and the gain to x is 10, so the Miller capacitance
# is 2 fF x 11 and CT = 60 + 22 = 82 fF. The loop gives one pole at
# (1 + A)/(2 pi RF CT) = 20.792 / (2 pi 1e5 82e-15) = 403.6 MHz. Without the Miller term
# CT would be 62 fF and the pole 533.7 MHz. The Miller form holds within 0.1 % here because
# A R1 is small against A_X RF. With RF 20 kOhm and gm3 10 mS, the lag of the gain through cgd
# would lower the input capacitance by about 6 % and the form would no longer hold.
test smallsignal-miller-1 {the bandwidth holds the Miller capacitance of cgd} -body {
    set elements [lreplace $smallsignal_test::resistive 0 0 {resistor RF in -y 100000}]
    set elements [lreplace $elements 4 4 {transconductance M3 y x 0.002}]
    lappend elements {capacitor CS in 0 60e-15} {capacitor CGD in x 2e-15}
    dict get [bharal::smallsignal::solve [smallsignal_test::circuit $elements]] bandwidth_hz
} -match smallsignal_near -result {403.6e6 0.01}

# Only RF is noisy. By hand, a current into y sees vin = -vy, vx = 10 vy and
# vy (1e-3 + 0.1) = j, so T(y) = 9.901 Ohm, and RF's source reaches the output through
# T(in) + T(y) = 1980.198 Ohm. Referred to the floating source (3940.594 Ohm) on both sides:
# in^2 = 2 x 4kT/RF x (1980.198 / 3940.594)^2 x B, with B = 10^9.3 - 10^3 Hz, the last point
# of the 1 kHz to 2 GHz grid at 100 points a decade.
test smallsignal-noise-1 {RF's noise referred to the floating source, by hand} -body {
    set noise [bharal::smallsignal::noise [smallsignal_test::circuit $smallsignal_test::resistive]]
    list [dict keys [dict get $noise sources]] [format %.4g [dict get $noise input_a]]
} -result [list RF [format %.4g [expr {sqrt(2 * 4 * 1.380649e-23 * 300 / 2000 * (1980.198 / 3940.594) ** 2 * (10 ** 9.3 - 1e3))}]]]

test smallsignal-noise-2 {a channel noise source adds in power to RF's} -body {
    set elements $smallsignal_test::resistive
    lappend elements {noise M1.channel x 0 1e-22}
    set noise [bharal::smallsignal::noise [smallsignal_test::circuit $elements]]
    set rf [bharal::smallsignal::noise [smallsignal_test::circuit $smallsignal_test::resistive]]
    set channel [dict get $noise sources M1.channel]
    expr {abs([dict get $noise output_v] ** 2 - [dict get $rf output_v] ** 2 - $channel ** 2) < 1e-9 * [dict get $noise output_v] ** 2}
} -result 1

test smallsignal-noise-3 {a circuit without noise sources fails} -body {
    bharal::smallsignal::noise [smallsignal_test::circuit {{conductance RF in -y 5e-4} {transconductance M1 y in 0.02} {conductance RL y 0 1e-3}}]
} -returnCodes error -result {smallsignal: the circuit has no noise source}

test smallsignal-bandwidth-1 {a response that does not fall below 10 GHz fails} -body {
    bharal::smallsignal::solve [smallsignal_test::circuit $smallsignal_test::resistive]
} -returnCodes error -match glob -result {smallsignal: the transimpedance does not fall 3 dB below 1e+10 Hz}

# PICKING THE GREATEST AND THE FIRST FALL
test smallsignal-peak-1 {the greater of two peaks, the greater one last} -body {
    bharal::smallsignal::peak {1e6 1e7 1e8 1e9 1e10} {1.0 1.2 1.0 1.5 0.5} 1e7
} -result {3 1.5}

test smallsignal-peak-2 {the greater of two peaks, the greater one first} -body {
    bharal::smallsignal::peak {1e6 1e7 1e8 1e9 1e10} {1.0 1.5 1.0 1.2 0.5} 1e7
} -result {1 1.5}

test smallsignal-peak-3 {a peak below the reference is not counted} -body {
    bharal::smallsignal::peak {1e6 1e7 1e8 1e9 1e10} {2.0 1.0 1.1 0.9 0.5} 1e7
} -result {2 1.1}

test smallsignal-crossing-1 {the first fall through the level, the deeper fall last} -body {
    bharal::smallsignal::crossing {1e6 1e7 1e8 1e9 1e10} {1.0 0.6 0.9 0.3 0.1} 0.7 1e6
} -result {1e6 1e7}

test smallsignal-crossing-2 {the first fall through the level, the deeper fall first} -body {
    bharal::smallsignal::crossing {1e6 1e7 1e8 1e9 1e10} {1.0 0.3 0.9 0.6 0.1} 0.7 1e6
} -result {1e6 1e7}

test smallsignal-crossing-3 {a fall below the reference is not counted} -body {
    bharal::smallsignal::crossing {1e6 1e7 1e8 1e9 1e10} {1.0 0.6 0.9 0.8 0.5} 0.7 1e7
} -result {1e9 1e10}

test smallsignal-crossing-4 {no fall gives nothing} -body {
    bharal::smallsignal::crossing {1e6 1e7 1e8} {1.0 0.9 0.8} 0.7 1e6
} -result {}

test smallsignal-grid-1 {the grid steps as an ngspice dec sweep and ends inside the band} -body {
    set grid [bharal::smallsignal::grid {1e3 2e9 100}]
    list [llength $grid] [lindex $grid 0] [format %.6g [lindex $grid end]]
} -result {631 1000.0 1.99526e+09}

# REAL DETERMINANT AND POLYNOMIALS IN S
test smallsignal-determinant-1 {a real determinant, the greater pivot last} -body {
    format %.12g [bharal::smallsignal::determinant {{1 2} {3 4}}]
} -result -2

test smallsignal-determinant-2 {a real determinant, the greater pivot first} -body {
    format %.12g [bharal::smallsignal::determinant {{3 4} {1 2}}]
} -result 2

test smallsignal-determinant-3 {a zero on the diagonal needs a row swap} -body {
    format %.12g [bharal::smallsignal::determinant {{0 1 2} {1 0 3} {4 -3 8}}]
} -result -2

test smallsignal-determinant-4 {a singular matrix gives zero} -body {
    bharal::smallsignal::determinant {{1 2} {2 4}}
} -result 0.0

# By hand, det(G + sC) = (1 + 5s)(4 + 8s) - (2 + 6s)(3 + 7s) = -2 - 4s - 2s^2.
test smallsignal-polynomial-1 {the determinant of G + sC as a polynomial in s} -body {
    lmap coefficient [bharal::smallsignal::polynomial {{1 2} {3 4}} {{5 6} {7 8}}] {format %.12g $coefficient}
} -result {-2 -4 -2}

# By hand, P(j omega) = 1 - 3 omega^2 + 2j omega, so |P|^2 = 1 - 2 omega^2 + 9 omega^4.
test smallsignal-squared-1 {the squared magnitude on j omega as a polynomial in omega^2} -body {
    bharal::smallsignal::squared {1.0 2.0 3.0}
} -result {1.0 -2.0 9.0}

test smallsignal-evaluate-1 {a polynomial at one point, lowest coefficient first} -body {
    bharal::smallsignal::evaluate {1.0 -2.0 9.0} 2.0
} -result 33.0

# SINGULAR MATRIX
# A node with nothing on it, and a pair of nodes joined only to each other.
foreach {name nodes extra} {
    empty-node {in x y z} {}
    floating-pair {in x y a b} {{resistor RA a b 100} {capacitor CA a b 1e-12}}
} {
    test smallsignal-singular-$name "solve fails on a singular matrix, $name" -body {
        set elements [concat $smallsignal_test::resistive {{capacitor CS in 0 60e-15}} $extra]
        bharal::smallsignal::solve [dict create temp 300 nodes $nodes input in output y elements $elements]
    } -returnCodes error -result {smallsignal: the nodal matrix is singular}

    test smallsignal-singular-$name-general "the general solver fails on the same matrix, $name" -body {
        set elements [concat $smallsignal_test::resistive {{capacitor CS in 0 60e-15}} $extra]
        bharal::smallsignal::transfers [dict create temp 300 nodes $nodes input in output y elements $elements] 1e6
    } -returnCodes error -result {smallsignal: the nodal matrix is singular}
}

# POLYNOMIALS AGAINST THE GENERAL SOLVER
namespace eval smallsignal_test {
    variable miller [lreplace $resistive 0 0 {resistor RF in -y 100000}]
    set miller [lreplace $miller 4 4 {transconductance M3 y x 0.002}]
    lappend miller {capacitor CS in 0 60e-15} {capacitor CGD in x 2e-15}

    # The Miller case with noise between two plain nodes.
    variable across [concat $miller {{resistor RX in x 50000} {noise NX x y 1e-22}}]
}

proc smallsignal_test::load {name} {
    variable cases
    set text [bharal::params::slurp [file join $cases $name]]
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^#}] " "]
}

proc smallsignal_test::circuits {} {
    variable miller
    variable across
    return [dict create \
        first-cut [dict create {*}[smallsignal_test::load smallsignal_first_cut.tcl]] \
        peaking [bharal::smallsignal::tia {*}[smallsignal_test::load smallsignal_peaking.tcl]] \
        miller [smallsignal_test::circuit $miller] \
        across [smallsignal_test::circuit $across]]
}

# The frequencies of the ac band at 10 points a decade where the polynomials and the general
# solver differ by more than 1e-9 in the floating-source transimpedance or in a node's transfer.
proc smallsignal_test::general_misses {circuit} {
    set expansion [bharal::smallsignal::expansion $circuit]
    set squares [lmap numerator [dict get $expansion numerators] {bharal::smallsignal::squared $numerator}]
    set misses {}
    foreach frequency [bharal::smallsignal::grid {1e3 10e9 10}] {
        set x [expr {(2 * acos(-1) * $frequency) ** 2}]
        set divisor [bharal::smallsignal::divisor [dict get $expansion denominator] $x]
        set ours [lmap square $squares {expr {sqrt([bharal::smallsignal::evaluate $square $x] / $divisor)}}]
        lappend ours [bharal::smallsignal::transimpedance $expansion $frequency]
        set theirs [lmap transfer [bharal::smallsignal::transfers $circuit $frequency] {::math::complexnumbers::mod $transfer}]
        lappend theirs [bharal::smallsignal::magnitude $circuit $frequency]
        foreach one $ours other $theirs {
            if {!(abs($one - $other) <= 1e-9 * $other)} {
                lappend misses $frequency
                break
            }
        }
    }
    return $misses
}

foreach name {first-cut peaking miller} {
    test smallsignal-general-$name "the polynomials agree with the general solver on every node, $name" -body {
        smallsignal_test::general_misses [dict get [smallsignal_test::circuits] $name]
    } -result {}
}

# FIGURES AS BEFORE THE POLYNOMIALS
# The figures of bharal::smallsignal::solve with lib/bharal/smallsignal.tcl as at commit 57b42c4,
# which solved the complex matrix at every frequency, printed to 10 digits.
namespace eval smallsignal_test {
    variable before {
        first-cut {zt_ohm 3746.690607 zt_single_ohm 1873.345303 bandwidth_hz 1290573381 peaking_db 7.233345418e-06 noise_sources {RF 0.0002679731749 RL1 0.0001724673125 RL2 8.716103001e-05 M1.channel 0.0003415648766 M3.channel 0.0001688186802 M6.channel 3.501710469e-05} output_noise_v 0.0005055137494 input_noise_a 1.349227365e-07}
        peaking {zt_ohm 3747.036509 zt_single_ohm 1873.518255 bandwidth_hz 1098854272 peaking_db 1.954074887 noise_sources {RF 0.0002840063159 RL1 0.000141828359 RL2 7.079336987e-05 M1.channel 0.000281068879 M3.channel 0.0001370947745 M6.channel 2.877886057e-05} output_noise_v 0.000452116674 input_noise_a 1.206597995e-07}
        miller {zt_ohm 190322.76 zt_single_ohm 95161.38 bandwidth_hz 403643739 peaking_db 0.0001194759771 noise_sources {RF 0.001290870336} output_noise_v 0.001290870336 input_noise_a 6.782532664e-09}
        across {zt_ohm 92425.09683 zt_single_ohm 46212.54841 bandwidth_hz 825704948.5 peaking_db 2.853744926e-05 noise_sources {RF 0.0008402033351 RX 0.001176445995 NX 0.0008294473831} output_noise_v 0.001666718268 input_noise_a 1.803317849e-08}
    }
}

# The figures, and the noise sources by name, that differ from the expected ones by more than
# 1e-6 of their value, or peaking by more than 1e-6 dB, or are missing or not numbers.
proc smallsignal_test::figure_misses {solved expected} {
    set misses {}
    dict for {figure value} $expected {
        if {$figure eq "noise_sources"} {
            set sources [expr {[dict exists $solved noise_sources] ? [dict get $solved noise_sources] : {}}]
            if {[lsort [dict keys $sources]] ne [lsort [dict keys $value]]} {
                lappend misses noise_sources
            }
            dict for {name power} $value {
                if {![smallsignal_test::agrees $sources $name $power 1e-6 0.0]} {
                    lappend misses $name
                }
            }
        } elseif {$figure eq "peaking_db"} {
            if {![smallsignal_test::agrees $solved $figure $value 0.0 1e-6]} {
                lappend misses $figure
            }
        } elseif {![smallsignal_test::agrees $solved $figure $value 1e-6 0.0]} {
            lappend misses $figure
        }
    }
    return $misses
}

proc smallsignal_test::agrees {figures name expected relative absolute} {
    if {![dict exists $figures $name] || ![bharal::tables::finite [dict get $figures $name]]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $expected) <= max($relative * abs($expected), $absolute)}]
}

namespace eval smallsignal_test {
    variable expected {zt_ohm 1000.0 bandwidth_hz 1e9 peaking_db 2.0 noise_sources {RF 1e-4 M1.channel 2e-4} output_noise_v 3e-4}
}

foreach {name change result} {
    inside {dict set solved zt_ohm 1000.0009} {}
    past {dict set solved zt_ohm 1000.0011} zt_ohm
    past-low {dict set solved bandwidth_hz 0.9999989e9} bandwidth_hz
    peaking-inside {dict set solved peaking_db 2.0000009} {}
    peaking-past {dict set solved peaking_db 1.9999989} peaking_db
    source-past {dict set solved noise_sources M1.channel 2.000003e-4} M1.channel
    missing {dict unset solved output_noise_v} output_noise_v
    missing-source {dict unset solved noise_sources RF} {noise_sources RF}
    extra-source {dict set solved noise_sources RL1 1e-5} noise_sources
    garbled {dict set solved zt_ohm 1.0k} zt_ohm
    not-a-number {dict set solved zt_ohm NaN} zt_ohm
} {
    test smallsignal-figures-tolerance-$name "1e-6 between the solver and the figures before, $name" -body {
        set solved $smallsignal_test::expected
        eval $change
        smallsignal_test::figure_misses $solved $smallsignal_test::expected
    } -result $result
}

foreach name {first-cut peaking miller across} {
    test smallsignal-figures-$name "solve gives the figures of the complex solver within 1e-6, $name" -body {
        smallsignal_test::figure_misses [bharal::smallsignal::solve [dict get [smallsignal_test::circuits] $name]] \
            [dict get $smallsignal_test::before $name]
    } -result {}
}

# BAD CIRCUITS
foreach {name change message} {
    temp {dict unset circuit temp} {smallsignal: the circuit has no temp}
    elements {dict unset circuit elements} {smallsignal: the circuit has no elements}
    negative-temp {dict set circuit temp -1} {smallsignal: -temp must be positive, got -1}
    input {dict set circuit input z} {smallsignal: the input z is not a node}
    repeated-node {dict set circuit nodes {in x x y}} {smallsignal: the nodes must be distinct names, got in x x y}
    kind {dict lappend circuit elements {inductor L1 x 0 1e-9}} {smallsignal: L1 has the unknown kind inductor, expected one of resistor conductance capacitor transconductance noise}
    short-element {dict lappend circuit elements {capacitor C1 x 0}} {smallsignal: an element must be {kind name a b value}, got {capacitor C1 x 0}}
    repeated-name {dict lappend circuit elements {capacitor RF x 0 1e-15}} {smallsignal: RF stands twice}
    start {dict lappend circuit elements {capacitor C1 z 0 1e-15}} {smallsignal: C1 starts at z, which is not a node}
    end {dict lappend circuit elements {capacitor C1 x -z 1e-15}} {smallsignal: C1 ends at -z, which is not a node, 0 or a mirror}
    own-mirror {dict lappend circuit elements {capacitor C1 x -x 1e-15}} {smallsignal: C1 joins x to its own mirror}
    itself {dict lappend circuit elements {capacitor C1 x x 1e-15}} {smallsignal: C1 joins x to itself}
    ground-control {dict lappend circuit elements {transconductance G1 x 0 1e-3}} {smallsignal: G1 is controlled by ground}
    zero-resistor {dict lappend circuit elements {resistor R1 x 0 0}} {smallsignal: -R1 must be positive, got 0}
    negative-capacitor {dict lappend circuit elements {capacitor C1 x 0 -1e-15}} {smallsignal: -C1 must be zero or positive, got -1e-15}
    text-value {dict lappend circuit elements {capacitor C1 x 0 1fF}} {smallsignal: -C1 is not a number: 1fF}
} {
    test smallsignal-check-$name "a circuit with a bad $name fails" -body {
        set circuit [smallsignal_test::circuit $smallsignal_test::resistive]
        eval $change
        bharal::smallsignal::check $circuit
    } -returnCodes error -result $message
}

# TIA HALF CIRCUIT
namespace eval smallsignal_test {
    variable device {gm 0.02 gds 1e-3 cgg 180e-15 cgd 65e-15 cdd 93e-15 sid 2.5e-22}
    variable passives {-rf 2074 -rl1 262.5 -rl2 406.3 -cs 0.5e-12 -cl 50e-15 -temp 300.15}
}

test smallsignal-tia-1 {the TIA half circuit crosses RF and the feedback device to the other output} -body {
    set circuit [bharal::smallsignal::tia -m1 $smallsignal_test::device -m3 $smallsignal_test::device \
        -m5 $smallsignal_test::device {*}$smallsignal_test::passives]
    lsearch -all -inline -regexp [dict get $circuit elements] {-y}
} -result {{resistor RF in -y 2074} {transconductance M6.gm x -y 0.02} {capacitor M6.cgd x -y 65e-15}}

test smallsignal-tia-2 {the gate and drain capacitances to ground leave out cgd} -body {
    set circuit [bharal::smallsignal::tia -m1 $smallsignal_test::device -m3 $smallsignal_test::device \
        -m5 $smallsignal_test::device {*}$smallsignal_test::passives]
    set result {}
    foreach element [dict get $circuit elements] {
        if {[lindex $element 1] in {M1.cgs M1.cdb M6.cgs}} {
            lappend result [lrange $element 1 3] [format %.4g [lindex $element 4]]
        }
    }
    set result
} -result {{M1.cgs in 0} 1.15e-13 {M1.cdb x 0} 2.8e-14 {M6.cgs y 0} 1.15e-13}

foreach {name arguments message} {
    missing-device {-m1 $device -m3 $device {*}$passives} {tia: -m5 is missing}
    missing-figure {-m1 {gm 0.02 gds 1e-3 cgg 180e-15 cgd 65e-15 cdd 93e-15} -m3 $device -m5 $device {*}$passives} {tia: -m1 has no sid}
    not-a-dict {-m1 {gm 0.02 gds} -m3 $device -m5 $device {*}$passives} {tia: -m1 must be a dict of gm gds cgg cgd cdd sid, got gm 0.02 gds}
    zero-gm {-m1 {gm 0 gds 1e-3 cgg 180e-15 cgd 65e-15 cdd 93e-15 sid 1e-22} -m3 $device -m5 $device {*}$passives} {tia: -m1 gm must be positive, got 0}
    cgg-below-cgd {-m1 {gm 0.02 gds 1e-3 cgg 60e-15 cgd 65e-15 cdd 93e-15 sid 1e-22} -m3 $device -m5 $device {*}$passives} {tia: -m1 has cgg 60e-15 below its cgd 65e-15}
    missing-rf {-m1 $device -m3 $device -m5 $device -rl1 262.5 -rl2 406.3 -cs 0.5e-12 -cl 50e-15 -temp 300.15} {tia: -rf is missing}
    text-rf {-m1 $device -m3 $device -m5 $device -rf 2k -rl1 262.5 -rl2 406.3 -cs 0.5e-12 -cl 50e-15 -temp 300.15} {tia: -rf is not a number: 2k}
} {
    test smallsignal-tia-$name "the TIA half circuit with a bad $name fails" -body "
        namespace eval smallsignal_test {bharal::smallsignal::tia $arguments}
    " -returnCodes error -result $message
}

# STAND-IN DECK
test smallsignal-deck-1 {the stand-in deck puts each element on both sides and crosses RF} -body {
    set deck [bharal::smallsignal::deck [smallsignal_test::circuit $smallsignal_test::resistive] "Hand case"]
    lsearch -all -inline -regexp [split $deck \n] {^(RRF|GM1|IIN)}
} -result {{RRF_a in_a y_b 2000} {GM1_a x_a 0 in_a 0 0.02} {RRF_b in_b y_a 2000} {GM1_b x_b 0 in_b 0 0.02} {IIN in_b in_a dc 0 ac 1}}

test smallsignal-deck-2 {a noise source is a G source on 1 Ohm with the density's gain} -body {
    set elements $smallsignal_test::resistive
    lappend elements {noise M1.channel x 0 1e-22}
    set deck [bharal::smallsignal::deck [smallsignal_test::circuit $elements] "Hand case"]
    set line [lsearch -inline -regexp [split $deck \n] {^GM1_channel_a }]
    list [lrange $line 0 4] [format %.5g [lindex $line 5]]
} -result [list {GM1_channel_a x_a 0 unit_M1_channel_a 0} [format %.5g [expr {sqrt(1e-22 / (4 * 1.380649e-23 * 300))}]]]

# SIGN-OFF FIGURES
# The fixture is signoff 1.6c's spec/values.csv from the CI run of commit 136b688, unchanged,
# with its CRLF line ends. The cases are copies with one change each.
test smallsignal-values-1 {signoff's figures at one corner and temperature} -body {
    set values [bharal::smallsignal::signoff_values [file join $smallsignal_test::fixtures signoff_values_tia.csv] tt 27]
    list [dict get $values transimpedance] [dict get $values bandwidth] [dict get $values input_noise]
} -result {{3.771701 kOhm layout} {1195.372 MHz layout} {135.46099194 nA layout}}

foreach {name file message} {
    garbled signoff_values_garbled.csv {smallsignal: *signoff_values_garbled.csv: bandwidth at tt temp=27 has no number}
    header signoff_values_no_header.csv {smallsignal: *signoff_values_no_header.csv: unexpected header transimpedance {tt temp=-40} 3.788353 kOhm layout}
    twice values_twice.csv {smallsignal: *values_twice.csv: transimpedance at tt temp=27 stands twice}
    short-line values_short_line.csv {smallsignal: *values_short_line.csv: line 3 has 4 fields, expected 5: bandwidth,tt temp=27,1195.372,MHz}
    missing-row signoff_values_no_noise.csv {smallsignal: * has no input_noise at tt temp=27}
} {
    test smallsignal-values-$name "signoff's figures with a $name fail" -body {
        bharal::smallsignal::signoff_values [file join $smallsignal_test::cases $file] tt 27
    } -returnCodes error -match glob -result $message
}

test smallsignal-values-missing {a missing values file fails} -body {
    bharal::smallsignal::signoff_values [file join $smallsignal_test::cases no_such_values.csv] tt 27
} -returnCodes error -match glob -result {*no_such_values.csv*}

# COMMAND
foreach {name arguments} {
    block {postamp}
    odd {tia --corner}
    option {tia --seed 1}
    empty {tia --values {}}
} {
    test smallsignal-command-$name "bharal solve with a bad $name fails before any run" -body {
        bharal::smallsignal::main {*}$arguments
    } -returnCodes error -result {usage: bharal solve tia ?--corner C? ?--temp T? ?--values FILE?}
}

test smallsignal-command-values {bharal solve with a garbled values file fails before any run} -body {
    bharal::smallsignal::main tia --values [file join $smallsignal_test::cases signoff_values_garbled.csv]
} -returnCodes error -match glob -result {smallsignal: *signoff_values_garbled.csv: bandwidth at tt temp=27 has no number}

# NODE LIMIT
# A chain of N nodes, each joined to the next and to ground by 1 kOhm, driven at the first.
proc smallsignal_test::chain {count} {
    set nodes [lmap k [lsearch -all [lrepeat $count x] x] {expr {"n$k"}}]
    set elements {}
    foreach node $nodes {
        lappend elements [list resistor R$node $node 0 1e3]
    }
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        lappend elements [list resistor R$a$b $a $b 1e3]
    }
    return [dict create temp 300 nodes $nodes input [lindex $nodes 0] output [lindex $nodes end] elements $elements]
}

test smallsignal-expansion-limit-1 {the expansion takes a circuit of 8 nodes} -body {
    dict exists [bharal::smallsignal::expansion [smallsignal_test::chain 8]] denominator
} -result 1

test smallsignal-expansion-limit-2 {the expansion refuses a circuit of 9 nodes} -body {
    bharal::smallsignal::expansion [smallsignal_test::chain 9]
} -returnCodes error -result {smallsignal: the circuit has 9 nodes, and the expansion takes at most 8}

cleanupTests
