# Gaussian current pulses of the pulse, walk and jitter benches, written into the decks, and the half
# circuit's response to them.
package require math::linearalgebra

namespace eval bharal::pulses {
    # The APD widens a 100 ps laser pulse to about 300 ps (the thesis, section 3.1).
    variable fwhm 300e-12

    # Samples every 5 ps within 128 steps (640 ps, 5 sigma) of each centre. Between pulses the
    # source holds zero, so ngspice steps widely there and finely only where the PWL breaks.
    variable step 5e-12
    variable reach 128

    # Each deck's pulses, {amplitude centre} in A and s, and the time its source ends at.
    variable decks {
        walk {pulses {{2e-6 5e-9} {6.3e-6 25e-9} {20e-6 45e-9} {63e-6 65e-9} {200e-6 85e-9}} end 100e-9}
        pulse {pulses {{2e-6 5e-9} {200e-6 25e-9}} end 45e-9}
    }

    # Samples on each continued line of the source.
    variable per_line 6

    # Decks whose pulses are a closed form of time, one a period from the deck's own period
    # parameter. A PWL's breakpoints every 5 ps cost ngspice about five time steps each, and in a
    # trial of the jitter bench's static case made 4.4 times as many time points.
    variable trains {jitter}

    # The half circuit's pulse response in trapezoidal steps, which stay stable for the fast poles
    # of small nodes, by count from 5 sigma before the centre. The response counts s in units of
    # 1/time_scale, so that its polynomials' coefficients stay near one another. A coefficient
    # below negligible times the greatest is rounding.
    variable response_step 5e-12
    variable response_steps 4000
    variable time_scale 1e-10
    variable negligible 1e-12

    # The response ends once it has fallen to this share of its peak after the centre.
    variable fallen 0.9
}

proc bharal::pulses::sigma {} {
    variable fwhm
    return [expr {$fwhm / (2 * sqrt(2 * log(2)))}]
}

# The Gaussian of unit peak at t seconds from its centre.
proc bharal::pulses::gaussian {t} {
    return [expr {exp(-($t * $t) / (2 * [bharal::pulses::sigma] ** 2))}]
}

# SAMPLES OF ONE DECK
# Times and currents, zero from time zero to one step before each pulse's first sample and from one
# step after its last, and zero at the deck's end. Pulses must not overlap.
proc bharal::pulses::samples {deck} {
    variable decks
    variable step
    variable reach
    if {![dict exists $decks $deck]} {
        error "pulses: no pulses for the deck $deck, expected one of [join [dict keys $decks] {, }]"
    }
    set samples {0 0}
    set free 0.0
    foreach pulse [dict get $decks $deck pulses] {
        lassign $pulse amplitude centre
        set first [expr {$centre - ($reach + 1) * $step}]
        if {$first <= $free} {
            error [format "pulses: the %s deck's pulse at %g s starts before the last one ends" $deck $centre]
        }
        lappend samples [format %.6g $first] 0
        for {set k -$reach} {$k <= $reach} {incr k} {
            set offset [expr {$k * $step}]
            lappend samples [format %.6g [expr {$centre + $offset}]] \
                [format %.6g [expr {$amplitude * [bharal::pulses::gaussian $offset]}]]
        }
        set free [expr {$centre + ($reach + 1) * $step}]
        lappend samples [format %.6g $free] 0
    }
    if {[dict get $decks $deck end] <= $free} {
        error [format "pulses: the %s deck ends at %g s, before its last pulse" $deck [dict get $decks $deck end]]
    }
    lappend samples [format %.6g [dict get $decks $deck end]] 0
    return $samples
}

# SOURCE LINES
# IIN pushes its current into INP and out of INN, as in the ac bench.
proc bharal::pulses::source {deck} {
    variable per_line
    set lines [list "IIN INN INP PWL("]
    set line "+"
    set count 0
    foreach {time current} [bharal::pulses::samples $deck] {
        append line " $time $current"
        if {[incr count] == $per_line} {
            lappend lines $line
            set line "+"
            set count 0
        }
    }
    if {$count > 0} {
        lappend lines $line
    }
    lappend lines "+ )"
    return $lines
}

# TRAIN SOURCE
# BSHAPE is a Gaussian of unit peak in volts, centred in every period but the first. ngspice's pwr
# keeps the sign of its base, so the base is taken absolute.
proc bharal::pulses::train {} {
    set sigma [format %.6g [bharal::pulses::sigma]]
    return [list "BSHAPE SHAPE 0 V = exp(-pwr(abs(time - {period}*floor(time/{period}) - {period}/2), 2)/(2*pwr($sigma, 2))) * (time > {period})"]
}

