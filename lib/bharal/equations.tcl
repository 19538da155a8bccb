# Sizing equations of the shunt-feedback TIA with a Cherry-Hooper core, in SI units.

namespace eval bharal::equations {
    variable boltzmann 1.380649e-23

    # Settling to 2 % of a single-pole node takes ln(50) time constants.
    variable settling [expr {log(50.0)}]

    # Bisection of a cubic's real root, by count: 200 halvings reach the last bit of a double.
    variable bisection_steps 200
}

# ARGUMENTS
# Every argument is named, required and a finite positive number. Names in zero may also be 0.
proc bharal::equations::arguments {caller names given {zero {}}} {
    if {[llength $given] % 2 != 0} {
        error "$caller: arguments must come in pairs, got $given"
    }
    set values [dict create]
    foreach {option value} $given {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "$caller: unknown argument $option, expected -[join $names { -}]"
        }
        if {[dict exists $values $name]} {
            error "$caller: -$name is given twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$caller: -$name is missing"
        }
        bharal::equations::check_number $caller $name [dict get $values $name] [expr {$name in $zero}]
    }
    return $values
}

proc bharal::equations::check_number {caller name value {zero 0}} {
    if {![string is double -strict $value] || ![bharal::tables::finite $value]} {
        error "$caller: -$name is not a number: $value"
    }
    if {$value < 0 || ($value == 0 && !$zero)} {
        error "$caller: -$name must be [expr {$zero ? {zero or positive} : {positive}}], got $value"
    }
}

# TRANSIMPEDANCE LIMIT
# RT <= A fA / (2 pi CT f3dB^2), with A fA the core's gain-bandwidth in Hz, CT and RT per side.
proc bharal::equations::transimpedance_limit {args} {
    set v [bharal::equations::arguments transimpedance_limit {gbw ct bandwidth} $args]
    dict with v {
        return [expr {$gbw / (2 * acos(-1) * $ct * $bandwidth ** 2)}]
    }
}

# The largest bandwidth that the limit allows for a transimpedance RT.
proc bharal::equations::bandwidth_limit {args} {
    set v [bharal::equations::arguments bandwidth_limit {gbw ct rt} $args]
    dict with v {
        return [expr {sqrt($gbw / (2 * acos(-1) * $ct * $rt))}]
    }
}

# A design against the limit: its ratio to the limit, and whether it is over.
proc bharal::equations::transimpedance_check {args} {
    set v [bharal::equations::arguments transimpedance_check {rt gbw ct bandwidth} $args]
    set limit [bharal::equations::transimpedance_limit -gbw [dict get $v gbw] -ct [dict get $v ct] \
        -bandwidth [dict get $v bandwidth]]
    set ratio [expr {[dict get $v rt] / $limit}]
    return [dict create limit_ohm $limit ratio $ratio over [expr {$ratio > 1}]]
}

# NOISE
# Thermal noise current of a resistor over a bandwidth, sqrt(4 k T B / R), in A rms.
proc bharal::equations::resistor_noise {args} {
    variable boltzmann
    set v [bharal::equations::arguments resistor_noise {r bandwidth temp} $args]
    dict with v {
        return [expr {sqrt(4 * $boltzmann * $temp * $bandwidth / $r)}]
    }
}

# Input-referred noise for the floating source between the two inputs (Personick integrals).
# The source sees the two feedback resistors in series and the two input devices' noise voltages
# in series, each working into its own CT per side, so both terms are half the single-ended ones:
# in^2 = 4kT/(2 RF) B1 + 4kT Gamma/(2 gm1) (2 pi CT)^2 B2^3/3.
# gm is one input device's, and B1 and B2 are the noise bandwidths of the two terms.
proc bharal::equations::input_noise {args} {
    variable boltzmann
    set v [bharal::equations::arguments input_noise {rf gm gamma ct b1 b2 temp} $args]
    dict with v {
        set resistor [expr {4 * $boltzmann * $temp / (2 * $rf) * $b1}]
        set channel [expr {4 * $boltzmann * $temp * $gamma / (2 * $gm) * (2 * acos(-1) * $ct) ** 2 * $b2 ** 3 / 3}]
    }
    return [dict create \
        resistor_a [expr {sqrt($resistor)}] \
        channel_a [expr {sqrt($channel)}] \
        total_a [expr {sqrt($resistor + $channel)}]]
}

