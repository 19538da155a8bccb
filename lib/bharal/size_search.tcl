# The TIA sizer's search: tcllib's Nelder-Mead over the topology's design space, with the rows as penalties.
package require math::optimize

namespace eval bharal::size {
    # The search's variables, each {name least greatest scale}. Currents and their ratios step on
    # a log scale. drop2 takes its range from the output window at the cold slow point, so its
    # bounds here are the outputs' voltages there. density is the loads' width per mA.
    variable space {
        {i1 0.03e-3 6e-3 log}
        {gmid1 7 20 linear}
        {gmid3 7 18 linear}
        {length1 0.13 0.5 linear}
        {length3 0.13 0.5 linear}
        {length5 0.13 0.5 linear}
        {ratio 0.15 6 log}
        {feedback 0.01 0.5 log}
        {drop1 0.1 0.65 linear}
        {drop2 0.95 0.85 window}
        {density 1.5 6 linear}
    }

    # Candidate starts in the unit cube, in the order of the space without i1: a short-channel shape
    # near the first cut's, a long-channel one with a stronger core, and a high-gain one with the
    # loads' drops near their greatest and the core pair at a high gm/ID, for a large source. Each
    # is tried at five input-pair currents from 0.15 to 3.5 mA, and the search starts from the
    # one that scores best.
    variable shapes {
        {0.45 0.4 0.0 0.0 0.0 0.5 0.3 0.45 0.5 0.0}
        {0.6 0.6 0.3 0.2 0.2 0.7 0.2 0.55 0.8 0.0}
        {0.6 0.9 0.0 0.0 0.5 0.3 0.2 0.75 0.95 0.2}
    }
    variable start_currents {0.3 0.45 0.6 0.75 0.9}

    # Nelder-Mead's first steps in the unit cube, one run each, and its iterations per pass. The
    # optimum the search reaches moves by up to a fifth with the first step, so two runs of
    # different steps search apart.
    variable simplex_steps {0.3 0.15}
    variable search_iterations 150
    variable search_passes 2

    # A search that starts from a given design, as each layout pass does from the last one's, makes
    # one run of this first step, so that it follows the layout's change from that design rather
    # than land in another of the many designs of nearly equal current.
    variable local_step 0.05

    # The search aims this much past the acceptance's targets of transimpedance, bandwidth and
    # noise, since the layout's grid moves each figure by up to about 2 %, and five times as far
    # past the peaking target, which moves by up to a tenth of itself.
    variable search_margin 0.02

    # A row's shortfall counts this many times the supply current over its limit, so that the
    # search does not buy current with a miss.
    variable penalty 10.0

    # A design without an operating point at one of the search's points scores this, above any
    # design that has them all.
    variable unsolved 1e3

    # The figures' scales for the shortfalls: peaking in dB, headroom in V.
    variable peaking_scale 1.0
    variable headroom_scale 0.1

    # The output window at the cold slow point, in V.
    variable window {0.85 0.95}

    # The search holds each tail this much above the acceptance's headroom, and the outputs this
    # much inside their window, in V, since the layout's grid and the looser settling below move
    # the tails and the outputs by a few mV.
    variable search_headroom 0.015
    variable search_window 0.005

    # Settling of the tails within the search, in V. Between two lookups of its devices the search
    # settles the tails on the devices taken as linear, so it needs a looser bound than the
    # acceptance's bias_tolerance.
    variable search_tolerance 1e-3

    # The noise band within the search, at fewer points a decade than the bench's.
    variable search_noise_sweep {1e3 2e9 10}

    # Steps of RF towards the transimpedance target in one evaluation, by count, and the error
    # that ends them. Each evaluation settles its RF and its tails this closely, so that its score
    # does not depend on the last evaluation's RF and tails, which it starts from.
    variable rf_steps 6
    variable rf_tolerance 1e-4

    # Counts of one sizing: the designs that its searches evaluate, and the operating points of
    # the searches, the acceptance and the study.
    variable counts {evaluations 0 operating_points 0}
}