# DECK WITH ITS SOURCE
# Replaces the deck's source line, IIN or BSHAPE, and its continued lines with the generated source.
proc bharal::pulses::replace {deck text} {
    variable trains
    if {$deck in $trains} {
        set name BSHAPE
        set source [bharal::pulses::train]
    } else {
        set name IIN
        set source [bharal::pulses::source $deck]
    }
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^$name "]
    if {$first < 0} {
        error "pulses: the $deck deck has no $name line to replace"
    }
    set last $first
    while {$last + 1 < [llength $lines] && [string match +* [lindex $lines [expr {$last + 1}]]]} {
        incr last
    }
    return [join [lreplace $lines $first $last {*}$source] \n]
}

# COMMAND
# bharal pulses ?--check?: writes the sources into benches/tia/pulse.sp, walk.sp and jitter.sp, or
# with --check fails where a committed deck differs from what it would write.
proc bharal::pulses::main {args} {
    variable decks
    variable trains
    set check 0
    foreach argument $args {
        switch -- $argument {
            --check { set check 1 }
            default { error "pulses: unknown option $argument, expected --check" }
        }
    }
    set stale {}
    foreach deck [concat [dict keys $decks] $trains] {
        set path [file join $bharal::root benches tia $deck.sp]
        if {![file readable $path]} {
            error "pulses: cannot read $path"
        }
        set text [bharal::params::slurp $path]
        set written [bharal::pulses::replace $deck $text]
        if {$written eq $text} {
            continue
        }
        if {$check} {
            lappend stale $path
            continue
        }
        set channel [open $path w]
        puts -nonewline $channel $written
        close $channel
        puts "bharal pulses: wrote $path"
    }
    if {[llength $stale] > 0} {
        error "pulses: [join $stale {, }] differ from what bharal pulses writes"
    }
}

# TRANSFER IN S
# The floating source's transimpedance 2 N(s) / D(s) from the small-signal expansion, with s in
# units of 1/time_scale, divided through by D's leading coefficient. Returns {numerator denominator},
# lowest coefficient first.
proc bharal::pulses::transfer {expansion} {
    variable time_scale
    variable negligible
    foreach key {characteristic numerators input_index} {
        if {![dict exists $expansion $key]} {
            error "pulses: the expansion has no $key"
        }
    }
    set numerator [lindex [dict get $expansion numerators] [dict get $expansion input_index]]
    set scale 1.0
    set denominator {}
    foreach coefficient [dict get $expansion characteristic] {
        lappend denominator [expr {$coefficient * $scale}]
        set scale [expr {$scale / $time_scale}]
    }
    set scale 2.0
    set scaled {}
    foreach coefficient $numerator {
        lappend scaled [expr {$coefficient * $scale}]
        set scale [expr {$scale / $time_scale}]
    }
    set greatest [tcl::mathfunc::max {*}[lmap coefficient $denominator {expr {abs($coefficient)}}]]
    if {$greatest == 0} {
        error "pulses: the nodal matrix is singular"
    }
    while {abs([lindex $denominator end]) <= $negligible * $greatest} {
        set denominator [lrange $denominator 0 end-1]
    }
    set order [expr {[llength $denominator] - 1}]
    if {$order < 1} {
        error "pulses: the transfer has no pole"
    }
    set greatest [tcl::mathfunc::max {*}[lmap coefficient $scaled {expr {abs($coefficient)}}]]
    foreach coefficient [lrange $scaled [expr {$order + 1}] end] {
        if {abs($coefficient) > $negligible * $greatest} {
            error "pulses: the transfer has more zeros than poles"
        }
    }
    set scaled [lrange [concat $scaled [lrepeat $order 0.0]] 0 $order]
    set lead [lindex $denominator end]
    return [list [lmap coefficient $scaled {expr {$coefficient / $lead}}] \
        [lmap coefficient $denominator {expr {$coefficient / $lead}}]]
}