# CHERRY-HOOPER CORE
# Stage one (gm1, node X with R1 and C1) drives stage two (gm2, node Y with R2 and C2), and the
# active feedback gmf returns current from Y into X. With tau = R C of each node:
# omega_n^2 = (1 + gm2 gmf R1 R2) / (tau1 tau2), zeta = (tau1 + tau2) / (2 omega_n tau1 tau2).
# gmf may be zero, which gives the plain two-stage cascade.
proc bharal::equations::cherry_hooper {args} {
    set v [bharal::equations::arguments cherry_hooper {gm1 gm2 gmf r1 c1 r2 c2} $args gmf]
    dict with v {
        set loop [expr {$gm2 * $gmf * $r1 * $r2}]
        set tau1 [expr {$r1 * $c1}]
        set tau2 [expr {$r2 * $c2}]
        set gain [expr {double($gm1) * $r1 * $gm2 * $r2 / (1 + $loop)}]
        set omega [expr {sqrt(double(1 + $loop) / ($tau1 * $tau2))}]
        set zeta [expr {($tau1 + $tau2) / (2 * $omega * $tau1 * $tau2)}]
    }
    set poles [bharal::equations::roots [list [expr {$tau1 * $tau2}] [expr {$tau1 + $tau2}] [expr {1 + $loop}]]]
    return [dict create gain $gain omega_n $omega f_n_hz [expr {$omega / (2 * acos(-1))}] \
        zeta $zeta loop_gain $loop poles $poles]
}

# CLOSED LOOP
# The core A(s) = A0 / (s^2/omega_n^2 + 2 zeta s/omega_n + 1) in a shunt-feedback loop with RF
# and CT per side. The core's output is taken as unloaded by RF. The half circuit's transimpedance
# is RF A / (1 + A + s RF CT), so the poles are the roots of
# (s^2/omega_n^2 + 2 zeta s/omega_n + 1) (1 + s RF CT) + A0.
# Returns the three poles in rad/s, each {real imaginary}, least magnitude first.
proc bharal::equations::tia_poles {args} {
    set v [bharal::equations::arguments tia_poles {gain omega_n zeta rf ct} $args]
    dict with v {
        set tau [expr {$rf * $ct}]
        set a2 [expr {1.0 / $omega_n ** 2}]
        set a1 [expr {2.0 * $zeta / $omega_n}]
        set coefficients [list [expr {$a2 * $tau}] [expr {$a2 + $a1 * $tau}] [expr {$a1 + $tau}] [expr {1 + $gain}]]
    }
    return [bharal::equations::roots $coefficients]
}

# START-UP
# The bias node charges at I_bias until it has moved by dV, and then the slowest signal node
# settles to 2 %. nodes is a dict of node name to its time constant.
proc bharal::equations::startup_time {args} {
    variable settling
    if {[llength $args] % 2 != 0} {
        error "startup_time: arguments must come in pairs, got $args"
    }
    set rest {}
    foreach {option value} $args {
        if {$option ne "-nodes"} {
            lappend rest $option $value
        } elseif {[info exists nodes]} {
            error "startup_time: -nodes is given twice"
        } else {
            set nodes $value
        }
    }
    if {![info exists nodes]} {
        error "startup_time: -nodes is missing"
    }
    set v [bharal::equations::arguments startup_time {cbias dv ibias} $rest]
    if {[catch {dict size $nodes}] || [dict size $nodes] == 0} {
        error "startup_time: -nodes must be a dict of node name to time constant, got $nodes"
    }
    set slowest {}
    dict for {node tau} $nodes {
        bharal::equations::check_number startup_time "nodes $node" $tau
        if {$slowest eq "" || $tau > [dict get $nodes $slowest]} {
            set slowest $node
        }
    }
    dict with v {
        set ramp [expr {double($cbias) * $dv / $ibias}]
    }
    set settle [expr {$settling * [dict get $nodes $slowest]}]
    return [dict create ramp_s $ramp node $slowest settle_s $settle total_s [expr {$ramp + $settle}]]
}

