# Small-signal nodal solver for the differential half circuit of the TIA.
package require math::complexnumbers

namespace eval bharal::smallsignal {
    # The ac bench's sweep, and the noise bench's band.
    variable ac_sweep {1e3 10e9 100}
    variable noise_sweep {1e3 2e9 100}
    variable reference 10e6

    # 3 dB below, 10^(-3/20), as the ac bench reads it.
    variable corner_ratio 0.7079458

    # Refinement steps between grid points, by count.
    variable refine_steps 60

    variable kinds {resistor conductance capacitor transconductance noise}

    # The expansion's determinants grow as 2^n with the nodes, so it takes a half circuit of a few.
    variable most_nodes 8

    # The benches' source capacitance per input and load per output.
    variable source_capacitance 0.5e-12
    variable load_capacitance 50e-15
}

# CIRCUIT
# A half circuit is a dict of temp (K), nodes, input, output and elements. Each element is
# {kind name a b value}. A node reference b is a node, 0 for ground, or -node for the node's
# mirror on the other side, which carries the negative voltage in differential mode.
#   resistor R ohm from a to b, with thermal noise 4kT/R
#   conductance G siemens from a to b, without noise
#   capacitor C farad from a to b
#   transconductance g siemens, current g v(b) leaving node a, with b the controlling node
#   noise S A^2/Hz current source from a to b
# Every element stands once on each side of the differential circuit.
proc bharal::smallsignal::check {circuit} {
    variable kinds
    foreach key {temp nodes input output elements} {
        if {![dict exists $circuit $key]} {
            error "smallsignal: the circuit has no $key"
        }
    }
    bharal::equations::check_number smallsignal temp [dict get $circuit temp]
    set nodes [dict get $circuit nodes]
    if {[llength $nodes] == 0 || [llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "smallsignal: the nodes must be distinct names, got $nodes"
    }
    foreach key {input output} {
        if {[dict get $circuit $key] ni $nodes} {
            error "smallsignal: the $key [dict get $circuit $key] is not a node"
        }
    }
    set names {}
    foreach element [dict get $circuit elements] {
        if {[llength $element] != 5} {
            error "smallsignal: an element must be {kind name a b value}, got {$element}"
        }
        lassign $element kind name a b value
        if {$kind ni $kinds} {
            error "smallsignal: $name has the unknown kind $kind, expected one of $kinds"
        }
        if {$name in $names} {
            error "smallsignal: $name stands twice"
        }
        lappend names $name
        if {$a ni $nodes} {
            error "smallsignal: $name starts at $a, which is not a node"
        }
        set other [string trimleft $b -]
        if {$b ne "0" && $other ni $nodes} {
            error "smallsignal: $name ends at $b, which is not a node, 0 or a mirror"
        }
        if {$other eq $a} {
            error "smallsignal: $name joins $a to [expr {$b eq $a ? "itself" : "its own mirror"}]"
        }
        if {$kind eq "transconductance" && $b eq "0"} {
            error "smallsignal: $name is controlled by ground"
        }
        bharal::equations::check_number smallsignal $name $value [expr {$kind ne "resistor"}]
    }
    return $circuit
}

# Where a node reference stands: its index and its sign, or an empty index for ground.
proc bharal::smallsignal::place {nodes reference} {
    if {$reference eq "0"} {
        return {{} 0}
    }
    if {[string index $reference 0] eq "-"} {
        return [list [lsearch -exact $nodes [string range $reference 1 end]] -1]
    }
    return [list [lsearch -exact $nodes $reference] 1]
}

# NODAL MATRIX
# The admittance matrix at one frequency, as a list of rows of complex numbers.
proc bharal::smallsignal::matrix {circuit frequency} {
    return [bharal::smallsignal::stamp $circuit [expr {2 * acos(-1) * $frequency}]]
}

# The admittance matrix at one angular frequency.
# A two-terminal element to a mirror node couples the two nodes with the same sign.
proc bharal::smallsignal::stamp {circuit omega} {
    set nodes [dict get $circuit nodes]
    set size [llength $nodes]
    set zero [::math::complexnumbers::complex 0.0 0.0]
    set matrix [lrepeat $size [lrepeat $size $zero]]
    foreach element [dict get $circuit elements] {
        lassign $element kind name a b value
        set i [lsearch -exact $nodes $a]
        lassign [bharal::smallsignal::place $nodes $b] j sign
        switch -- $kind {
            resistor { set admittance [list [expr {1.0 / $value}] 0.0] }
            conductance { set admittance [list [expr {double($value)}] 0.0] }
            capacitor { set admittance [list 0.0 [expr {$omega * $value}]] }
            transconductance {
                bharal::smallsignal::add matrix $i $j [list [expr {$sign * $value}] 0.0]
                continue
            }
            noise { continue }
        }
        bharal::smallsignal::add matrix $i $i $admittance
        if {$j ne ""} {
            bharal::smallsignal::add matrix $j $j $admittance
            set coupling [list [expr {-$sign * [lindex $admittance 0]}] [expr {-$sign * [lindex $admittance 1]}]]
            bharal::smallsignal::add matrix $i $j $coupling
            bharal::smallsignal::add matrix $j $i $coupling
        }
    }
    return $matrix
}

proc bharal::smallsignal::add {matrixName row column value} {
    upvar 1 $matrixName matrix
    lset matrix $row $column [::math::complexnumbers::+ [lindex $matrix $row $column] $value]
}

# LINEAR SOLVE
# Gaussian elimination with partial pivoting. Fails on a singular matrix.
proc bharal::smallsignal::solve_linear {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {[::math::complexnumbers::mod [lindex $matrix $r $k]] > [::math::complexnumbers::mod [lindex $matrix $pivot $k]]} {
                set pivot $r
            }
        }
        if {[::math::complexnumbers::mod [lindex $matrix $pivot $k]] == 0} {
            error "smallsignal: the nodal matrix is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set entry [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $entry
        }
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [::math::complexnumbers::/ [lindex $matrix $r $k] [lindex $matrix $k $k]]
            for {set c $k} {$c < $size} {incr c} {
                lset matrix $r $c [::math::complexnumbers::- [lindex $matrix $r $c] \
                    [::math::complexnumbers::* $factor [lindex $matrix $k $c]]]
            }
            lset vector $r [::math::complexnumbers::- [lindex $vector $r] [::math::complexnumbers::* $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $size {}]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $vector $k]
        for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
            set sum [::math::complexnumbers::- $sum [::math::complexnumbers::* [lindex $matrix $k $c] [lindex $result $c]]]
        }
        lset result $k [::math::complexnumbers::/ $sum [lindex $matrix $k $k]]
    }
    return $result
}