# DESIGN FROM ITS CHOICES
# choices: i1 (A per side of the input pair), gmid1 and length1 of the input pair, gmid3 and
# length3 of the core pair, length5 of the feedback pair, ratio and feedback (the core and the
# feedback pair's currents over the input pair's), drop1 and drop2 (the drops across RL1 and RL2 at
# the design's currents), density (the loads' width per mA), rf (Ohm), jtail and rbias. With grid
# 1 the sizes go on the layout's grid, with grid 0 they stay as the choices give them.
proc bharal::size::design {choices table {grid 1}} {
    variable bias_width
    variable header_width
    variable length
    dict with choices {}
    set i3 [expr {$ratio * $i1}]
    set i5 [expr {$feedback * $i1}]
    set w1 [expr {$i1 / [bharal::size::density_at $table $length1 $gmid1]}]
    set w3 [expr {$i3 / [bharal::size::density_at $table $length3 $gmid3]}]
    set w5 [expr {$i5 / [bharal::size::density_at $table $length5 10]}]
    set pair [bharal::size::transistor sg13_lv_nmos $w1 $length1 $grid 4 5.0 8 1.0]
    set core [bharal::size::transistor sg13_lv_nmos $w3 $length3 $grid 2 5.0 2 1.0]
    set feed [bharal::size::transistor sg13_lv_nmos $w5 $length5 $grid 1 4.0 1 0.5]
    set tail1 [bharal::size::transistor sg13_lv_nmos [expr {2 * $i1 / $jtail}] $length $grid 1 4.0 2 2.0]
    set tail2 [bharal::size::transistor sg13_lv_nmos [expr {2 * $i3 / $jtail}] $length $grid 1 4.0 2 2.0]
    set tail3 [bharal::size::transistor sg13_lv_nmos [expr {2 * $i5 / $jtail}] $length $grid 1 4.0 1 0.5]
    set load1 [bharal::size::resistor [expr {$drop1 / ($i1 + $i5)}] [bharal::size::load_width [expr {$i1 + $i5}] $density $grid] nearest $grid]
    set load2 [bharal::size::resistor [expr {$drop2 / $i3}] [bharal::size::load_width $i3 $density $grid] nearest $grid]
    set feedbackResistor [bharal::size::resistor $rf 1.0 up $grid]
    set rb [bharal::size::resistor $rbias 1.0]
    return [dict create \
        M1 $pair M2 $pair M3 $core M4 $core M5 $feed M6 $feed \
        M7 $tail1 M8 $tail2 M9 $tail3 \
        MB [bharal::size::transistor sg13_lv_nmos $bias_width $length 1 1 4.0 1 4.0] \
        MDN [dict create model sg13_lv_nmos w 1 l $length ng 1] \
        MPD [dict create model sg13_lv_pmos w [bharal::tables::number $header_width] l $length ng 1] \
        MIN1 [dict create model sg13_lv_nmos w 1 l $length ng 1] \
        MIP1 [dict create model sg13_lv_pmos w 2 l $length ng 1] \
        MIN2 [dict create model sg13_lv_nmos w 1 l $length ng 1] \
        MIP2 [dict create model sg13_lv_pmos w 2 l $length ng 1] \
        RL1P $load1 RL1N $load1 RL2P $load2 RL2N $load2 \
        RFP $feedbackResistor RFN $feedbackResistor RB $rb \
        CB {model cap_cmim w 10 l 10 m 1}]
}

# The current per um of an NMOS at a gm/ID and length at tt, 27 C, where the design is drawn.
proc bharal::size::density_at {table length gmid} {
    return [dict get [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l $length -vds 0.6 -vsb 0.3 -gmid $gmid] ID/W]
}

# Load resistors take density um of width per mA, within 1 to 10 um, on a 0.5 um grid for the layout.
proc bharal::size::load_width {current density {grid 1}} {
    set width [expr {max(1.0, min(10.0, $current * 1e3 * $density))}]
    if {$grid} {
        set width [expr {max(1.0, min(10.0, ceil($width / 0.5 - 1e-9) * 0.5))}]
    }
    return $width
}