# JITTER
# The triangular rule sigma_t ~ t_r / SNR, with t_r the 10 to 90 % rise time.
proc bharal::equations::jitter {args} {
    set v [bharal::equations::arguments jitter {rise snr} $args]
    dict with v {
        return [expr {double($rise) / $snr}]
    }
}

# POLYNOMIAL ROOTS
# Roots of c0 s^n + ... + cn, highest power first, for degrees 1 to 3, in s / scale, where scale
# makes the constant and leading terms alike. A cubic's real root is found by bisection, which
# holds for repeated roots too, and the quotient is solved as a quadratic.
proc bharal::equations::roots {coefficients} {
    variable bisection_steps
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1 || [lindex $coefficients 0] == 0 || [lindex $coefficients end] == 0} {
        error "equations: no roots for the coefficients $coefficients"
    }
    if {$degree > 3} {
        error "equations: roots are solved for degrees 1 to 3, not $degree ($coefficients)"
    }
    set scale [expr {(double(abs([lindex $coefficients end])) / abs([lindex $coefficients 0])) ** (1.0 / $degree)}]
    set monic {}
    set power $degree
    foreach c $coefficients {
        lappend monic [expr {$c * $scale ** $power / ([lindex $coefficients 0] * $scale ** $degree)}]
        incr power -1
    }

    switch -- $degree {
        1 { set found [list [list [expr {-[lindex $monic 1]}] 0.0]] }
        2 { set found [bharal::equations::quadratic [lindex $monic 1] [lindex $monic 2]] }
        3 {
            lassign $monic one a b c
            set bound [expr {1 + max(abs($a), abs($b), abs($c))}]
            set low [expr {-$bound}]
            set high $bound
            for {set step 0} {$step < $bisection_steps} {incr step} {
                set middle [expr {($low + $high) / 2}]
                if {((($middle + $a) * $middle + $b) * $middle + $c) < 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set real [expr {($low + $high) / 2}]
            set found [list [list $real 0.0] {*}[bharal::equations::quadratic [expr {$a + $real}] [expr {$b + ($a + $real) * $real}]]]
        }
    }

    set roots {}
    foreach root $found {
        lassign $root re im
        lappend roots [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return [lsort -command bharal::equations::by_magnitude $roots]
}

# Roots of s^2 + b s + c, the larger real root first computed to keep the smaller one exact.
proc bharal::equations::quadratic {b c} {
    set discriminant [expr {$b * $b - 4 * $c}]
    if {$discriminant < 0} {
        set re [expr {-$b / 2}]
        set im [expr {sqrt(-$discriminant) / 2}]
        return [list [list $re [expr {-$im}]] [list $re $im]]
    }
    set q [expr {-($b + ($b < 0 ? -1 : 1) * sqrt($discriminant)) / 2}]
    if {$q == 0} {
        return {{0.0 0.0} {0.0 0.0}}
    }
    return [list [list $q 0.0] [list [expr {$c / $q}] 0.0]]
}

proc bharal::equations::by_magnitude {a b} {
    set ma [expr {hypot([lindex $a 0], [lindex $a 1])}]
    set mb [expr {hypot([lindex $b 0], [lindex $b 1])}]

    # Take magnitudes within 1e-9 as equal, since the two poles of a conjugate pair differ in rounding.
    if {abs($ma - $mb) > 1e-9 * max($ma, $mb)} {
        return [expr {$ma < $mb ? -1 : 1}]
    }
    return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}]
}