# TRANSFERS TO THE OUTPUT
# The output node's row of the inverse matrix, from one solve of the transposed matrix:
# element k is the output voltage per ampere injected into node k. This general solver is
# the reference that the tests hold the polynomials below to.
proc bharal::smallsignal::transfers {circuit frequency} {
    set nodes [dict get $circuit nodes]
    set matrix [bharal::smallsignal::matrix $circuit $frequency]
    set size [llength $nodes]
    set transposed {}
    for {set c 0} {$c < $size} {incr c} {
        set row {}
        for {set r 0} {$r < $size} {incr r} {
            lappend row [lindex $matrix $r $c]
        }
        lappend transposed $row
    }
    set unit {}
    foreach node $nodes {
        lappend unit [::math::complexnumbers::complex [expr {$node eq [dict get $circuit output] ? 1.0 : 0.0}] 0.0]
    }
    return [bharal::smallsignal::solve_linear $transposed $unit]
}

# RESPONSE
# The differential output per ampere of the floating source between the inputs is twice the
# half circuit's output per ampere into its input. A single-ended source into one input gives half that.
proc bharal::smallsignal::response {circuit frequency} {
    set nodes [dict get $circuit nodes]
    set transfers [bharal::smallsignal::transfers $circuit $frequency]
    set half [lindex $transfers [lsearch -exact $nodes [dict get $circuit input]]]
    return [dict create \
        zt [::math::complexnumbers::* [::math::complexnumbers::complex 2.0 0.0] $half] \
        zt_single $half]
}

# REAL DETERMINANT
# Gaussian elimination with partial pivoting. A matrix that is singular in floating point gives 0.0.
proc bharal::smallsignal::determinant {rows} {
    set size [llength $rows]

    # Three rows, the half circuit's, take the rule of Sarrus, which the search calls most.
    if {$size == 3} {
        lassign $rows first second third
        lassign $first a b c
        lassign $second d e f
        lassign $third g h i
        return [expr {double($a) * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    }
    set result 1.0
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $rows $r $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $r
            }
        }
        set head [expr {double([lindex $rows $pivot $k])}]
        if {$head == 0} {
            return 0.0
        }
        if {$pivot != $k} {
            set row [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $row
            set result [expr {-$result}]
        }
        set result [expr {$result * $head}]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $rows $r $k] / $head}]
            for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
                lset rows $r $c [expr {[lindex $rows $r $c] - $factor * [lindex $rows $k $c]}]
            }
        }
    }
    return $result
}