# SEARCH
# From the best of the candidate starts, one Nelder-Mead run over the unit cube for each first
# step, or from the given choices one run of the local step. The best design that meets every
# target is kept as the search goes, or where none does, the best that meets the binding rows'
# targets. Where no design meets those, the search refuses with the binding row that fell
# shortest at its point.
proc bharal::size::search {limits tables cin {extra {}} {from {}}} {
    variable shapes
    variable start_currents
    variable simplex_steps
    variable local_step
    variable search_iterations
    variable search_passes
    variable state
    variable tail_memo
    array unset tail_memo
    set state [bharal::size::setting $limits $tables $cin $extra]
    set dimensions [llength $bharal::size::space]

    # BEST START
    set point ""
    set steps $simplex_steps
    if {$from ne ""} {
        set point [bharal::size::unit $state $from]
        set steps [list $local_step]
        bharal::size::score {*}$point
    }
    foreach shape [expr {$from eq "" ? $shapes : {}}] {
        foreach current $start_currents {
            set start [linsert $shape 0 $current]
            set score [bharal::size::score {*}$start]
            if {$point eq "" || $score < $least} {
                set point $start
                set least $score
            }
        }
    }

    # RUNS
    # Each run starts from the best start with its own first step and takes its passes, each pass
    # starting again from the last one's best with half the step.
    foreach first $steps {
        set x $point
        set step $first
        for {set pass 0} {$pass < $search_passes} {incr pass} {
            set result [::math::optimize::nelderMead bharal::size::score $x \
                -scale [lrepeat $dimensions $step] -maxiter $search_iterations -ftol 1e-6]
            set x [dict get $result x]
            set step [expr {$step / 2}]
        }
    }
    set best [dict get $state best]
    if {$best eq ""} {
        set best [dict get $state binding]
    }
    if {$best eq ""} {
        bharal::size::refuse $state
    }
    return [dict create supply [dict get $best supply] choices [dict get $best choices] instances [dict get $best instances]]
}

