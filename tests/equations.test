# The sizing equations against hand cases, without ngspice.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval equations_test {
    variable pi [expr {acos(-1)}]
}

# Relative tolerance: the result is {value tolerance}.
proc equations_test::near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch equations_near equations_test::near

# Absolute tolerance: the result is {value tolerance}.
proc equations_test::within {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
customMatch equations_within equations_test::within

# Each figure of a dict or list within its own relative tolerance: the result is {key value tolerance ...}.
proc equations_test::figures {expected actual} {
    foreach {key value tolerance} $expected {
        if {![dict exists $actual $key] || ![equations_test::near [list $value $tolerance] [dict get $actual $key]]} {
            return 0
        }
    }
    return 1
}
customMatch equations_figures equations_test::figures

# Poles in order, each {re im} within a tolerance relative to its magnitude: the result is {poles tolerance}.
proc equations_test::poles {expected actual} {
    lassign $expected poles tolerance
    if {[llength $poles] != [llength $actual]} {
        return 0
    }
    foreach pole $poles found $actual {
        lassign $pole re im
        lassign $found foundRe foundIm
        if {hypot($foundRe - $re, $foundIm - $im) > $tolerance * hypot($re, $im)} {
            return 0
        }
    }
    return 1
}
customMatch equations_poles equations_test::poles

# NOISE
test equations-resistor-noise-1 {1.3 kOhm over 1.5 GHz at 300 K is 138 nA} -body {
    set noise [bharal::equations::resistor_noise -r 1.3e3 -bandwidth 1.5e9 -temp 300]
    puts [format "1.3 kOhm over 1.5 GHz at 300 K: %.1f nA, against about 160 nA in Integrated CMOS receiver\
        techniques for sub-ns based pulsed time-of-flight laser rangefinding, section 4.1.2 (not a pass mark)" \
        [expr {$noise * 1e9}]]
    set noise
} -match equations_within -result {138e-9 1e-9}

# sqrt(4 1.380649e-23 J/K 300 K 1e9 Hz / 1 kOhm) = sqrt(1.6567788e-14) A = 128.716 nA.
test equations-resistor-noise-2 {1 kOhm over 1 GHz at 300 K by hand} -body {
    bharal::equations::resistor_noise -r 1e3 -bandwidth 1e9 -temp 300
} -match equations_near -result {128.7159e-9 1e-6}

test equations-input-noise-1 {the resistor term is the noise of the two RF in series over B1} -body {
    set noise [bharal::equations::input_noise -rf 2e3 -gm 20e-3 -gamma 1 -ct 0.9e-12 -b1 1.2e9 -b2 1.5e9 -temp 300]
    expr {[dict get $noise resistor_a] / [bharal::equations::resistor_noise -r 4e3 -bandwidth 1.2e9 -temp 300]}
} -match equations_near -result {1 1e-9}

# 4kT Gamma / (2 gm) = 1.6567788e-20 J / 40 mS = 4.141947e-19 V^2 s.
# (2 pi CT)^2 = (5.654867e-12 F)^2 = 3.197752e-23 F^2, and B2^3 / 3 = 1.125e27 Hz^3.
# The product is 1.490052e-14 A^2, so the channel term is 122.0677 nA.
test equations-input-noise-2 {the channel term by hand} -body {
    set noise [bharal::equations::input_noise -rf 2e3 -gm 20e-3 -gamma 1 -ct 0.9e-12 -b1 1.5e9 -b2 1.5e9 -temp 300]
    dict get $noise channel_a
} -match equations_near -result {122.0677e-9 1e-6}

test equations-input-noise-3 {the total adds the two terms in power} -body {
    set noise [bharal::equations::input_noise -rf 2e3 -gm 20e-3 -gamma 1 -ct 0.9e-12 -b1 1.5e9 -b2 1.5e9 -temp 300]
    expr {hypot([dict get $noise resistor_a], [dict get $noise channel_a]) / [dict get $noise total_a]}
} -match equations_near -result {1 1e-12}

test equations-input-noise-4 {the channel term grows as B2 to the power 1.5 and with Gamma} -body {
    set base [bharal::equations::input_noise -rf 2e3 -gm 20e-3 -gamma 1 -ct 0.9e-12 -b1 1.5e9 -b2 1.5e9 -temp 300]
    set wider [bharal::equations::input_noise -rf 2e3 -gm 20e-3 -gamma 2 -ct 0.9e-12 -b1 1.5e9 -b2 3e9 -temp 300]
    dict create channel [expr {[dict get $wider channel_a] / [dict get $base channel_a]}] \
        resistor [expr {[dict get $wider resistor_a] / [dict get $base resistor_a]}]
} -match equations_figures -result {channel 4 1e-9 resistor 1 1e-9}

# JITTER
test equations-jitter-1 {SNR 10 and a 1 ns rise time give 100 ps} -body {
    bharal::equations::jitter -rise 1e-9 -snr 10
} -match equations_near -result {100e-12 1e-9}

# TRANSIMPEDANCE LIMIT
# A0 fA = 20 GHz, CT = 0.5 pF and f3dB = 1 GHz: RT = 20e9 / (2 pi 0.5e-12 1e18) = 2e4 / pi = 6366.198 Ohm.
test equations-transimpedance-limit-1 {the limit by hand} -body {
    bharal::equations::transimpedance_limit -gbw 20e9 -ct 0.5e-12 -bandwidth 1e9
} -match equations_near -result {6366.198 1e-6}

test equations-transimpedance-limit-2 {the bandwidth limit gives back the bandwidth} -body {
    bharal::equations::bandwidth_limit -gbw 20e9 -ct 0.5e-12 -rt [expr {2e4 / $equations_test::pi}]
} -match equations_near -result {1e9 1e-9}

test equations-transimpedance-limit-3 {the bandwidth limit of a quarter of the transimpedance is twice the bandwidth} -body {
    bharal::equations::bandwidth_limit -gbw 20e9 -ct 0.5e-12 -rt [expr {0.5e4 / $equations_test::pi}]
} -match equations_near -result {2e9 1e-9}

test equations-transimpedance-limit-4 {a design 1 % past the limit is over} -body {
    bharal::equations::transimpedance_check -rt [expr {1.01 * 2e4 / $equations_test::pi}] -gbw 20e9 -ct 0.5e-12 -bandwidth 1e9
} -match equations_figures -result {limit_ohm 6366.198 1e-6 ratio 1.01 1e-9 over 1 0}

test equations-transimpedance-limit-5 {a design 1 % inside the limit is not over} -body {
    bharal::equations::transimpedance_check -rt [expr {0.99 * 2e4 / $equations_test::pi}] -gbw 20e9 -ct 0.5e-12 -bandwidth 1e9
} -match equations_figures -result {limit_ohm 6366.198 1e-6 ratio 0.99 1e-9 over 0 0}

# CHERRY-HOOPER CORE
# Equal time constants tau = 1 kOhm 100 fF = 100 ps and gm2 gmf R1 R2 = 10 mS 0.1 mS 1 MOhm^2 = 1 give
# omega_n = sqrt(2) / tau = 1.4142136e10 rad/s, zeta = 2 tau / (2 omega_n tau^2) = 1 / sqrt(2),
# gain = 10 mS 1 kOhm 10 mS 1 kOhm / 2 = 50 and poles (-1 +- j) / tau.
test equations-cherry-hooper-1 {equal time constants and unit loop gain give zeta 0.707} -body {
    bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0.1e-3 -r1 1e3 -c1 100e-15 -r2 1e3 -c2 100e-15
} -match equations_figures -result {gain 50 1e-9 omega_n 1.41421356e10 1e-6 f_n_hz 2.2507908e9 1e-6 zeta 0.70710678 1e-6 loop_gain 1 1e-9}

test equations-cherry-hooper-2 {the poles of zeta 0.707 are (-1 +- j) / tau} -body {
    dict get [bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0.1e-3 -r1 1e3 -c1 100e-15 -r2 1e3 -c2 100e-15] poles
} -match equations_poles -result {{{-1e10 -1e10} {-1e10 1e10}} 1e-9}

# Unequal nodes, tau1 = 1 kOhm 100 fF = 100 ps and tau2 = 500 Ohm 300 fF = 150 ps, with
# gm2 gmf R1 R2 = 10 mS 0.4 mS 0.5 MOhm^2 = 2: omega_n = sqrt(3 / 1.5e-20 s^2) = 1.4142136e10 rad/s,
# zeta = 250 ps / (2 omega_n 1.5e-20 s^2) = 2.5 / (3 sqrt(2)) = 0.5892557 and gain = gm1 R1 gm2 R2 / 3 = 50 / 3.
# Each node has its own R and C, so R1 C2 in place of R1 C1 would give 300 ps and another omega_n.
foreach {order nodes} {
    first {-r1 1e3 -c1 100e-15 -r2 500 -c2 300e-15}
    second {-r1 500 -c1 300e-15 -r2 1e3 -c2 100e-15}
} {
    test equations-cherry-hooper-$order "unequal node time constants, the faster node $order" -body {
        bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0.4e-3 {*}$nodes
    } -match equations_figures -result {gain 16.666667 1e-6 omega_n 1.41421356e10 1e-6 zeta 0.5892557 1e-6 loop_gain 2 1e-9}
}

# With gmf = 0 the gain is gm1 R1 gm2 R2 = 10 mS 1 kOhm 10 mS 500 Ohm = 50, omega_n = 1 / sqrt(tau1 tau2)
# = 8.1649658e9 rad/s and zeta = (tau1 + tau2) / (2 sqrt(tau1 tau2)) = 1.0206207.
test equations-cherry-hooper-no-feedback {gmf 0 gives the plain cascade} -body {
    bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0 -r1 1e3 -c1 100e-15 -r2 500 -c2 300e-15
} -match equations_figures -result {gain 50 1e-9 omega_n 8.1649658e9 1e-6 zeta 1.0206207 1e-6 loop_gain 0 0}

test equations-cherry-hooper-no-feedback-poles {gmf 0 leaves the two node poles} -body {
    dict get [bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0 -r1 1e3 -c1 100e-15 -r2 500 -c2 300e-15] poles
} -match equations_poles -result {{{-6.6666667e9 0} {-1e10 0}} 1e-6}

test equations-cherry-hooper-integers {integer arguments are not divided as integers} -body {
    bharal::equations::cherry_hooper -gm1 1 -gm2 1 -gmf 1 -r1 1 -c1 2 -r2 1 -c2 3
} -match equations_figures -result {gain 0.5 1e-9 omega_n 0.57735027 1e-6 zeta 0.72168784 1e-6}

# CLOSED LOOP
namespace eval equations_test {
    namespace import ::math::complexnumbers::*
}

# |(s^2/omega_n^2 + 2 zeta s/omega_n + 1)(1 + s tau) + A0| / (1 + A0) at the pole s, the product unexpanded.
proc equations_test::denominator {gain omega zeta tau pole} {
    set s [complex {*}$pole]
    set x [/ $s [complex $omega 0]]
    set core [+ [* $x $x] [+ [* [complex [expr {2 * $zeta}] 0] $x] [complex 1 0]]]
    set loop [+ [complex 1 0] [* [complex $tau 0] $s]]
    return [expr {[mod [+ [* $core $loop] [complex $gain 0]]] / (1 + $gain)}]
}

# With zeta = 1 and RF CT = 1 / omega_n the denominator is (s / omega_n + 1)^3 + A0, whose roots are
# s / omega_n = -1 - A0^(1/3) and -1 + A0^(1/3) (1 +- j sqrt(3)) / 2. A0 = 1 gives -0.5 +- j 0.8660254
# and -2. A0 = 8 puts the pair on the imaginary axis at +- j sqrt(3), the oscillation limit, with -3.
test equations-tia-poles-1 {three equal poles closed with A0 = 1, by hand} -body {
    bharal::equations::tia_poles -gain 1 -omega_n 1e10 -zeta 1 -rf 1e3 -ct 0.1e-12
} -match equations_poles -result {{{-5e9 -8.660254e9} {-5e9 8.660254e9} {-2e10 0}} 1e-6}

test equations-tia-poles-2 {three equal poles closed with A0 = 8 oscillate at sqrt(3) omega_n} -body {
    bharal::equations::tia_poles -gain 8 -omega_n 1e10 -zeta 1 -rf 1e3 -ct 0.1e-12
} -match equations_poles -result {{{0 -1.7320508e10} {0 1.7320508e10} {-3e10 0}} 1e-6}

test equations-tia-poles-3 {the poles null the loop's denominator} -body {
    set poles [bharal::equations::tia_poles -gain 16.67 -omega_n 1.4142e10 -zeta 0.589 -rf 5e3 -ct 1e-12]
    lmap pole $poles {
        expr {[equations_test::denominator 16.67 1.4142e10 0.589 5e-9 $pole] < 1e-9}
    }
} -result {1 1 1}

test equations-tia-poles-integers {an integer natural frequency is not divided as an integer} -body {
    bharal::equations::tia_poles -gain 1 -omega_n 10000000000 -zeta 1 -rf 1000 -ct 0.1e-12
} -match equations_poles -result {{{-5e9 -8.660254e9} {-5e9 8.660254e9} {-2e10 0}} 1e-6}

# ROOTS
test equations-roots-1 {(s - 1)(s - 2)(s - 3)} -body {
    bharal::equations::roots {1 -6 11 -6}
} -match equations_poles -result {{{1 0} {2 0} {3 0}} 1e-9}

test equations-roots-2 {(s + 1)(s^2 + 2 s + 5) has the roots -1 and -1 +- 2j} -body {
    bharal::equations::roots {2 6 14 10}
} -match equations_poles -result {{{-1 0} {-1 -2} {-1 2}} 1e-9}

test equations-roots-3 {roots far apart, 1 and 1e12} -body {
    bharal::equations::roots {1 -1000000000001 1e12}
} -match equations_poles -result {{{1 0} {1e12 0}} 1e-9}

test equations-roots-4 {integer coefficients are not divided as integers} -body {
    bharal::equations::roots {3 1}
} -match equations_poles -result {{{-0.33333333 0}} 1e-6}

test equations-roots-5 {degree 0 fails} -body {
    bharal::equations::roots {5}
} -returnCodes error -result {equations: no roots for the coefficients 5}

test equations-roots-6 {a zero leading coefficient fails} -body {
    bharal::equations::roots {0 1 2}
} -returnCodes error -result {equations: no roots for the coefficients 0 1 2}

test equations-roots-7 {a zero constant coefficient fails} -body {
    bharal::equations::roots {1 2 0}
} -returnCodes error -result {equations: no roots for the coefficients 1 2 0}

# A triple root is defined only to the cube root of the rounding, about 5e-6.
test equations-roots-8 {a triple root, (s + 1)^3} -body {
    bharal::equations::roots {1 3 3 1}
} -match equations_poles -result {{{-1 0} {-1 0} {-1 0}} 2e-5}

# (s + 1)(s + 1 + 1e-6)(s + 1 - 1e-6) = (s + 1)^3 - 1e-12 (s + 1)
test equations-roots-9 {a near-triple root} -body {
    bharal::equations::roots [list 1 3 [expr {3 - 1e-12}] [expr {1 - 1e-12}]]
} -match equations_poles -result {{{-1 0} {-1 0} {-1 0}} 2e-5}

test equations-roots-10 {a quartic fails} -body {
    bharal::equations::roots {1 4 6 4 1}
} -returnCodes error -result {equations: roots are solved for degrees 1 to 3, not 4 (1 4 6 4 1)}

# START-UP
# C dV / I = 2 pF 0.5 V / 100 uA = 10 ns, then ln(50) 3 ns = 11.736069 ns for the slowest node.
foreach {order nodes} {
    first {slow 3e-9 fast 1e-9}
    last {fast 1e-9 slow 3e-9}
} {
    test equations-startup-$order "the slowest node given $order sets the settling" -body {
        bharal::equations::startup_time -cbias 2e-12 -dv 0.5 -ibias 100e-6 -nodes $nodes
    } -match equations_figures -result {ramp_s 10e-9 1e-9 settle_s 11.736069e-9 1e-6 total_s 21.736069e-9 1e-6}

    test equations-startup-$order-node "the slowest node given $order is named" -body {
        dict get [bharal::equations::startup_time -cbias 2e-12 -dv 0.5 -ibias 100e-6 -nodes $nodes] node
    } -result slow
}

test equations-startup-integers {integer arguments are not divided as integers} -body {
    dict get [bharal::equations::startup_time -cbias 1 -dv 1 -ibias 4 -nodes {a 1}] ramp_s
} -match equations_near -result {0.25 1e-12}

test equations-jitter-integers {integer arguments are not divided as integers} -body {
    bharal::equations::jitter -rise 1 -snr 10
} -match equations_near -result {0.1 1e-12}

# ARGUMENTS
# Each procedure with good arguments; the bad ones replace one at a time.
namespace eval equations_test {
    variable calls {
        transimpedance_limit {-gbw 20e9 -ct 0.5e-12 -bandwidth 1e9}
        bandwidth_limit {-gbw 20e9 -ct 0.5e-12 -rt 6366}
        transimpedance_check {-rt 6366 -gbw 20e9 -ct 0.5e-12 -bandwidth 1e9}
        resistor_noise {-r 1.3e3 -bandwidth 1.5e9 -temp 300}
        input_noise {-rf 2e3 -gm 20e-3 -gamma 1 -ct 0.9e-12 -b1 1.5e9 -b2 1.5e9 -temp 300}
        cherry_hooper {-gm1 10e-3 -gm2 10e-3 -gmf 0.4e-3 -r1 1e3 -c1 100e-15 -r2 500 -c2 300e-15}
        tia_poles {-gain 16.67 -omega_n 1.4142e10 -zeta 0.589 -rf 5e3 -ct 1e-12}
        startup_time {-cbias 2e-12 -dv 0.5 -ibias 100e-6 -nodes {slow 3e-9 fast 1e-9}}
        jitter {-rise 1e-9 -snr 10}
    }
}

test equations-arguments-good {every procedure runs with the good arguments} -body {
    set failed {}
    dict for {caller arguments} $equations_test::calls {
        if {[catch {bharal::equations::$caller {*}$arguments} message]} {
            lappend failed "$caller: $message"
        }
    }
    set failed
} -result {}

dict for {caller arguments} $equations_test::calls {
    foreach {option value} $arguments {
        if {$option eq "-nodes"} {
            continue
        }
        set name [string range $option 1 end]
        set missing [dict remove $arguments $option]
        set zero [expr {$caller eq "cherry_hooper" && $name eq "gmf" ? "zero or positive" : "positive"}]
        foreach {kind bad message} [list \
            negative -2 "$caller: $option must be $zero, got -2" \
            text 2k "$caller: $option is not a number: 2k" \
            infinite inf "$caller: $option is not a number: inf"] {
            test equations-arguments-$caller-$name-$kind "$caller fails on a $kind $option" -body {
                bharal::equations::$caller {*}[dict replace $arguments $option $bad]
            } -returnCodes error -result $message
        }
        test equations-arguments-$caller-$name-missing "$caller fails without $option" -body {
            bharal::equations::$caller {*}$missing
        } -returnCodes error -result "$caller: $option is missing"
        if {$zero eq "positive"} {
            test equations-arguments-$caller-$name-zero "$caller fails on a zero $option" -body {
                bharal::equations::$caller {*}[dict replace $arguments $option 0]
            } -returnCodes error -result "$caller: $option must be positive, got 0"
        }
    }
    test equations-arguments-$caller-unknown "$caller fails on an unknown argument" -body {
        bharal::equations::$caller {*}$arguments -volts 1
    } -returnCodes error -match glob -result "$caller: unknown argument -volts, expected -*"
    test equations-arguments-$caller-twice "$caller fails on an argument given twice" -body {
        bharal::equations::$caller {*}$arguments [lindex $arguments 0] [lindex $arguments 1]
    } -returnCodes error -result "$caller: [lindex $arguments 0] is given twice"
    test equations-arguments-$caller-pairs "$caller fails on an argument without its value" -body {
        bharal::equations::$caller {*}$arguments -dangling
    } -returnCodes error -match glob -result "$caller: arguments must come in pairs, got *"
}

test equations-arguments-gmf-zero {cherry_hooper takes gmf 0} -body {
    dict get [bharal::equations::cherry_hooper -gm1 10e-3 -gm2 10e-3 -gmf 0 -r1 1e3 -c1 100e-15 -r2 500 -c2 300e-15] loop_gain
} -result 0.0

# BAD NODES
foreach {name nodes message} {
    empty {} {startup_time: -nodes must be a dict of node name to time constant, got }
    odd {slow 3e-9 fast} {startup_time: -nodes must be a dict of node name to time constant, got slow 3e-9 fast}
    unbalanced "slow \{3e-9" "startup_time: -nodes must be a dict of node name to time constant, got slow \{3e-9"
    text {slow 3n} {startup_time: -nodes slow is not a number: 3n}
    negative {slow -3e-9} {startup_time: -nodes slow must be positive, got -3e-9}
    zero {slow 0} {startup_time: -nodes slow must be positive, got 0}
} {
    test equations-startup-nodes-$name "startup_time fails on $name nodes" -body {
        bharal::equations::startup_time -cbias 2e-12 -dv 0.5 -ibias 100e-6 -nodes $nodes
    } -returnCodes error -result $message
}

test equations-startup-nodes-missing {startup_time fails without nodes} -body {
    bharal::equations::startup_time -cbias 2e-12 -dv 0.5 -ibias 100e-6
} -returnCodes error -result {startup_time: -nodes is missing}

test equations-startup-nodes-twice {startup_time fails on nodes given twice} -body {
    bharal::equations::startup_time -cbias 2e-12 -dv 0.5 -ibias 100e-6 -nodes {slow 3e-9} -nodes {fast 1e-9}
} -returnCodes error -result {startup_time: -nodes is given twice}

cleanupTests