# POLYNOMIALS IN S
# det(G + sC) is linear in each column, so each subset of columns taken from C, with the rest
# from G, adds one real determinant to the coefficient of s to the power of the subset's size.
# Coefficients come lowest first. The cost is 2^n determinants for n nodes, which suits a
# half circuit of a few nodes and no more.
proc bharal::smallsignal::polynomial {conductances capacitances} {
    set size [llength $conductances]
    set coefficients [lrepeat [expr {$size + 1}] 0.0]
    for {set subset 0} {$subset < 1 << $size} {incr subset} {
        set rows [lmap conductance $conductances capacitance $capacitances {
            set column -1
            lmap g $conductance c $capacitance {
                expr {$subset >> [incr column] & 1 ? $c : $g}
            }
        }]
        set degree 0
        for {set bits $subset} {$bits} {set bits [expr {$bits & ($bits - 1)}]} {
            incr degree
        }
        lset coefficients $degree [expr {[lindex $coefficients $degree] + [bharal::smallsignal::determinant $rows]}]
    }
    return $coefficients
}

# |P(j omega)|^2 of a real polynomial P, as a polynomial in omega^2. Its coefficient of
# omega^2m sums (-1)^(k-m) p_k p_l over k + l = 2m.
proc bharal::smallsignal::squared {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set result {}
    for {set m 0} {$m <= $degree} {incr m} {
        set sum 0.0
        for {set k [expr {max(0, 2 * $m - $degree)}]} {$k <= min(2 * $m, $degree)} {incr k} {
            set sign [expr {($k - $m) % 2 == 0 ? 1.0 : -1.0}]
            set sum [expr {$sum + $sign * [lindex $coefficients $k] * [lindex $coefficients [expr {2 * $m - $k}]]}]
        }
        lappend result $sum
    }
    return $result
}