# SETTING OF ONE SEARCH
# The targets with their margins, the points the search reads with the extra ones, the bias line
# at each, and RB from the tails' density at tt, 27 C. The bias line depends on MB, MPD and RB
# alone, so it is solved once for every design.
proc bharal::size::setting {limits tables cin extra} {
    variable margins
    variable search_margin
    variable tail_gmid
    variable bias_width
    variable header_width
    variable length
    set rows [dict get $limits rows]
    set targets [dict create]
    foreach name {transimpedance bandwidth input_noise supply_current} sign {1 1 -1 -1} aim [list $search_margin $search_margin $search_margin 0] {
        dict set targets $name [expr {[dict get $rows $name limit] * (1 + $sign * [dict get $margins $name]) * (1 + $sign * $aim)}]
    }
    if {[dict exists $limits stretch peaking]} {
        dict set targets peaking [expr {[dict get $limits stretch peaking limit] * (1 - [dict get $margins peaking]) * (1 - 5 * $search_margin)}]
    }

    # The walk's target is the amplifier's own walk, held where the first sizing asks for it. A
    # limit at or below the Gaussian's own walk cannot be met, so the search then leaves it out.
    if {$bharal::size::walk_target && [dict exists $limits stretch walk_error]} {
        set own [expr {([bharal::size::target walk_error max [dict get $limits stretch walk_error limit]] \
            - [bharal::pulses::gaussian_walk_ps]) * (1 - $search_margin)}]
        if {$own > 0} {
            dict set targets walk_error $own
        }
    }
    set slow [bharal::size::extreme $limits slow]
    set cold [list [lindex $slow 0] [lindex [dict get $limits temps] 0]]
    set points [dict create slow $slow low [bharal::size::extreme $limits low] hot [bharal::size::extreme $limits hot] cold $cold]
    foreach point $extra {
        dict set points [join $point _] $point
    }

    # BIAS AT TT, 27 C
    set table [dict get $tables tt]
    set vdd [dict get $limits corners tt vdd]
    set diode [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l $length -vds 0.6 -vsb 0 -gmid $tail_gmid]
    set jtail [dict get $diode ID/W]
    set header [bharal::tables::lookup $table -device sg13_lv_pmos -temp 27 -l $length -vds 0.3 -vsb 0 -vgs $vdd]
    set ron [expr {0.3 / ([dict get $header ID] * $header_width / [dict get $table width])}]
    set iref [expr {$bias_width * $jtail}]
    set rbias [expr {($vdd - $iref * $ron - [dict get $diode VGS]) / $iref}]
    set bias [bharal::size::design [dict create i1 1e-4 gmid1 12 gmid3 12 length1 $length length3 $length length5 $length \
        ratio 1 feedback 0.1 drop1 0.3 drop2 0.3 density 2 rf 2e3 jtail $jtail rbias $rbias] $table]

    # BIAS LINE AT EVERY POINT THE SEARCH READS
    set lines [dict create]
    foreach point [lsort -unique [concat [dict values $points] [list {tt 27}]]] {
        lassign $point corner temp
        set settings [dict get $limits corners $corner]
        dict set lines $point [bharal::size::bias_line $bias [dict get $tables $corner] $corner $temp \
            [dict get $settings vdd] [dict get $settings res]]
    }

    # The drop on RL2 follows the reference current and the resistor, so its value at the cold
    # slow point is the drop at the design's currents times their ratios to tt, 27 C there.
    set typical [dict get $lines {tt 27}]
    set there [dict get $lines $cold]
    set res [dict get $limits corners [lindex $cold 0] res]
    set scale [expr {[dict get $there iref] / [dict get $typical iref] \
        * [bharal::size::resistance 1.0 10.0 $res [lindex $cold 1]] / [bharal::size::resistance 1.0 10.0 res_typ 27]}]
    return [dict create limits $limits tables $tables cin $cin targets $targets points $points lines $lines \
        jtail $jtail rbias $rbias vdd $vdd cold_scale $scale tails [dict create] best "" binding "" nearest "" \
        rf [expr {[dict get $targets transimpedance] * 1e3 / 1.8}]]
}

# CHOICES FROM THE UNIT CUBE
# Returns the choices and how far the point lies outside the cube, summed over its coordinates.
proc bharal::size::choices {state unit} {
    variable space
    set choices [dict create jtail [dict get $state jtail] rbias [dict get $state rbias] rf [dict get $state rf]]
    set outside 0.0
    foreach value $unit variable $space {
        lassign $variable name least greatest scale
        set clamped [expr {max(0.0, min(1.0, $value))}]
        set outside [expr {$outside + abs($value - $clamped)}]
        switch -- $scale {
            log { set chosen [expr {$least * ($greatest / $least) ** $clamped}] }
            linear { set chosen [expr {$least + ($greatest - $least) * $clamped}] }
            window {
                set output [expr {$least + ($greatest - $least) * $clamped}]
                set chosen [expr {([dict get $state vdd] - $output) / [dict get $state cold_scale]}]
            }
        }
        dict set choices $name $chosen
    }
    return [list $choices $outside]
}

# The point of the unit cube of given choices, the inverse of bharal::size::choices.
proc bharal::size::unit {state choices} {
    variable space
    set unit {}
    foreach variable $space {
        lassign $variable name least greatest scale
        set chosen [dict get $choices $name]
        switch -- $scale {
            log { lappend unit [expr {log($chosen / $least) / log($greatest / $least)}] }
            linear { lappend unit [expr {($chosen - $least) / ($greatest - $least)}] }
            window {
                set output [expr {[dict get $state vdd] - $chosen * [dict get $state cold_scale]}]
                lappend unit [expr {($output - $least) / ($greatest - $least)}]
            }
        }
    }
    return $unit
}