# PULSE RESPONSE
# The differential output for a Gaussian of unit peak current centred at time zero, in V per A of
# peak, as {time output} pairs from 5 sigma before the centre until, after the centre, the output has
# fallen below a share of its greatest value. The transfer stands in controllable canonical form,
# with x_n' = u - sum a_i x_i and y = sum (b_i - b_n a_i) x_i + b_n u, and steps by the trapezoidal
# rule.
proc bharal::pulses::response {expansion} {
    variable fallen
    variable response_step
    variable response_steps
    variable reach
    variable step
    variable time_scale
    lassign [bharal::pulses::transfer $expansion] numerator denominator
    set order [expr {[llength $denominator] - 1}]
    set direct [lindex $numerator end]
    set output [lmap b [lrange $numerator 0 end-1] a [lrange $denominator 0 end-1] {expr {$b - $direct * $a}}]

    # STEP MATRICES
    # (I - h A / 2) x' = (I + h A / 2) x + h B (u + u') / 2, with A the companion matrix.
    set h [expr {$response_step / $time_scale}]
    set before {}
    set after {}
    for {set row 0} {$row < $order} {incr row} {
        set left {}
        set right {}
        for {set column 0} {$column < $order} {incr column} {
            if {$row == $order - 1} {
                set entry [expr {-[lindex $denominator $column]}]
            } else {
                set entry [expr {$column == $row + 1 ? 1.0 : 0.0}]
            }
            set unit [expr {$column == $row ? 1.0 : 0.0}]
            lappend left [expr {$unit - $h / 2 * $entry}]
            lappend right [expr {$unit + $h / 2 * $entry}]
        }
        lappend before $left
        lappend after $right
    }
    set drive [lrepeat $order 0.0]
    lset drive end [expr {$h / 2}]
    set solved [::math::linearalgebra::solvePGauss $before [lmap row $after value $drive {list {*}$row $value}]]
    set forward [lmap row $solved {lrange $row 0 end-1}]
    set input [lmap row $solved {lindex $row end}]

    # STEPS
    set time [expr {-$reach * $step}]
    set state [lrepeat $order 0.0]
    set current [bharal::pulses::gaussian $time]
    set samples [list $time [expr {$direct * $current}]]
    set greatest 0.0
    for {set count 0} {$count < $response_steps} {incr count} {
        set time [expr {$time + $response_step}]
        set next [bharal::pulses::gaussian $time]
        set sum [expr {$current + $next}]
        set state [lmap row $forward gain $input {
            set value [expr {$gain * $sum}]
            foreach entry $row x $state {
                set value [expr {$value + $entry * $x}]
            }
            set value
        }]
        set current $next
        set y [expr {$direct * $current}]
        foreach weight $output x $state {
            set y [expr {$y + $weight * $x}]
        }
        lappend samples $time $y
        if {$y > $greatest} {
            set greatest $y
        } elseif {$time > 0 && $y < $greatest * $fallen} {
            return $samples
        }
    }
    error [format "pulses: the pulse response does not fall to %g of its peak within %d steps of %g s" \
        $fallen $response_steps $response_step]
}

# WALK OF THE HALF CIRCUIT
# The walk bench's pulses through the linear response: the threshold is half the output peak of
# the smallest pulse, so the pulse of amplitude A crosses it where its response reaches A1 / (2 A)
# of its peak. Crossings are on the rising edge, linear between steps, from the pulse's centre.
# Returns the output peak per A, its time, each pulse's crossing and the walk, in s.
proc bharal::pulses::walk {expansion} {
    variable decks
    set samples [bharal::pulses::response $expansion]
    set peak ""
    foreach {time y} $samples {
        if {$peak eq "" || $y > [lindex $peak 1]} {
            set peak [list $time $y]
        }
    }
    lassign $peak peakTime greatest
    if {$greatest <= 0} {
        error "pulses: the pulse response is not positive"
    }
    set amplitudes [lmap pulse [dict get $decks walk pulses] {lindex $pulse 0}]
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    set crossings {}
    foreach amplitude $amplitudes {
        set level [expr {$greatest * $smallest / (2.0 * $amplitude)}]
        set previous {}
        set crossing ""
        foreach {time y} $samples {
            if {$previous ne "" && [lindex $previous 1] < $level && $y >= $level} {
                lassign $previous before below
                set crossing [expr {$before + ($time - $before) * ($level - $below) / ($y - $below)}]
                break
            }
            set previous [list $time $y]
        }
        if {$crossing eq ""} {
            error [format "pulses: the pulse response does not cross %.3g of its peak on its rising edge" \
                [expr {$level / $greatest}]]
        }
        lappend crossings $crossing
    }
    return [dict create peak_ohm $greatest peak_s $peakTime crossings_s $crossings \
        walk_s [expr {[tcl::mathfunc::max {*}$crossings] - [tcl::mathfunc::min {*}$crossings]}]]
}

# The walk in ps, as the sizer and the prediction check take it.
proc bharal::pulses::walk_ps {expansion} {
    return [expr {[dict get [bharal::pulses::walk $expansion] walk_s] * 1e12}]
}

# THE GAUSSIAN'S OWN WALK
# The input alone crosses A1 / (2 A) of its peak sqrt(2 ln(2 A / A1)) sigma before its centre, so
# over the walk bench's pulses it walks sigma (sqrt(2 ln(2 Amax / A1)) - sqrt(2 ln 2)), 264.7 ps.
proc bharal::pulses::gaussian_walk_ps {} {
    variable decks
    set amplitudes [lmap pulse [dict get $decks walk pulses] {lindex $pulse 0}]
    set ratio [expr {2.0 * [tcl::mathfunc::max {*}$amplitudes] / [tcl::mathfunc::min {*}$amplitudes]}]
    return [expr {[bharal::pulses::sigma] * (sqrt(2 * log($ratio)) - sqrt(2 * log(2))) * 1e12}]
}