# Horner's rule, lowest coefficient first.
proc bharal::smallsignal::evaluate {coefficients x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# EXPANSION OF A CIRCUIT
# The stamps at omega 1 give G as the real and C as the imaginary parts. By Cramer's rule the
# output voltage per ampere into node k is N_k/D, with D = det(G + sC) and N_k the determinant
# with the output's column replaced by a unit current into k. Returns |D|^2 and the input's
# |N|^2 as polynomials in omega^2, each node's N as a polynomial in s, for noise sources
# to combine, and D as a polynomial in s, for the pulse response.
proc bharal::smallsignal::expansion {circuit} {
    variable most_nodes
    set nodes [dict get $circuit nodes]
    set size [llength $nodes]
    if {$size > $most_nodes} {
        error "smallsignal: the circuit has $size nodes, and the expansion takes at most $most_nodes"
    }
    set output [lsearch -exact $nodes [dict get $circuit output]]
    set conductances {}
    set capacitances {}
    foreach row [bharal::smallsignal::stamp $circuit 1.0] {
        lappend conductances [lmap entry $row {::math::complexnumbers::real $entry}]
        lappend capacitances [lmap entry $row {::math::complexnumbers::imag $entry}]
    }
    set numerators {}
    for {set k 0} {$k < $size} {incr k} {
        set g $conductances
        set c $capacitances
        for {set r 0} {$r < $size} {incr r} {
            lset g $r $output [expr {$r == $k ? 1.0 : 0.0}]
            lset c $r $output 0.0
        }
        lappend numerators [bharal::smallsignal::polynomial $g $c]
    }
    set input [lsearch -exact $nodes [dict get $circuit input]]
    set characteristic [bharal::smallsignal::polynomial $conductances $capacitances]
    return [dict create \
        denominator [bharal::smallsignal::squared $characteristic] \
        input [bharal::smallsignal::squared [lindex $numerators $input]] \
        numerators $numerators \
        characteristic $characteristic \
        input_index $input]
}

# |D(j omega)|^2 at x = omega^2. Fails where the determinant vanishes, as the general solver does.
proc bharal::smallsignal::divisor {denominator x} {
    set value [bharal::smallsignal::evaluate $denominator $x]
    if {$value <= 0} {
        error "smallsignal: the nodal matrix is singular"
    }
    return $value
}

# Magnitudes of the floating-source transimpedance from the expansion, in real arithmetic.
# Rounding can leave a vanishing numerator a little below zero, so it is held at zero.
proc bharal::smallsignal::transimpedances {expansion frequencies} {
    set input [dict get $expansion input]
    set denominator [dict get $expansion denominator]
    return [lmap frequency $frequencies {
        set x [expr {(2 * acos(-1) * $frequency) ** 2}]
        set ratio [expr {max(0.0, [bharal::smallsignal::evaluate $input $x]) / [bharal::smallsignal::divisor $denominator $x]}]
        expr {2 * sqrt($ratio)}
    }]
}

proc bharal::smallsignal::transimpedance {expansion frequency} {
    return [lindex [bharal::smallsignal::transimpedances $expansion [list $frequency]] 0]
}

# FREQUENCY GRID
# Points at 10^(k/per_decade) from start to stop, as an ngspice dec sweep steps.
proc bharal::smallsignal::grid {sweep} {
    lassign $sweep start stop perDecade
    set points {}
    set first [expr {round(log10($start) * $perDecade)}]
    set last [expr {int(floor(log10($stop) * $perDecade + 1e-9))}]
    for {set k $first} {$k <= $last} {incr k} {
        lappend points [expr {10 ** (double($k) / $perDecade)}]
    }
    return $points
}

# Magnitude of the floating-source transimpedance, by the general solver.
proc bharal::smallsignal::magnitude {circuit frequency} {
    return [::math::complexnumbers::mod [dict get [bharal::smallsignal::response $circuit $frequency] zt]]
}

# -3 DB POINT
# The first frequency above the reference where ratio falls to the corner ratio, found on the
# grid and refined by bisection in log frequency. Fails when the grid holds no fall. The
# refinement reads the magnitude from a command prefix that takes the frequency.
proc bharal::smallsignal::crossing {frequencies ratios level from} {
    set previous {}
    foreach frequency $frequencies ratio $ratios {
        if {$frequency < $from} continue
        if {$previous ne "" && [lindex $previous 1] > $level && $ratio <= $level} {
            return [list [lindex $previous 0] $frequency]
        }
        set previous [list $frequency $ratio]
    }
    return {}
}

proc bharal::smallsignal::refine_bandwidth {measure frequencies magnitudes reference} {
    variable corner_ratio
    variable refine_steps
    set low [{*}$measure $reference]
    set ratios {}
    foreach magnitude $magnitudes {
        lappend ratios [expr {$magnitude / $low}]
    }
    set bracket [bharal::smallsignal::crossing $frequencies $ratios $corner_ratio $reference]
    if {$bracket eq ""} {
        error "smallsignal: the transimpedance does not fall 3 dB below [format %g [lindex $frequencies end]] Hz"
    }
    lassign $bracket below above
    for {set step 0} {$step < $refine_steps} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[{*}$measure $middle] / $low > $corner_ratio} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {sqrt($below * $above)}]
}

# PEAKING
# The greatest ratio at or above the reference on the grid, refined by golden section between
# its neighbours, in dB and never below 0 dB.
proc bharal::smallsignal::peak {frequencies ratios from} {
    set best {}
    set index -1
    foreach frequency $frequencies ratio $ratios {
        incr index
        if {$frequency < $from} continue
        if {$best eq "" || $ratio > [lindex $best 1]} {
            set best [list $index $ratio]
        }
    }
    if {$best eq ""} {
        error "smallsignal: no point at or above $from Hz"
    }
    return $best
}

proc bharal::smallsignal::refine_peaking {measure frequencies magnitudes reference} {
    variable refine_steps
    set low [{*}$measure $reference]
    set ratios {}
    foreach magnitude $magnitudes {
        lappend ratios [expr {$magnitude / $low}]
    }
    lassign [bharal::smallsignal::peak $frequencies $ratios $reference] index ratio
    set last [expr {[llength $frequencies] - 1}]
    set a [expr {log([lindex $frequencies [expr {max($index - 1, 0)}]])}]
    set b [expr {log([lindex $frequencies [expr {min($index + 1, $last)}]])}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set step 0} {$step < $refine_steps} {incr step} {
        set left [expr {$b - $golden * ($b - $a)}]
        set right [expr {$a + $golden * ($b - $a)}]
        if {[{*}$measure [expr {exp($left)}]] > [{*}$measure [expr {exp($right)}]]} {
            set b $right
        } else {
            set a $left
        }
    }
    set ratio [expr {max($ratio, [{*}$measure [expr {exp(($a + $b) / 2)}]] / $low)}]
    return [expr {max(0.0, 20 * log10($ratio))}]
}