# SCORE OF ONE POINT OF THE CUBE
# The supply current at the hot point over its limit, plus the penalty times the sum of the
# shortfalls. Keeps the best design that meets every target, the one of least score that meets
# the binding rows' targets, since a stretch row never refuses, and the one nearest to meeting all.
proc bharal::size::score {args} {
    variable state
    variable unsolved
    variable penalty
    variable counts
    dict incr counts evaluations
    lassign [bharal::size::choices $state $args] choices outside
    set judged [bharal::size::judge choices]
    if {$judged eq ""} {
        return [expr {$unsolved + $outside}]
    }
    set shortfall [expr {[dict get $judged shortfall] + $outside}]
    set score [expr {[dict get $judged supply] / [dict get $state limits rows supply_current limit] * 1e3 + $penalty * $shortfall}]
    if {$shortfall == 0 && ([dict get $state best] eq "" || [dict get $judged supply] < [dict get $state best supply])} {
        dict set state best [dict create supply [dict get $judged supply] choices $choices \
            instances [dict get $judged instances] figures [dict get $judged figures]]
    }
    set binding $outside
    foreach value [dict values [dict remove [dict get $judged shortfalls] {*}$bharal::size::stretch_rows]] {
        set binding [expr {$binding + $value}]
    }
    if {$binding == 0 && ([dict get $state binding] eq "" || $score < [dict get $state binding score])} {
        dict set state binding [dict create score $score supply [dict get $judged supply] choices $choices \
            instances [dict get $judged instances] figures [dict get $judged figures]]
    }
    if {[dict get $state nearest] eq "" || $shortfall < [dict get $state nearest shortfall]} {
        dict set state nearest [dict create shortfall $shortfall choices $choices instances [dict get $judged instances] \
            figures [dict get $judged figures] shortfalls [dict get $judged shortfalls]]
    }
    return $score
}

# JUDGEMENT OF ONE DESIGN
# The design from its choices, off the layout's grid, its operating points at the search's points,
# RF set for the transimpedance target, and every target's shortfall. Returns an empty string where
# a point has no operating point, and moves the choices' RF to the one it set.
proc bharal::size::judge {choicesName} {
    variable state
    variable rf_steps
    variable tail_headroom
    variable window
    variable counts
    upvar 1 $choicesName choices
    set limits [dict get $state limits]
    set tables [dict get $state tables]
    set targets [dict get $state targets]
    set cin [dict get $state cin]
    if {[catch {bharal::size::design $choices [dict get $tables tt] 0} instances]} {
        if {[regexp {^(devices|tables|size): } $instances]} {
            return ""
        }
        return -code error $instances
    }

    # OPERATING POINTS
    set ops [dict create]
    foreach point [lsort -unique [dict values [dict get $state points]]] {
        lassign $point corner temp
        set tails {tail1 0.3 tail2 0.3 tail3 0.3}
        if {[dict exists $state tails $point]} {
            set tails [dict get $state tails $point]
        }
        dict incr counts operating_points
        if {[catch {bharal::size::signal_path $instances [dict get $tables $corner] $corner $temp \
                [dict get $state lines $point] $tails $bharal::size::search_tolerance 1} op]} {
            if {[regexp {^(devices|tables|size): } $op]} {
                return ""
            }
            return -code error $op
        }
        dict set state tails $point [dict filter $op key tail*]
        dict set ops $point $op
    }

    # RF FOR THE TRANSIMPEDANCE TARGET
    set points [dict get $state points]
    for {set step 0} {$step < $rf_steps} {incr step} {
        set ends [bharal::size::resistor_ends $instances]
        set least ""
        foreach name {low hot} {
            set point [dict get $points $name]
            set circuit [bharal::size::search_circuit $instances $ops $point $cin $ends]
            set zt [::math::complexnumbers::mod [dict get [bharal::smallsignal::response $circuit $bharal::smallsignal::reference] zt]]
            if {$least eq "" || $zt < $least} {
                set least $zt
            }
        }
        set ratio [expr {[dict get $targets transimpedance] * 1e3 / $least}]
        if {abs($ratio - 1) < $bharal::size::rf_tolerance} {
            break
        }
        dict set choices rf [expr {[dict get $choices rf] * $ratio}]
        set feedback [bharal::size::resistor [dict get $choices rf] 1.0 up 0]
        set instances [dict replace $instances RFP $feedback RFN $feedback]
    }
    dict set state rf [dict get $choices rf]
    set ends [bharal::size::resistor_ends $instances]

    # FIGURES
    set slow [bharal::size::search_circuit $instances $ops [dict get $points slow] $cin $ends]
    set hot [bharal::size::search_circuit $instances $ops [dict get $points hot] $cin $ends]
    set cold [bharal::size::search_circuit $instances $ops [dict get $points cold] $cin $ends]
    set expansion [bharal::smallsignal::expansion $slow]

    # A response that does not fall 3 dB within the search's sweep has at least its end, 10 GHz.
    if {[catch {bharal::size::bandwidth $slow $expansion} bandwidth options]} {
        if {![string match "size: the transimpedance does not fall 3 dB below 10 GHz" $bandwidth]} {
            return -options $options $bandwidth
        }
        set bandwidth 10e9
    }
    set peaking [bharal::size::peaking $slow $expansion]
    if {[dict exists $targets peaking]} {
        set fast [bharal::size::search_circuit $instances $ops [dict get $points low] $cin $ends]
        set peaking [expr {max($peaking, [bharal::size::peaking $cold], [bharal::size::peaking $fast])}]
    }
    # A pulse response that cannot be formed, as of a loop that does not settle, counts as twice
    # the walk's target.
    set walk ""
    if {[dict exists $targets walk_error]} {
        if {[catch {bharal::pulses::walk_ps $expansion} total options]} {
            if {![string match "pulses: *" $total]} {
                return -options $options $total
            }
            set walk [expr {2 * [dict get $targets walk_error]}]
        } else {
            set walk [expr {$total - [bharal::pulses::gaussian_walk_ps]}]
        }
    }
    set expansion [bharal::smallsignal::expansion $hot]
    set noise [dict get [bharal::smallsignal::integrate_noise $hot $expansion $bharal::size::search_noise_sweep] input_a]
    set op [dict get $ops [dict get $points hot]]
    set supply [expr {[dict get $op iref] + [dict get $op i7] + [dict get $op i8] + [dict get $op i9]}]
    set figures [dict create bw_mhz [expr {$bandwidth / 1e6}] in_na [expr {$noise * 1e9}] peaking_db $peaking \
        idd_ma [expr {$supply * 1e3}] own_walk_ps $walk]

    # SHORTFALLS
    set shortfalls [dict create]
    dict set shortfalls bandwidth [expr {max(0.0, 1 - $bandwidth / 1e6 / [dict get $targets bandwidth])}]
    dict set shortfalls input_noise [expr {max(0.0, $noise * 1e9 / [dict get $targets input_noise] - 1)}]
    dict set shortfalls supply_current [expr {max(0.0, $supply * 1e3 / [dict get $targets supply_current] - 1)}]
    if {[dict exists $targets peaking]} {
        dict set shortfalls peaking [expr {max(0.0, $peaking - [dict get $targets peaking]) / $bharal::size::peaking_scale}]
    }
    if {[dict exists $targets walk_error]} {
        dict set shortfalls walk_error [expr {max(0.0, $walk / [dict get $targets walk_error] - 1)}]
    }
    set headroom 0.0
    dict for {point op} $ops {
        foreach node {tail1 tail2 tail3} {
            set headroom [expr {$headroom + max(0.0, $tail_headroom + $bharal::size::search_headroom - [dict get $op $node])}]
        }
        set headroom [expr {$headroom + max(0.0, -[bharal::size::saturation $op])}]
    }
    set out [dict get $ops [dict get $points cold] y]
    lassign $window low high
    set low [expr {$low + $bharal::size::search_window}]
    set high [expr {$high - $bharal::size::search_window}]
    set headroom [expr {$headroom + max(0.0, $low - $out) + max(0.0, $out - $high)}]
    dict set shortfalls headroom [expr {$headroom / $bharal::size::headroom_scale}]
    set total 0.0
    foreach value [dict values $shortfalls] {
        set total [expr {$total + $value}]
    }
    return [dict create supply $supply shortfall $total shortfalls $shortfalls figures $figures instances $instances]
}