# NOISE
# Each element stands on both sides, and each side's source reaches the differential output
# through the half circuit as |T(a) - sign T(b)|, so its density there is 2 S |T(a) - sign T(b)|^2.
# Integrated by the trapezoid rule over the noise bench's band. Returns the rms output noise of
# each source in V, their total, and the total over the floating-source transimpedance at the reference.
proc bharal::smallsignal::noise {circuit} {
    return [bharal::smallsignal::integrate_noise $circuit [bharal::smallsignal::expansion $circuit]]
}

# T(a) - sign T(b) is Q(s)/D(s) with Q = N_a - sign N_b, and |Q|^2 is a polynomial in omega^2
# with coefficients q_m. The trapezoid sum is linear in them, so the band's moments, the
# trapezoid sums of omega^2m / |D|^2, are summed once and each source's power is
# 2 S times the sum over m of q_m times moment m.
proc bharal::smallsignal::integrate_noise {circuit expansion {sweep {}}} {
    variable noise_sweep
    variable reference
    if {$sweep eq ""} {
        set sweep $noise_sweep
    }
    set boltzmann $bharal::equations::boltzmann
    set temp [dict get $circuit temp]
    set nodes [dict get $circuit nodes]
    set sources {}
    foreach element [dict get $circuit elements] {
        lassign $element kind name a b value
        switch -- $kind {
            resistor { set density [expr {4 * $boltzmann * $temp / $value}] }
            noise { set density [expr {double($value)}] }
            default { continue }
        }
        lappend sources [list $name [lsearch -exact $nodes $a] {*}[bharal::smallsignal::place $nodes $b] $density]
    }
    if {[llength $sources] == 0} {
        error "smallsignal: the circuit has no noise source"
    }

    # SQUARED NUMERATOR OF EACH SOURCE
    set numerators [dict get $expansion numerators]
    set squares {}
    foreach source $sources {
        lassign $source name i j sign density
        set numerator [lindex $numerators $i]
        if {$j ne ""} {
            set numerator [lmap own $numerator other [lindex $numerators $j] {expr {$own - $sign * $other}}]
        }
        lappend squares [bharal::smallsignal::squared $numerator]
    }

    # MOMENTS OVER THE BAND
    set denominator [dict get $expansion denominator]
    set count [llength [lindex $squares 0]]
    set moments [lrepeat $count 0.0]
    set previous {}
    foreach frequency [bharal::smallsignal::grid $sweep] {
        set x [expr {(2 * acos(-1) * $frequency) ** 2}]
        set term [expr {1.0 / [bharal::smallsignal::divisor $denominator $x]}]
        set terms {}
        for {set m 0} {$m < $count} {incr m} {
            lappend terms $term
            set term [expr {$term * $x}]
        }
        if {$previous ne ""} {
            lassign $previous lastFrequency lastTerms
            set moments [lmap moment $moments term $terms last $lastTerms {
                expr {$moment + ($term + $last) / 2 * ($frequency - $lastFrequency)}
            }]
        }
        set previous [list $frequency $terms]
    }

    # POWER OF EACH SOURCE
    # Rounding can leave a vanishing power a little below zero, so it is held at zero.
    set sum 0.0
    set each [dict create]
    foreach source $sources square $squares {
        set power 0.0
        foreach coefficient $square moment $moments {
            set power [expr {$power + $coefficient * $moment}]
        }
        set power [expr {max(0.0, 2 * [lindex $source 4] * $power)}]
        set sum [expr {$sum + $power}]
        dict set each [lindex $source 0] [expr {sqrt($power)}]
    }
    set output [expr {sqrt($sum)}]
    set zt [bharal::smallsignal::transimpedance $expansion $reference]
    return [dict create sources $each output_v $output input_a [expr {$output / $zt}]]
}

# SOLVE
# Transimpedance at the reference, -3 dB bandwidth, peaking and noise, as the ac and noise benches read them.
proc bharal::smallsignal::solve {circuit} {
    variable ac_sweep
    variable reference
    bharal::smallsignal::check $circuit
    set expansion [bharal::smallsignal::expansion $circuit]
    set measure [list bharal::smallsignal::transimpedance $expansion]
    set frequencies [bharal::smallsignal::grid $ac_sweep]
    set magnitudes [bharal::smallsignal::transimpedances $expansion $frequencies]
    set zt [bharal::smallsignal::transimpedance $expansion $reference]
    set noise [bharal::smallsignal::integrate_noise $circuit $expansion]
    return [dict create \
        zt_ohm $zt \
        zt_single_ohm [expr {$zt / 2}] \
        bandwidth_hz [bharal::smallsignal::refine_bandwidth $measure $frequencies $magnitudes $reference] \
        peaking_db [bharal::smallsignal::refine_peaking $measure $frequencies $magnitudes $reference] \
        noise_sources [dict get $noise sources] \
        output_noise_v [dict get $noise output_v] \
        input_noise_a [dict get $noise input_a]]
}

# TIA HALF CIRCUIT
# Nodes in (INP), x (XN, the input device's drain) and y (OUTP). M1 drives x from in, M3 drives y
# from x, and the feedback device (M6 on this side) drives x from the other side's output, -y.
# RF joins in to the other output, -y, which is the cross-connection of the shunt feedback.
# Each device is a dict of gm, gds, cgg, cgd, cdd and sid (channel noise in A^2/Hz), with
# cgg and cdd each holding cgd, as an AC run at the gate and the drain measures them.
proc bharal::smallsignal::tia {args} {
    set devices {m1 m3 m5}
    set values [dict create]
    set rest {}
    foreach {option value} $args {
        if {[string range $option 1 end] in $devices} {
            dict set values [string range $option 1 end] $value
        } else {
            lappend rest $option $value
        }
    }
    set v [bharal::equations::arguments tia {rf rl1 rl2 cs cl temp} $rest]
    foreach device $devices {
        if {![dict exists $values $device]} {
            error "tia: -$device is missing"
        }
        set figures [dict get $values $device]
        if {[catch {dict size $figures}]} {
            error "tia: -$device must be a dict of gm gds cgg cgd cdd sid, got $figures"
        }
        foreach key {gm gds cgg cgd cdd sid} {
            if {![dict exists $figures $key]} {
                error "tia: -$device has no $key"
            }
            bharal::equations::check_number tia "$device $key" [dict get $figures $key] [expr {$key ne "gm"}]
        }
        foreach key {cgg cdd} {
            if {[dict get $figures $key] < [dict get $figures cgd]} {
                error "tia: -$device has $key [dict get $figures $key] below its cgd [dict get $figures cgd]"
            }
        }
    }

    set elements [list \
        [list capacitor CS in 0 [dict get $v cs]] \
        [list capacitor CL y 0 [dict get $v cl]] \
        [list resistor RF in -y [dict get $v rf]] \
        [list resistor RL1 x 0 [dict get $v rl1]] \
        [list resistor RL2 y 0 [dict get $v rl2]]]
    foreach {device name drain gate} {m1 M1 x in m3 M3 y x m5 M6 x -y} {
        dict with values $device {
            lappend elements \
                [list transconductance $name.gm $drain $gate $gm] \
                [list conductance $name.gds $drain 0 $gds] \
                [list capacitor $name.cgs [string trimleft $gate -] 0 [expr {$cgg - $cgd}]] \
                [list capacitor $name.cgd $drain $gate $cgd] \
                [list capacitor $name.cdb $drain 0 [expr {$cdd - $cgd}]] \
                [list noise $name.channel $drain 0 $sid]
        }
    }
    return [bharal::smallsignal::check [dict create temp [dict get $v temp] nodes {in x y} input in output y elements $elements]]
}