# The half circuit of a design at one of the search's points, with the layout's wiring.
proc bharal::size::search_circuit {instances ops point cin ends} {
    variable state
    lassign $point corner temp
    set res [dict get $state limits corners $corner res]
    return [bharal::size::circuit [dict get $ops $point] [bharal::size::rppd $instances RFP $res $temp] $temp $cin \
        [bharal::size::wiring $instances] $ends]
}

# The least margin of the input and core pairs to saturation, each drain above its gate less the threshold.
proc bharal::size::saturation {op} {
    return [expr {min([dict get $op x] - [dict get $op y] + [dict get $op m1 vth], \
        [dict get $op y] - [dict get $op x] + [dict get $op m3 vth])}]
}

# REFUSAL
# Names the binding row that fell shortest in the design nearest to meeting every target, its point and its
# best figure, and at that point the transimpedance limit and the gain-limited bandwidth of that
# design, so that an impossible specification can be told from a search that failed.
proc bharal::size::refuse {state} {
    variable tail_headroom
    set nearest [dict get $state nearest]
    set points [dict get $state points]
    if {$nearest eq ""} {
        error [format "size: refused, no design of the search has an operating point inside the tables at %s" \
            [join [lmap point [lsort -unique [dict values $points]] {format "%s, %s C" {*}$point}] {; }]]
    }
    set shortfalls [dict remove [dict get $nearest shortfalls] {*}$bharal::size::stretch_rows]
    set row ""
    dict for {name value} $shortfalls {
        if {$row eq "" || $value > [dict get $shortfalls $row]} {
            set row $name
        }
    }
    set figures [dict get $nearest figures]
    set targets [dict get $state targets]
    switch -- $row {
        bandwidth {
            set point [dict get $points slow]
            set text [format "best %.4g MHz against at least %.4g MHz with the sizer's and the search's margins" [dict get $figures bw_mhz] [dict get $targets bandwidth]]
        }
        input_noise {
            set point [dict get $points hot]
            set text [format "best %.4g nA against at most %.4g nA with the sizer's and the search's margins" [dict get $figures in_na] [dict get $targets input_noise]]
        }
        supply_current {
            set point [dict get $points hot]
            set text [format "best %.4g mA against at most %.4g mA with the sizer's and the search's margins" [dict get $figures idd_ma] [dict get $targets supply_current]]
        }
        headroom {
            set point [dict get $points cold]
            set text [format "the nearest design misses a tail's %.2f V, a pair's saturation or the output window by %.3g V in all" \
                $tail_headroom [expr {[dict get $shortfalls headroom] * $bharal::size::headroom_scale}]]
        }
    }
    set limits [dict get $state limits]
    if {[catch {bharal::size::study [dict get $nearest instances] [dict get $state tables] $limits [dict get $state cin] $point} study]} {
        set argument "the limit's argument cannot be formed there: [lindex [split $study \n] 0]"
    } else {
        set argument [format "there the transimpedance limit A0 fA / (2 pi CT f3dB^2) is %.4g kOhm per side against the design's %.4g kOhm, and the gain-limited bandwidth sqrt(2) A0 / (2 pi RF CT) is %.4g MHz with A0 %.3g, RF %.4g kOhm and CT %.3g pF" \
            [expr {[dict get $study limit_ohm] / 1e3}] [expr {[dict get $study rt_ohm] / 1e3}] \
            [expr {[dict get $study gain_limited_hz] / 1e6}] [dict get $study a0] [expr {[dict get $study rf_ohm] / 1e3}] \
            [expr {[dict get $study ct_f] * 1e12}]]
    }
    error [format "size: refused, %s at %s, %s C: %s; %s" $row {*}$point $text $argument]
}