# STAND-IN DECK
# The whole differential circuit in linear ngspice elements with the solver's values: each element
# on side a and side b, mirror references crossing to the other side, conductances as noiseless
# self-controlled G sources, and each noise source a G source driven by the thermal noise of 1 Ohm
# on a node of its own. The floating source drives in_b to in_a, and the output is y_a - y_b.
proc bharal::smallsignal::deck {circuit title} {
    variable ac_sweep
    variable noise_sweep
    variable reference
    variable corner_ratio
    bharal::smallsignal::check $circuit
    set boltzmann $bharal::equations::boltzmann
    set temp [dict get $circuit temp]
    set lines [list $title "" "* [llength [dict get $circuit elements]] elements on each side, written by bharal::smallsignal::deck"]
    foreach side {a b} other {b a} {
        lappend lines "" "* SIDE [string toupper $side]"
        foreach element [dict get $circuit elements] {
            lassign $element kind name from to value
            set label [string map {. _} $name]_$side
            set n1 ${from}_$side
            if {$to eq "0"} {
                set n2 0
            } elseif {[string index $to 0] eq "-"} {
                set n2 [string range $to 1 end]_$other
            } else {
                set n2 ${to}_$side
            }
            switch -- $kind {
                resistor { lappend lines "R$label $n1 $n2 $value" }
                conductance { lappend lines "G$label $n1 $n2 $n1 $n2 $value" }
                capacitor { lappend lines "C$label $n1 $n2 $value" }
                transconductance { lappend lines "G$label $n1 0 $n2 0 $value" }
                noise {
                    set gain [expr {sqrt($value / (4 * $boltzmann * $temp))}]
                    lappend lines "R${label}_unit unit_$label 0 1" "G$label $n1 $n2 unit_$label 0 $gain"
                }
            }
        }
    }
    set input [dict get $circuit input]
    set output [dict get $circuit output]
    lassign $ac_sweep acStart acStop acPoints
    lassign $noise_sweep noiseStart noiseStop noisePoints
    lappend lines "" "* FLOATING SOURCE" \
        "IIN ${input}_b ${input}_a dc 0 ac 1" \
        ".temp [expr {$temp - 273.15}]" \
        "" \
        ".control" \
        "ac dec $acPoints $acStart $acStop" \
        "let zt_mag = mag(v(${output}_a)-v(${output}_b))" \
        "meas ac zt_reference find zt_mag at=$reference >> measures.txt" \
        "let zt_ratio = zt_mag/zt_reference" \
        "meas ac bandwidth when zt_ratio=$corner_ratio fall=1 from=$reference >> measures.txt" \
        "let ratio_max = vecmax(zt_ratio*(real(frequency) ge $reference))" \
        "let peak = db(ratio_max)" \
        "let zt_ohm = zt_reference" \
        "let bandwidth_hz = bandwidth" \
        "let peaking_db = (peak + abs(peak))/2" \
        "print zt_ohm bandwidth_hz peaking_db" \
        "noise v(${output}_a,${output}_b) IIN dec $noisePoints $noiseStart $noiseStop" \
        "let output_noise_v = onoise_total" \
        "print output_noise_v" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Runs the stand-in deck in its own folder and returns its four figures.
proc bharal::smallsignal::simulate {circuit name} {
    set folder [file join $::bharal::root build runs standin-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    bharal::spice::write_init $folder standin-$name
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [bharal::smallsignal::deck $circuit "Linear stand-in of $name"]
    close $channel
    bharal::spice::simulate $folder standin-$name 300
    set figures [bharal::spice::figures $folder standin-$name]
    foreach figure {zt_ohm bandwidth_hz peaking_db output_noise_v} {
        if {![dict exists $figures $figure]} {
            error "smallsignal: the stand-in of $name printed no $figure, see [file join $folder run.log]"
        }
    }
    return [dict filter $figures key zt_ohm bandwidth_hz peaking_db output_noise_v]
}

# OPERATING POINT
# The half circuit of a TIA netlist from its operating point (benches/tia/op.sp), with the
# benches' source and load capacitances.
proc bharal::smallsignal::operating_point {netlist corner temp} {
    variable source_capacitance
    variable load_capacitance
    set deck [file join $bharal::root benches tia op.sp]
    set figures [bharal::spice::run $deck $netlist -corner $corner -temp $temp]
    set devices [dict create]
    foreach {device name} {m1 m1 m3 m3 m5 m6} {
        foreach key {gm gds cgg cgd cdd sid} {
            if {![dict exists $figures ${name}_$key]} {
                error "smallsignal: $deck printed no ${name}_$key"
            }
            dict set devices $device $key [dict get $figures ${name}_$key]
        }
    }
    foreach name {rf_ohm rl1_ohm rl2_ohm} {
        if {![dict exists $figures $name]} {
            error "smallsignal: $deck printed no $name"
        }
    }
    return [bharal::smallsignal::tia -m1 [dict get $devices m1] -m3 [dict get $devices m3] -m5 [dict get $devices m5] \
        -rf [dict get $figures rf_ohm] -rl1 [dict get $figures rl1_ohm] -rl2 [dict get $figures rl2_ohm] \
        -cs $source_capacitance -cl $load_capacitance -temp [expr {$temp + 273.15}]]
}

# SIGN-OFF FIGURES
# The rows of signoff's spec/values.csv at one corner and temperature.
proc bharal::smallsignal::signoff_values {path corner temp} {
    set where "$corner temp=$temp"
    if {[catch {bharal::values::read $path} records]} {
        error "smallsignal: $path: $records"
    }
    set values [dict create]
    foreach record $records {
        lassign $record row place value unit netlist
        if {$place eq $where} {
            dict set values $row [list $value $unit $netlist]
        }
    }
    foreach row {transimpedance bandwidth input_noise} {
        if {![dict exists $values $row]} {
            error "smallsignal: $path has no $row at $where"
        }
    }
    return $values
}

# COMPARISON WITH THE BENCHES
# The solver on the schematic's operating point beside the ac and noise benches on the same
# netlist. Returns rows of label, solver, bench and the values.csv row name.
proc bharal::smallsignal::compare {netlist corner temp} {
    set circuit [bharal::smallsignal::operating_point $netlist $corner $temp]
    set solved [bharal::smallsignal::solve $circuit]
    set ac [bharal::spice::run [file join $bharal::root benches tia ac.sp] $netlist -corner $corner -temp $temp]
    set noise [bharal::spice::run [file join $bharal::root benches tia noise.sp] $netlist -corner $corner -temp $temp]
    foreach {figures name deck} [list $ac zt_kohm ac $ac bw_mhz ac $ac peaking_db ac $noise in_na noise] {
        if {![dict exists $figures $name]} {
            error "smallsignal: the $deck bench printed no $name"
        }
    }
    set rows [list \
        [list "transimpedance (kOhm)" [expr {[dict get $solved zt_ohm] / 1e3}] [dict get $ac zt_kohm] transimpedance] \
        [list "bandwidth (MHz)" [expr {[dict get $solved bandwidth_hz] / 1e6}] [dict get $ac bw_mhz] bandwidth] \
        [list "peaking (dB)" [dict get $solved peaking_db] [dict get $ac peaking_db] peaking] \
        [list "input noise (nA)" [expr {[dict get $solved input_noise_a] * 1e9}] [dict get $noise in_na] input_noise]]
    return [dict create rows $rows solved $solved]
}

# COMMAND
# bharal solve tia: the comparison as a table, with signoff's figures beside it when given.
proc bharal::smallsignal::main {args} {
    set usage "usage: bharal solve tia ?--corner C? ?--temp T? ?--values FILE?"
    set args [lassign $args block]
    if {$block ne "tia" || [llength $args] % 2 != 0} {
        error $usage
    }
    set options [dict create --corner tt --temp 27 --values {}]
    foreach {option value} $args {
        if {![dict exists $options $option] || $value eq ""} {
            error $usage
        }
        dict set options $option $value
    }
    set corner [dict get $options --corner]
    set temp [dict get $options --temp]
    set netlist [file join $bharal::root netlist tia.spice]
    set signoff {}
    if {[dict get $options --values] ne ""} {
        set signoff [bharal::smallsignal::signoff_values [dict get $options --values] $corner $temp]
    }
    set comparison [bharal::smallsignal::compare $netlist $corner $temp]
    set solved [dict get $comparison solved]

    puts "TIA half circuit at $corner, $temp C, from benches/tia/op.sp on netlist/tia.spice"
    puts ""
    set header "| figure | solver | schematic bench | error |"
    set rule "|---|---|---|---|"
    if {$signoff ne ""} {
        append header " signoff's last run |"
        append rule "---|"
    }
    puts $header
    puts $rule
    foreach row [dict get $comparison rows] {
        lassign $row label predicted simulated key
        set error [expr {$simulated == 0 ? "" : [format "%+.1f %%" [expr {100 * ($predicted - $simulated) / $simulated}]]}]
        set line [format "| %s | %.4g | %.4g | %s |" $label $predicted $simulated $error]
        if {$signoff ne ""} {
            if {[dict exists $signoff $key]} {
                lassign [dict get $signoff $key] value unit netlist
                append line " $value ($netlist) |"
            } else {
                append line " |"
            }
        }
        puts $line
    }
    puts ""
    puts "Output noise of each source, integrated from 1 kHz to 2 GHz and referred to the input:"
    puts ""
    puts "| source | nA |"
    puts "|---|---|"
    dict for {name volts} [dict get $solved noise_sources] {
        puts [format "| %s | %.4g |" $name [expr {$volts / [dict get $solved zt_ohm] * 1e9}]]
    }
}
