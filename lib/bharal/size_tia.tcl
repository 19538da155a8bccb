# The TIA sizer: sizes from the specification, the gm/ID tables and the equations, and the predicted figures.
namespace eval bharal::size {
    # The binding rows the sizer reads, by the figure each bench prints.
    variable rows {
        transimpedance {figure ac.zt_kohm bound min}
        bandwidth {figure ac.bw_mhz bound min}
        input_noise {figure noise.in_na bound max}
        supply_current {figure ac.idd_ma bound max}
        settling {figure startup.settle_ns bound max}
        powerdown_current {figure powerdown.ipd_ua bound max}
        peaking {figure ac.peaking_db bound max}
        walk_error {figure walk.walk_ps bound max}
    }

    # Rows that the sizer reads only as stretch rows.
    variable stretch_rows {peaking walk_error}

    # Margins to each binding row, and to the stretch rows, in the sizer's own prediction.
    # Extraction took 8 % of the first cut's bandwidth (reports/equations.md), so bandwidth keeps more.
    # The walk's margin is a share of the amplifier's part of the row, the limit less the Gaussian's
    # own walk, since no amplifier walks less than its input.
    variable margins {
        transimpedance 0.10
        bandwidth 0.20
        input_noise 0.20
        supply_current 0.10
        settling 0.50
        powerdown_current 0.50
        peaking 0.70
        walk_error 0.20
    }

    # Tails, the bias diode, the header and the power-down buffer are all this long, since longer
    # NMOS leak more at VGS = 0 on this kit (design review R5).
    variable length 0.13

    # Tails and the bias diode run at this gm/ID at tt, 27 C, whose saturation voltage of about
    # 2 / (gm/ID) leaves room under the plan's 0.2 V. We keep 0.25 V across every tail, because a
    # tail near its knee couples the input common mode into the outputs and slows the start-up.
    variable tail_gmid 12
    variable tail_headroom 0.25
    variable bias_width 8.0

    # The power-down header MPD, as wide as the first cut's.
    variable header_width 4.0

    # rppd and cap_cmim from the kit's model files (resistors_mod.lib, cornerRES.lib,
    # capacitors_mod.lib, cornerCAP.lib): sheet resistance per corner section, contact resistance
    # per um of width, the width offset, and the MIM's area and edge capacitance.
    variable sheet {res_typ 260.0 res_bcs 234.0 res_wcs 286.0}
    variable contacts_ohm_um 70.0
    variable width_offset 0.012
    variable tc1 170e-6
    variable tc2 0.4e-6
    variable area_capacitance {cap_typ 1.5e-15 cap_bcs 1.35e-15 cap_wcs 1.65e-15}
    variable edge_capacitance 40e-18

    # rppd's capacitance to the substrate at each end, from the kit's subcircuit rppd: area and
    # edge capacitance per um^2 and um over half the body and its heads of 0.86 um.
    variable rppd_area_capacitance 90e-18
    variable rppd_edge_capacitance 25e-18
    variable rppd_head 0.86

    # Wiring capacitance per node of the half circuit, which the sizer adds for its acceptance
    # and leaves out of the predictions that the schematic's benches check. The values are the
    # extracted nets of the first sized layout at tt, 27 C (signoff's ac run, reports/tia/sizing.md).
    # The layout passes replace them with the fit of each pass, and --no-layout keeps them.
    variable wiring_capacitance {in 9e-15 x 24e-15 y 10e-15}

    # Channel noise factor of the input and core devices. The tables hold no noise, so we take
    # sid / (4 k T gm) of the first cut's M1 at tt, 27 C from benches/tia/op.sp.
    variable gamma 0.84

    # Power-down: the devices left off with the supply across them, and their kind.
    variable leaking {M7 sg13_lv_nmos M8 sg13_lv_nmos M9 sg13_lv_nmos MPD sg13_lv_pmos MIP1 sg13_lv_pmos MIN2 sg13_lv_nmos}

    # Steps of the operating point, by count, and the change in volts that ends them, and the
    # search's steps of the tails between two lookups of its devices, by count.
    variable bias_steps 30
    variable bias_tolerance 1e-4
    variable linear_steps 40

    # Start-up integration: diode grid points and time steps, by count.
    variable startup_grid 24
    variable startup_steps 20000

    # Steps that move a design short of a margin, by count.
    variable adjust_steps 6

    # The search holds the walk as a target only while this is 1. The first sizing searches without
    # it and then once more with it, and keeps it for the layout passes where that search's design
    # meets the walk row with its margin (bharal::size::first).
    variable walk_target 0

    # Searches of one sizing, by count. Each one after the first also reads the points where
    # the last one's design missed its headroom.
    variable search_rounds 2

    # Figures written for each point, and their format.
    variable printed {zt_kohm bw_mhz peaking_db in_na idd_ma ipd_ua settle_ns walk_ps own_walk_ps}
    variable precision %.4g

    # Bisection steps of the bandwidth, by count.
    variable bandwidth_steps 12
}

# LIMITS FILE
# Reads the subset of TOML that the limits files use: [[corner]] and [[spec]] tables of
# key = value, where a value is a number, a quoted string, true or false, a list of those, or an
# inline table of such keys. Any other line fails.
proc bharal::size::limits {path} {
    if {![file readable $path]} {
        error "size: cannot read the limits file $path"
    }
    set corners {}
    set specs {}
    set kind ""
    set number 0
    foreach line [split [bharal::params::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(corner|spec)\]\]$} $line -> table]} {
            if {$kind ne ""} {
                lappend ${kind}s $current
            }
            set kind $table
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            error "size: $path line $number is not a key = value line: $line"
        }
        if {[catch {bharal::size::value $text} value]} {
            error "size: $path line $number: $value"
        }
        if {$kind eq ""} {
            continue
        }
        if {[dict exists $current $key]} {
            error "size: $path line $number sets $key twice in one table"
        }
        dict set current $key $value
    }
    if {$kind ne ""} {
        lappend ${kind}s $current
    }
    return [bharal::size::check_limits $path $corners $specs]
}

# One TOML value as Tcl: a number or string as itself, a list as a list, an inline table as a dict.
proc bharal::size::value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    regsub {\s*#[^"\]\}]*$} $text {} text
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set values {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend values [bharal::size::value $item]
        }
        return $values
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        while {[string trim $inner] ne ""} {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)\s*(,|$)(.*)$} $inner -> key item - inner]} {
                error "cannot read the inline table {$text}"
            }
            dict set table $key [bharal::size::value $item]
        }
        return $table
    }
    error "cannot read the value $text"
}

# Corners and binding rows, checked for what the sizer needs.
proc bharal::size::check_limits {path corners specs} {
    variable rows
    variable stretch_rows
    set sections $::bharal::spice::corners
    set result [dict create corners [dict create] rows [dict create] stretch [dict create] temps {}]
    foreach corner $corners {
        foreach key {name process vdd} {
            if {![dict exists $corner $key]} {
                error "size: a corner in $path has no $key"
            }
        }
        set name [dict get $corner name]
        if {![dict exists $sections $name]} {
            error "size: corner $name in $path is not one of [join [dict keys $sections] {, }]"
        }
        lassign [dict get $sections $name] mos res cap
        foreach {key section default} [list process $mos {} res $res typ cap $cap typ] {
            set given [expr {[dict exists $corner $key] ? [dict get $corner $key] : $default}]
            if {"${key}_$given" ne $section && "mos_$given" ne $section} {
                error "size: corner $name in $path has $key $given, but the runner reads section $section"
            }
        }
        if {![string is double -strict [dict get $corner vdd]] || [dict get $corner vdd] <= 0} {
            error "size: corner $name in $path has vdd [dict get $corner vdd]"
        }
        dict set result corners $name [dict create vdd [dict get $corner vdd] res $res cap $cap]
    }
    if {[dict size [dict get $result corners]] == 0} {
        error "size: $path has no corner"
    }
    set temps {}
    foreach spec $specs {
        if {![dict exists $spec name]} {
            error "size: a spec in $path has no name"
        }
        set name [dict get $spec name]
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            if {$name in $stretch_rows && [dict exists $spec max]} {
                if {[dict exists $spec figure] && [dict get $spec figure] ne [dict get $rows $name figure]} {
                    error "size: row $name in $path reads [dict get $spec figure], not [dict get $rows $name figure]"
                }
                dict set result stretch $name [dict create bound max limit [dict get $spec max]]
            }
            continue
        }
        if {![dict exists $rows $name] || $name in $stretch_rows} {
            error "size: $path has the binding row $name, which the TIA sizer does not know"
        }
        set bound [dict get $rows $name bound]
        if {![dict exists $spec $bound] || ![string is double -strict [dict get $spec $bound]]} {
            error "size: row $name in $path has no $bound"
        }
        if {[dict exists $spec figure] && [dict get $spec figure] ne [dict get $rows $name figure]} {
            error "size: row $name in $path reads [dict get $spec figure], not [dict get $rows $name figure]"
        }
        if {![dict exists $spec at temp]} {
            error "size: row $name in $path gives no temperatures"
        }
        foreach temp [dict get $spec at temp] {
            if {![string is double -strict $temp]} {
                error "size: row $name in $path has the temperature $temp"
            }
            lappend temps $temp
        }
        dict set result rows $name [dict create bound $bound limit [dict get $spec $bound]]
    }
    dict for {name row} $rows {
        if {$name ni $stretch_rows && ![dict exists $result rows $name]} {
            error "size: $path has no binding row $name"
        }
    }
    dict set result temps [lsort -real -unique $temps]
    return $result
}

# Every corner point, {corner temp}.
proc bharal::size::points {limits} {
    set points {}
    foreach corner [dict keys [dict get $limits corners]] {
        foreach temp [dict get $limits temps] {
            lappend points [list $corner $temp]
        }
    }
    return $points
}

# PASSIVE DEVICES
# rppd: sheet resistance over the effective width, contacts per um of width, and the model's
# temperature coefficients, in Ohm.
proc bharal::size::resistance {w l section temp} {
    variable sheet
    variable contacts_ohm_um
    variable width_offset
    variable tc1
    variable tc2
    set delta [expr {$temp - 27.0}]
    set r [expr {[dict get $sheet $section] * $l / ($w + $width_offset) + $contacts_ohm_um / $w}]
    return [expr {$r * (1 + $tc1 * $delta + $tc2 * $delta ** 2)}]
}

# cap_cmim in F.
proc bharal::size::capacitance {w l section} {
    variable area_capacitance
    variable edge_capacitance
    return [expr {[dict get $area_capacitance $section] * $w * $l + $edge_capacitance * 2 * ($w + $l)}]
}

# TRANSISTOR AT A BIAS
proc bharal::size::device {table instances name temp args} {
    set values [dict get $instances $name]
    return [bharal::devices::point $table -device [dict get $values model] -temp $temp \
        -l [dict get $values l] -w [dict get $values w] -ng [dict get $values ng] {*}$args]
}

proc bharal::size::rppd {instances name section temp} {
    set values [dict get $instances $name]
    return [bharal::size::resistance [dict get $values w] [dict get $values l] $section $temp]
}

# OPERATING POINT
# Node voltages, branch currents and the small-signal devices at one corner point. The bias
# line is solved by Newton steps, and the signal path by steps over the three tail voltages,
# since each tail's current depends a little on its drain.
proc bharal::size::operating_point {instances table corner temp vdd res} {
    variable bias_tolerance
    variable counts
    dict incr counts operating_points
    set bias [bharal::size::bias_line $instances $table $corner $temp $vdd $res]
    return [bharal::size::signal_path $instances $table $corner $temp $bias {tail1 0.3 tail2 0.3 tail3 0.3} $bias_tolerance]
}

# BIAS LINE
# The reference current, VBN and the diode at one point. They depend on MPD, RB and MB alone.
proc bharal::size::bias_line {instances table corner temp vdd res} {
    variable bias_steps
    variable bias_tolerance
    set rb [bharal::size::rppd $instances RB $res $temp]

    # MPD conducts the reference current in triode. We take its resistance at 0.3 V across,
    # the least VDS of the tables, which reads a little high.
    set header [bharal::size::device $table $instances MPD $temp -vgs $vdd -vds 0.3 -vsb 0]
    set ron [expr {0.3 / [dict get $header id]}]

    # Newton steps on the diode's current against the resistor's, from 0.6 V.
    set resistance [expr {$rb + $ron}]
    set vbn 0.6
    set settled 0
    for {set step 0} {$step < $bias_steps} {incr step} {
        set diode [bharal::size::device $table $instances MB $temp -vgs $vbn -vds $vbn -vsb 0]
        set error [expr {[dict get $diode id] - ($vdd - $vbn) / $resistance}]
        set slope [expr {[dict get $diode gm] + [dict get $diode gds] + 1.0 / $resistance}]
        set change [expr {max(-0.1, min(0.1, $error / $slope))}]
        set vbn [expr {$vbn - $change}]
        if {abs($change) < $bias_tolerance} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "size: the bias line at $corner, $temp C does not settle in $bias_steps steps"
    }
    set diode [bharal::size::device $table $instances MB $temp -vgs $vbn -vds $vbn -vsb 0]
    return [dict create vdd $vdd res $res vbn $vbn iref [expr {($vdd - $vbn) / $resistance}] rb $rb ron $ron mb $diode]
}

# SIGNAL PATH
# Steps over the tail voltages from the given ones until none moves by the tolerance. With memo
# set, the search's tails take their current per um from a memo of each point and drain voltage,
# which every design shares, since the tails all have the bias line's gate and length. The op
# then holds no small-signal M8.
proc bharal::size::signal_path {instances table corner temp bias tails tolerance {memo 0}} {
    variable bias_steps
    set vdd [dict get $bias vdd]
    set vbn [dict get $bias vbn]
    set res [dict get $bias res]
    set rl1 [bharal::size::rppd $instances RL1P $res $temp]
    set rl2 [bharal::size::rppd $instances RL2P $res $temp]
    set converged 0
    set m8 {}
    for {set step 0} {$step < $bias_steps} {incr step} {
        if {$memo} {
            set i7 [bharal::size::tail_current $table $instances M7 $corner $temp $vbn [dict get $tails tail1]]
            set i8 [bharal::size::tail_current $table $instances M8 $corner $temp $vbn [dict get $tails tail2]]
            set i9 [bharal::size::tail_current $table $instances M9 $corner $temp $vbn [dict get $tails tail3]]
        } else {
            set i7 [dict get [bharal::size::device $table $instances M7 $temp -vgs $vbn -vds [dict get $tails tail1] -vsb 0] id]
            set m8 [bharal::size::device $table $instances M8 $temp -vgs $vbn -vds [dict get $tails tail2] -vsb 0]
            set i8 [dict get $m8 id]
            set i9 [dict get [bharal::size::device $table $instances M9 $temp -vgs $vbn -vds [dict get $tails tail3] -vsb 0] id]
        }
        set y [expr {$vdd - $rl2 * $i8 / 2}]
        set x [expr {$vdd - $rl1 * ($i7 + $i9) / 2}]
        set m1 [bharal::size::device $table $instances M1 $temp -idw [expr {$i7 / 2 / [dict get $instances M1 w]}] \
            -vds [expr {$x - [dict get $tails tail1]}] -vsb [dict get $tails tail1]]
        set m3 [bharal::size::device $table $instances M3 $temp -idw [expr {$i8 / 2 / [dict get $instances M3 w]}] \
            -vds [expr {$y - [dict get $tails tail2]}] -vsb [dict get $tails tail2]]
        set m6 [bharal::size::device $table $instances M6 $temp -idw [expr {$i9 / 2 / [dict get $instances M6 w]}] \
            -vds [expr {$x - [dict get $tails tail3]}] -vsb [dict get $tails tail3]]

        # Each tail node sits a VGS below its pair's gates, and that VGS grows by gmb / gm of each
        # step in VSB, so each step goes 1 / (1 + gmb / gm) of the way. The search's steps instead
        # go to where the devices, taken as linear about this step, put the tails.
        set change 0.0
        if {$memo} {
            set moved [bharal::size::linear_tails $table $instances $corner $temp $vbn $vdd $rl1 $rl2 $tails [list $m1 $m3 $m6]]
            foreach node {tail1 tail2 tail3} {
                set change [expr {max($change, abs([dict get $moved $node] - [dict get $tails $node]))}]
            }
            set tails $moved
        } else {
            foreach node {tail1 tail2 tail3} device [list $m1 $m3 $m6] gate [list $y $x $y] {
                set voltage [dict get $tails $node]
                set move [expr {($gate - [dict get $device vgs] - $voltage) / (1 + [dict get $device gmb] / [dict get $device gm])}]
                dict set tails $node [expr {$voltage + $move}]
                set change [expr {max($change, abs($move))}]
            }
        }
        if {$change < $tolerance} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "size: the operating point at $corner, $temp C does not settle in $bias_steps steps"
    }
    return [dict create vdd $vdd vbn $vbn iref [dict get $bias iref] x $x y $y {*}$tails \
        i7 $i7 i8 $i8 i9 $i9 rb [dict get $bias rb] rl1 $rl1 rl2 $rl2 ron [dict get $bias ron] \
        m1 $m1 m3 $m3 m6 $m6 m8 $m8 mb [dict get $bias mb]]
}

# TAILS OF THE LINEAR DEVICES
# The tails where the signal devices, each taken as linear in its current, VDS and VSB about the
# point where it was looked up, settle with the tails' currents from the memo. Their VGS moves by
# (dI - gds dVDS + gmb dVSB) / gm, and each step goes 1 / (1 + (gmb + gds) / gm) of the way, as a
# Newton step on the tail alone. Steps by count, until no tail moves by 10 uV.
proc bharal::size::linear_tails {table instances corner temp vbn vdd rl1 rl2 tails devices} {
    variable linear_steps
    set start $tails
    set references {}
    for {set step 0} {$step < $linear_steps} {incr step} {
        set i7 [bharal::size::tail_current $table $instances M7 $corner $temp $vbn [dict get $tails tail1]]
        set i8 [bharal::size::tail_current $table $instances M8 $corner $temp $vbn [dict get $tails tail2]]
        set i9 [bharal::size::tail_current $table $instances M9 $corner $temp $vbn [dict get $tails tail3]]
        set y [expr {$vdd - $rl2 * $i8 / 2}]
        set x [expr {$vdd - $rl1 * ($i7 + $i9) / 2}]
        set change 0.0
        foreach node {tail1 tail2 tail3} device $devices gate [list $y $x $y] drain [list $x $y $x] \
                current [list [expr {$i7 / 2}] [expr {$i8 / 2}] [expr {$i9 / 2}]] {
            set voltage [dict get $tails $node]
            if {$step == 0} {
                dict set references $node [expr {$drain - $voltage}]
            }
            set dvds [expr {$drain - $voltage - [dict get $references $node]}]
            set dvsb [expr {$voltage - [dict get $start $node]}]
            set gm [dict get $device gm]
            set vgs [expr {[dict get $device vgs] + ($current - [dict get $device id] - [dict get $device gds] * $dvds \
                + [dict get $device gmb] * $dvsb) / $gm}]
            set move [expr {($gate - $vgs - $voltage) / (1 + ([dict get $device gmb] + [dict get $device gds]) / $gm)}]
            set change [expr {max($change, abs($move))}]
            dict set tails $node [expr {$voltage + $move}]
        }
        if {$change < 1e-5} {
            break
        }
    }
    return $tails
}

# A tail's current from the search's memo, which the search empties for each sizing. The memo
# holds the current per um on a 1 mV grid of VDS and interpolates linearly between, so that the
# current stays continuous in VDS and the tails settle.
proc bharal::size::tail_current {table instances name corner temp vbn vds} {
    set values [dict get $instances $name]
    set step [expr {floor($vds * 1e3)}]
    set fraction [expr {$vds * 1e3 - $step}]
    set below [bharal::size::tail_density $table $values $corner $temp $vbn $step]
    set above [bharal::size::tail_density $table $values $corner $temp $vbn [expr {$step + 1}]]
    return [expr {($below + $fraction * ($above - $below)) * [dict get $values w]}]
}

proc bharal::size::tail_density {table values corner temp vbn step} {
    variable tail_memo
    set key [list $corner $temp [dict get $values l] $vbn $step]
    if {![info exists tail_memo($key)]} {
        set tail_memo($key) [dict get [bharal::devices::point $table -device [dict get $values model] -temp $temp \
            -l [dict get $values l] -w 1.0 -ng 1 -vgs $vbn -vds [expr {$step * 1e-3}] -vsb 0] id]
    }
    return $tail_memo($key)
}

# HALF CIRCUIT
# The small-signal devices carry the model's channel noise as 4 k T gamma gm. wiring is a list of
# the layout's capacitors, as bharal::size::wiring gives them.
proc bharal::size::circuit {op rf temp cin {wiring {}} {ends {}}} {
    variable gamma
    set load_capacitance $bharal::smallsignal::load_capacitance
    set kelvin [expr {$temp + 273.15}]
    set devices {}
    foreach name {m1 m3 m6} {
        set point [dict get $op $name]
        set device [dict create]
        foreach key {gm gds cgg cgd cdd} {
            dict set device $key [dict get $point $key]
        }
        dict set device sid [expr {4 * $bharal::equations::boltzmann * $kelvin * $gamma * [dict get $point gm]}]
        lappend devices $device
    }
    lassign $devices m1 m3 m6
    set circuit [bharal::smallsignal::tia -m1 $m1 -m3 $m3 -m5 $m6 -rf $rf -rl1 [dict get $op rl1] \
        -rl2 [dict get $op rl2] -cs $cin -cl $load_capacitance -temp $kelvin]
    foreach element $wiring {
        dict lappend circuit elements $element
    }
    dict for {node capacitance} $ends {
        dict lappend circuit elements [list capacitor rppd.$node $node 0 $capacitance]
    }
    return $circuit
}

# RESISTOR ENDS
# rppd carries its capacitance to the substrate at both ends, area and edge, as the kit's model
# does. The loads' far ends sit at the supply, so X and Y take one end each and RF both ends at
# the input and the output. Returns a dict of node to capacitance in F.
proc bharal::size::resistor_ends {instances} {
    set ends [dict create in 0.0 x 0.0 y 0.0]
    foreach {name nodes} {RL1P x RL2P y RFP {in y}} {
        set values [dict get $instances $name]
        set end [bharal::size::resistor_end [dict get $values w] [dict get $values l]]
        foreach node $nodes {
            dict set ends $node [expr {[dict get $ends $node] + $end}]
        }
    }
    return $ends
}

proc bharal::size::resistor_end {w l} {
    variable rppd_area_capacitance
    variable rppd_edge_capacitance
    variable rppd_head
    set length [expr {$l + $rppd_head}]
    return [expr {$rppd_area_capacitance * 0.5 * $length * $w + $rppd_edge_capacitance * ($length + $w)}]
}

# POWER-DOWN CURRENT
# W times the VGS = 0 current of each device that power-down leaves off with the supply across it.
proc bharal::size::leakage {instances table temp vdd} {
    variable leaking
    set sum 0.0
    dict for {name model} $leaking {
        set values [dict get $instances $name]
        set sum [expr {$sum + [bharal::devices::leakage $table -device $model -temp $temp \
            -l [dict get $values l] -vds $vdd -w [dict get $values w] -ng [dict get $values ng]]}]
    }
    return $sum
}

# START-UP
# After release the reference current charges the bias line, its decoupling capacitor and the
# mirror gates, while the diode takes a growing share. We step C dV/dt = (VDD - V) / R - I_MB(V)
# until the line is near enough to its final value that the output tail's current, and with it
# the output, lies within 2 % of the output's final voltage. Then the inputs, which power-down
# leaves at the supply, fall to the outputs' level. In common mode the core's tails hold its
# currents, so the input's charge drains through RF in series with RL2, with the time constant
# (RF + RL2) C, and the outputs carry RL2 / (RF + RL2) of the input's excess until it is inside
# their 2 % band.
proc bharal::size::startup {instances table op cap temp rf cin} {
    variable startup_steps
    variable startup_grid
    set cb [dict get $instances CB]
    set cbias [bharal::size::capacitance [dict get $cb w] [dict get $cb l] $cap]
    set perWidth [expr {[dict get $op mb cgg] / [dict get $instances MB w]}]
    foreach name {MB M7 M8 M9} {
        set cbias [expr {$cbias + $perWidth * [dict get $instances $name w]}]
    }
    set vdd [dict get $op vdd]
    set vbn [dict get $op vbn]
    set resistance [expr {[dict get $op rb] + [dict get $op ron]}]

    # DIODE CURRENT ON A GRID
    set currents {}
    for {set k 0} {$k <= $startup_grid} {incr k} {
        set v [expr {$vbn * $k / $startup_grid}]
        if {$v < 0.2} {
            lappend currents 0.0
        } else {
            lappend currents [dict get [bharal::size::device $table $instances MB $temp -vgs $v -vds $v -vsb 0] id]
        }
    }

    # BAND OF THE BIAS LINE
    set output [dict get $op y]
    set band [expr {0.02 * $output / ([dict get $op rl2] / 2 * [dict get $op m8 gm])}]

    set conductance [expr {1.0 / $resistance + [dict get $op mb gm]}]
    set dt [expr {$cbias / $conductance / 20}]
    set v 0.0
    set time 0.0
    set settled 0
    for {set step 0} {$step < $startup_steps} {incr step} {
        if {$vbn - $v <= $band} {
            set settled 1
            break
        }
        set position [expr {min($v / $vbn * $startup_grid, $startup_grid - 1e-9)}]
        set k [expr {int($position)}]
        set fraction [expr {$position - $k}]
        set diode [expr {[lindex $currents $k] + $fraction * ([lindex $currents $k+1] - [lindex $currents $k])}]
        set v [expr {$v + $dt * (($vdd - $v) / $resistance - $diode) / $cbias}]
        set time [expr {$time + $dt}]
    }
    if {!$settled} {
        error "size: the bias line does not settle in $startup_steps steps"
    }
    set common [expr {$cin + [dict get $op m1 cgd]}]
    set share [expr {[dict get $op rl2] / ($rf + [dict get $op rl2])}]
    set excess [expr {($vdd - $output) * $share}]
    set inputs [expr {($rf + [dict get $op rl2]) * $common * log(max(1.0, $excess / (0.02 * $output)))}]
    return [dict create bias_s $time inputs_s $inputs total_s [expr {$time + $inputs}] cbias $cbias]
}

# PREDICTION AT ONE POINT
# Figures named as the benches print them.
proc bharal::size::predict_point {instances tables limits cin corner temp} {
    set table [dict get $tables $corner]
    set settings [dict get $limits corners $corner]
    set vdd [dict get $settings vdd]
    set res [dict get $settings res]
    set cap [dict get $settings cap]
    set op [bharal::size::operating_point $instances $table $corner $temp $vdd $res]
    set rf [bharal::size::rppd $instances RFP $res $temp]
    set ends [bharal::size::resistor_ends $instances]
    set circuit [bharal::size::circuit $op $rf $temp $cin {} $ends]
    set solved [bharal::smallsignal::solve $circuit]
    set walk [bharal::pulses::walk_ps [bharal::smallsignal::expansion $circuit]]
    set circuit [bharal::size::circuit $op $rf $temp $cin [bharal::size::wiring $instances] $ends]
    set wired [bharal::smallsignal::solve $circuit]
    set wiredWalk [bharal::pulses::walk_ps [bharal::smallsignal::expansion $circuit]]
    set startup [bharal::size::startup $instances $table $op $cap $temp $rf $cin]
    set idd [expr {[dict get $op iref] + [dict get $op i7] + [dict get $op i8] + [dict get $op i9]}]
    return [dict create \
        zt_kohm [expr {[dict get $solved zt_ohm] / 1e3}] \
        bw_mhz [expr {[dict get $solved bandwidth_hz] / 1e6}] \
        peaking_db [dict get $solved peaking_db] \
        in_na [expr {[dict get $solved input_noise_a] * 1e9}] \
        idd_ma [expr {$idd * 1e3}] \
        ipd_ua [expr {[bharal::size::leakage $instances $table $temp $vdd] * 1e6}] \
        settle_ns [expr {[dict get $startup total_s] * 1e9}] \
        walk_ps $walk \
        own_walk_ps [expr {$walk - [bharal::pulses::gaussian_walk_ps]}] \
        out_v [dict get $op y] \
        x_v [dict get $op x] \
        tail1_v [dict get $op tail1] \
        tail2_v [dict get $op tail2] \
        tail3_v [dict get $op tail3] \
        saturation_v [bharal::size::saturation $op] \
        layout [dict create \
            zt_kohm [expr {[dict get $wired zt_ohm] / 1e3}] \
            bw_mhz [expr {[dict get $wired bandwidth_hz] / 1e6}] \
            peaking_db [dict get $wired peaking_db] \
            in_na [expr {[dict get $wired input_noise_a] * 1e9}] \
            walk_ps $wiredWalk \
            own_walk_ps [expr {$wiredWalk - [bharal::pulses::gaussian_walk_ps]}]]]
}

# QUANTISED SIZES
# A transistor of total width W in fingers of at most the widest finger, with the finger count a
# multiple of step and the finger width on a 0.1 um grid, as layout/tia.tcl draws them. Off the
# grid, as the search takes it, the width stays as given but never below the narrowest fingers.
proc bharal::size::fingers {width step widest least {narrowest 0.5}} {
    set count [bharal::size::finger_count $width $step $widest $least]
    set finger [expr {max($narrowest, min($widest, round(double($width) / $count / 0.1) * 0.1))}]
    return [list [expr {$finger * $count}] $count]
}

# The least finger count, a multiple of step, whose fingers are at most the widest.
proc bharal::size::finger_count {width step widest least} {
    return [expr {max($least, $step * int(ceil(double($width) / $widest / $step)))}]
}

proc bharal::size::transistor {model width length grid step widest least {narrowest 0.5}} {
    if {!$grid} {
        set count [bharal::size::finger_count $width $step $widest $least]
        return [dict create model $model w [expr {max($width, $count * $narrowest)}] l $length ng $count]
    }
    lassign [bharal::size::fingers $width $step $widest $least $narrowest] w ng
    set l [bharal::tables::number [expr {round($length / 0.01) * 0.01}]]
    return [dict create model $model w [bharal::tables::number $w] l $l ng $ng]
}

# An rppd of width w whose length gives the resistance at the typical corner, 27 C, on a 0.05 um
# grid, to the nearest step or, for a resistance that must not fall short, to the next step up.
# Off the grid the length stays as the resistance gives it.
proc bharal::size::resistor {ohm w {rounding nearest} {grid 1}} {
    variable sheet
    variable contacts_ohm_um
    variable width_offset
    set l [expr {($ohm - $contacts_ohm_um / $w) * ($w + $width_offset) / [dict get $sheet res_typ]}]
    if {!$grid} {
        return [dict create model rppd w $w l [expr {max(1.0, $l)}] b 0 m 1]
    }
    set steps [expr {$rounding eq "up" ? ceil($l / 0.05 - 1e-9) : round($l / 0.05)}]
    set l [expr {max(1.0, $steps * 0.05)}]
    return [dict create model rppd w [bharal::tables::number $w] l [bharal::tables::number $l] b 0 m 1]
}

# BANDWIDTH BY BISECTION
# The -3 dB point above the reference, found on a coarse log grid and refined in log frequency.
# Peaking of a few dB does not mislead it, since it takes the first fall below the corner ratio.
proc bharal::size::bandwidth {circuit {expansion {}}} {
    variable bandwidth_steps
    set reference $bharal::smallsignal::reference
    if {$expansion eq ""} {
        set expansion [bharal::smallsignal::expansion $circuit]
    }
    set level [expr {$bharal::smallsignal::corner_ratio * [bharal::smallsignal::transimpedance $expansion $reference]}]
    set below $reference
    set above ""
    foreach exponent {7.5 8 8.25 8.5 8.75 9 9.25 9.5 9.75 10} {
        set frequency [expr {10 ** $exponent}]
        if {[bharal::smallsignal::transimpedance $expansion $frequency] <= $level} {
            set above $frequency
            break
        }
        set below $frequency
    }
    if {$above eq ""} {
        error "size: the transimpedance does not fall 3 dB below 10 GHz"
    }
    for {set step 0} {$step < $bandwidth_steps} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[bharal::smallsignal::transimpedance $expansion $middle] > $level} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {sqrt($below * $above)}]
}

# The corner point where a figure is at its worst: slow (least bandwidth), low (least
# transimpedance) and hot (most supply current and leakage), from the corners' resistor sections.
proc bharal::size::extreme {limits kind} {
    set temps [dict get $limits temps]
    set corners [dict get $limits corners]
    switch -- $kind {
        slow { set wanted res_wcs; set temp [lindex $temps end] }
        low { set wanted res_bcs; set temp [lindex $temps 0] }
        hot { set wanted res_bcs; set temp [lindex $temps end] }
    }
    dict for {name settings} $corners {
        if {[dict get $settings res] eq $wanted} {
            return [list $name $temp]
        }
    }
    return [list [lindex [dict keys $corners] 0] $temp]
}

# Peaking above the reference, on a grid of 20 points a decade from the reference to 10 GHz.
proc bharal::size::peaking {circuit {expansion {}}} {
    set reference $bharal::smallsignal::reference
    if {$expansion eq ""} {
        set expansion [bharal::smallsignal::expansion $circuit]
    }
    set frequencies {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend frequencies [expr {$reference * 10 ** ($k / 20.0)}]
    }
    set magnitudes [bharal::smallsignal::transimpedances $expansion [linsert $frequencies 0 $reference]]
    set low [lindex $magnitudes 0]
    set most [tcl::mathfunc::max 1.0 {*}[lmap magnitude [lrange $magnitudes 1 end] {expr {$magnitude / $low}}]]
    return [expr {20 * log10($most)}]
}

# The predictions at every point, and each point whose operating point or figures cannot be formed
# as {point text}. Any error other than a lookup's, the operating point's, the solver's or the pulse
# response's is the tool's own and stops the sizer.
proc bharal::size::formed {instances tables limits cin} {
    set predictions [dict create]
    set unformed {}
    foreach point [bharal::size::points $limits] {
        if {[catch {bharal::size::predict_point $instances $tables $limits $cin {*}$point} figures options]} {
            if {![regexp {^(devices|tables|size|smallsignal|pulses): } $figures]} {
                return -options $options $figures
            }
            lappend unformed [list $point [format "the design cannot be predicted at %s, %s C: %s" {*}$point [lindex [split $figures \n] 0]]]
            continue
        }
        dict set predictions $point $figures
    }
    return [dict create predictions $predictions unformed $unformed]
}

# PREDICTIONS AT EVERY POINT
proc bharal::size::predictions {instances tables limits cin} {
    set predictions [dict create]
    foreach point [bharal::size::points $limits] {
        dict set predictions $point [bharal::size::predict_point $instances $tables $limits $cin {*}$point]
    }
    return $predictions
}

# ACCEPTANCE
# Each binding row, and each stretch row that the sizer reads, at its worst over every
# point with the layout's wiring, against its limit and against its limit with the sizer's margin.
# Returns a dict for each row, in the limits' order, with stretch 1 for a stretch row.
proc bharal::size::acceptance {predictions limits} {
    variable rows
    variable margins
    set result {}
    dict for {name row} [dict merge [dict get $limits rows] [dict get $limits stretch]] {
        set figure [lindex [split [dict get $rows $name figure] .] 1]
        set bound [dict get $row bound]
        set limit [dict get $row limit]
        set target [bharal::size::target $name $bound $limit]
        set worst ""
        dict for {point figures} $predictions {
            set value [bharal::size::figure $figures $figure]
            if {$worst eq "" || ($bound eq "min" && $value < [lindex $worst 0]) || ($bound eq "max" && $value > [lindex $worst 0])} {
                set worst [list $value $point]
            }
        }
        lassign $worst value point
        set met [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
        set kept [expr {$bound eq "min" ? $value >= $target : $value <= $target}]
        lappend result [dict create row $name figure $figure bound $bound limit $limit target $target \
            worst $value point $point met $met kept $kept stretch [dict exists $limits stretch $name]]
    }
    return $result
}

# A row's limit with the sizer's margin. The walk keeps its margin on the amplifier's part alone.
proc bharal::size::target {name bound limit} {
    variable margins
    set margin [dict get $margins $name]
    if {$name eq "walk_error"} {
        set own [bharal::pulses::gaussian_walk_ps]
        return [expr {$own + ($limit - $own) * (1 - $margin)}]
    }
    return [expr {$bound eq "min" ? $limit * (1 + $margin) : $limit * (1 - $margin)}]
}

# A figure from the ac bench on the sizer's extraction where the point has one, else with the
# layout's wiring where the point has that.
proc bharal::size::figure {figures name} {
    if {[dict exists $figures extracted $name]} {
        return [dict get $figures extracted $name]
    }
    if {[dict exists $figures layout $name]} {
        return [dict get $figures layout $name]
    }
    return [dict get $figures $name]
}

# HEADROOM
# At every point each tail keeps the sizer's headroom across it, and the input and core pairs
# stay saturated, each drain above its gate less the threshold. At the coldest slow point the
# outputs sit between 0.85 and 0.95 V, as the plan's headroom table asks.
proc bharal::size::headroom {predictions limits} {
    variable tail_headroom
    variable window
    set problems {}
    dict for {point figures} $predictions {
        foreach node {tail1_v tail2_v tail3_v} {
            if {[dict get $figures $node] < $tail_headroom} {
                lappend problems [list $point [format "%s at %s, %s C is %.3f V, below %.2f V" $node {*}$point [dict get $figures $node] $tail_headroom]]
            }
        }
        if {[dict get $figures saturation_v] < 0} {
            lappend problems [list $point [format "a pair at %s, %s C leaves saturation by %.3f V" {*}$point [expr {-[dict get $figures saturation_v]}]]]
        }
    }
    set cold [list [lindex [bharal::size::extreme $limits slow] 0] [lindex [dict get $limits temps] 0]]
    if {[dict exists $predictions $cold]} {
        set out [dict get $predictions $cold out_v]
        lassign $window low high
        if {$out < $low || $out > $high} {
            lappend problems [list $cold [format "the outputs at %s, %s C sit at %.3f V, outside %.2f to %.2f V" {*}$cold $out $low $high]]
        }
    }
    return $problems
}

# OPEN LOOP
# The half circuit with RF's input end at AC ground, so RF still loads the output, driven by a
# current into the input. Returns the core's gain A0 and its -3 dB frequency fA from the input
# to the output, and the input capacitance CT, at the reference.
proc bharal::size::open_loop {circuit} {
    set reference $bharal::smallsignal::reference
    set elements {}
    foreach element [dict get $circuit elements] {
        lassign $element kind name a b value
        if {$name eq "RF"} {
            set element [list resistor RF [string trimleft $b -] 0 $value]
        }
        lappend elements $element
    }
    set open [dict replace $circuit elements $elements]
    set inputCircuit [dict replace $open output [dict get $circuit input]]
    set gain [bharal::size::open_gain $open $inputCircuit $reference]
    set zin [lindex [bharal::smallsignal::transfers $inputCircuit $reference] [lsearch -exact [dict get $circuit nodes] [dict get $circuit input]]]
    set admittance [::math::complexnumbers::/ [::math::complexnumbers::complex 1.0 0.0] $zin]
    set ct [expr {[lindex $admittance 1] / (2 * acos(-1) * $reference)}]
    set level [expr {$bharal::smallsignal::corner_ratio * $gain}]
    set below $reference
    set above ""
    foreach exponent {7.5 8 8.25 8.5 8.75 9 9.25 9.5 9.75 10 10.5 11} {
        set frequency [expr {10 ** $exponent}]
        if {[bharal::size::open_gain $open $inputCircuit $frequency] <= $level} {
            set above $frequency
            break
        }
        set below $frequency
    }
    if {$above eq ""} {
        error "size: the open-loop gain does not fall 3 dB below 100 GHz"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[bharal::size::open_gain $open $inputCircuit $middle] > $level} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [dict create a0 $gain fa_hz [expr {sqrt($below * $above)}] ct_f $ct]
}

# |v(output) / v(input)| for a current into the input.
proc bharal::size::open_gain {open inputCircuit frequency} {
    set index [lsearch -exact [dict get $open nodes] [dict get $open input]]
    set out [lindex [bharal::smallsignal::transfers $open $frequency] $index]
    set in [lindex [bharal::smallsignal::transfers $inputCircuit $frequency] $index]
    return [expr {[::math::complexnumbers::mod $out] / [::math::complexnumbers::mod $in]}]
}

# STUDY AT THE SLOWEST POINT
# The transimpedance-limit figure of the sized design, and the core's bandwidth with and without
# the active feedback pair, on the schematic's half circuit without the wiring estimate, as the
# open-loop bench sees it.
proc bharal::size::study {instances tables limits cin {point {}}} {
    set slow [expr {$point eq "" ? [bharal::size::extreme $limits slow] : $point}]
    lassign $slow corner temp
    set settings [dict get $limits corners $corner]
    set res [dict get $settings res]
    set op [bharal::size::operating_point $instances [dict get $tables $corner] $corner $temp [dict get $settings vdd] $res]
    set rf [bharal::size::rppd $instances RFP $res $temp]
    set circuit [bharal::size::circuit $op $rf $temp $cin {} [bharal::size::resistor_ends $instances]]
    set solved [bharal::smallsignal::solve $circuit]
    set open [bharal::size::open_loop $circuit]
    set check [bharal::equations::transimpedance_check -rt [expr {[dict get $solved zt_ohm] / 2}] \
        -gbw [expr {[dict get $open a0] * [dict get $open fa_hz]}] -ct [dict get $open ct_f] \
        -bandwidth [dict get $solved bandwidth_hz]]

    # WITHOUT THE FEEDBACK PAIR
    set elements [lmap element [dict get $circuit elements] {
        expr {[lindex $element 1] eq "M6.gm" ? [lreplace $element 4 4 0.0] : $element}
    }]
    set plain [dict replace $circuit elements $elements]
    set plainOpen [bharal::size::open_loop $plain]
    set plainSolved [bharal::smallsignal::solve $plain]
    set gainLimited [expr {sqrt(2) * [dict get $open a0] / (2 * acos(-1) * $rf * [dict get $open ct_f])}]
    return [dict create point $slow rt_ohm [expr {[dict get $solved zt_ohm] / 2}] rf_ohm $rf gain_limited_hz $gainLimited \
        a0 [dict get $open a0] fa_hz [dict get $open fa_hz] ct_f [dict get $open ct_f] \
        limit_ohm [dict get $check limit_ohm] ratio [dict get $check ratio] bandwidth_hz [dict get $solved bandwidth_hz] \
        plain_a0 [dict get $plainOpen a0] plain_fa_hz [dict get $plainOpen fa_hz] plain_bandwidth_hz [dict get $plainSolved bandwidth_hz]]
}

# SIZING
# The search, then the predictions at every point. A row short of its margin moves the design:
# RF for transimpedance, and the input pair's current for bandwidth and noise, by count. A row
# that still misses refuses the sizing with the row, the point and the figure. Points that miss
# their headroom join the next search's points, and a miss after the last search refuses.
proc bharal::size::size {limits tables cin {from {}}} {
    variable search_rounds
    set extra {}
    for {set round 0} {$round < $search_rounds} {incr round} {
        set sized [bharal::size::accept $limits $tables $cin $extra $from]
        set problems [dict get $sized headroom]
        if {[llength $problems] == 0} {
            break
        }
        lappend extra {*}[lsort -unique [lmap problem $problems {lindex $problem 0}]]
    }
    if {[llength $problems] > 0} {
        error "size: refused, headroom: [join [lmap problem $problems {lindex $problem 1}] {; }]"
    }
    return $sized
}

# FIRST SIZING
# Sizes without the walk's target and, where the limits hold a walk row, once more with it. The
# second design stands where it meets the walk row with its margin, and the first otherwise. Returns
# the sizing that stands, with walk: the supply current, walk and its point of each design, which
# one stands, and the second search's refusal where it refused.
proc bharal::size::first {limits tables cin} {
    variable walk_target
    set walk_target 0
    set sized [bharal::size::size $limits $tables $cin]
    if {![dict exists $limits stretch walk_error]} {
        return [dict merge $sized {walk {}}]
    }
    set walk [dict create without [bharal::size::walk_summary [dict get $sized rows]] with {} stands without refusal ""]
    set walk_target 1
    if {[catch {bharal::size::size $limits $tables $cin} walked options]} {
        set walk_target 0
        if {![string match "size: refused*" $walked]} {
            return -options $options $walked
        }
        dict set walk refusal $walked
        return [dict merge $sized [dict create walk $walk]]
    }
    dict set walk with [bharal::size::walk_summary [dict get $walked rows]]
    if {[dict get $walk with kept]} {
        dict set walk stands with
        return [dict merge $walked [dict create walk $walk]]
    }
    set walk_target 0
    return [dict merge $sized [dict create walk $walk]]
}

# The worst supply current and walk of a sizing's rows, the walk's point and whether it kept its margin.
proc bharal::size::walk_summary {rows} {
    set summary [dict create supply_ma [bharal::size::worst_figure $rows supply_current]]
    foreach row $rows {
        if {[dict get $row row] eq "walk_error"} {
            dict set summary walk_ps [dict get $row worst]
            dict set summary point [dict get $row point]
            dict set summary kept [dict get $row kept]
        }
    }
    return $summary
}

# One search with the extra points, then the predictions at every point, with a row short of its
# margin moving the design by count. Returns the design and its headroom problems, each
# {point text}, or the problems alone where a point cannot be predicted.
proc bharal::size::accept {limits tables cin extra {from {}}} {
    variable adjust_steps
    set table [dict get $tables tt]
    set best [bharal::size::search $limits $tables $cin $extra $from]
    set choices [dict get $best choices]
    set instances [bharal::size::design $choices $table]
    for {set step 0} {$step <= $adjust_steps} {incr step} {
        set formed [bharal::size::formed $instances $tables $limits $cin]
        if {[llength [dict get $formed unformed]] > 0} {
            return [dict create headroom [dict get $formed unformed]]
        }
        set predictions [dict get $formed predictions]
        set rows [bharal::size::acceptance $predictions $limits]
        set short [lmap row $rows {expr {[dict get $row kept] ? [continue] : $row}}]
        if {[llength $short] == 0 || $step == $adjust_steps} {
            break
        }
        set names [lmap row $short {dict get $row row}]
        # RF moves by at least one step of its length, since a scaled RF can round to the same one.
        if {[lsearch -exact $names transimpedance] >= 0} {
            set row [lindex $short [lsearch -exact $names transimpedance]]
            set feedback [dict get $instances RFP]
            set longer [bharal::size::resistance [dict get $feedback w] [expr {[dict get $feedback l] + 0.05}] res_typ 27]
            dict set choices rf [expr {max([dict get $choices rf] * [dict get $row target] / [dict get $row worst], $longer)}]
        }
        if {[lsearch -exact $names bandwidth] >= 0 || [lsearch -exact $names input_noise] >= 0} {
            dict set choices i1 [expr {[dict get $choices i1] * 1.1}]
        }
        if {[llength [lsearch -all -inline -not -regexp $names {^(transimpedance|bandwidth|input_noise)$}]] > 0} {
            break
        }
        set instances [bharal::size::design $choices $table]
    }
    bharal::size::refuse_rows $rows
    return [dict create choices $choices instances $instances predictions $predictions rows $rows \
        headroom [bharal::size::headroom $predictions $limits]]
}

# Refuses on the first binding row short of its margin. A stretch row never refuses: the report
# prints it as missed.
proc bharal::size::refuse_rows {rows {when ""}} {
    foreach row $rows {
        if {![dict get $row kept] && ![dict get $row stretch]} {
            set unit [dict get {ac.zt_kohm kOhm ac.bw_mhz MHz ac.peaking_db dB noise.in_na nA ac.idd_ma mA startup.settle_ns ns powerdown.ipd_ua uA walk.walk_ps ps} \
                [dict get $bharal::size::rows [dict get $row row] figure]]
            error [format "size: refused, %s%s at %s, %s C: best %.4g %s against %s %.4g %s with the sizer's margin (limit %.4g)" \
                $when [dict get $row row] {*}[dict get $row point] [dict get $row worst] $unit \
                [expr {[dict get $row bound] eq "min" ? "at least" : "at most"}] [dict get $row target] $unit \
                [dict get $row limit]]
        }
    }
}

# PARAMETER FILE
proc bharal::size::write {path instances predictions command limitsName cin {tablesName build/tables} {wiring {}} {wiringNote ""}} {
    variable printed
    variable precision
    set lines {}
    lappend lines "# Written by bharal size tia: $command"
    lappend lines "# Do not edit: run the command again. [bharal::tables::number [expr {$cin * 1e12}]] pF per input, tables $tablesName."
    lappend lines "# Lengths and widths in um, w is the total over ng fingers."
    lappend lines ""
    lappend lines "set block tia"
    lappend lines ""
    lappend lines "# Specification that the design was sized for, from the project's root."
    lappend lines [list set limits $limitsName]
    lappend lines ""
    lappend lines "# Source capacitance per input that the design was sized for, in pF."
    lappend lines "set source_pf [bharal::tables::number [expr {$cin * 1e12}]]"
    lappend lines ""
    lappend lines "set instances \{"
    set width [tcl::mathfunc::max {*}[lmap name [dict keys $instances] {string length $name}]]
    dict for {name values} $instances {
        lappend lines [format "    %-*s {%s}" $width $name $values]
    }
    lappend lines "\}"
    if {[llength $wiring] > 0} {
        lappend lines ""
        lappend lines "# WIRING"
        lappend lines "# $wiringNote"
        lappend lines "# Capacitors of the half circuit, each {kind name node node F}, a node with - being its partner."
        lappend lines "set wiring \{"
        foreach element $wiring {
            lappend lines "    [list [lreplace $element 4 4 [format %.4g [lindex $element 4]]]]"
        }
        lappend lines "\}"
    }
    lappend lines ""
    lappend lines "# PREDICTIONS"
    lappend lines "# The sizer's figures at each corner and temperature, named as the benches print them."
    lappend lines "set predictions \{"
    dict for {point figures} $predictions {
        set values {}
        foreach name $printed {
            lappend values $name [format $precision [dict get $figures $name]]
        }
        lappend lines [format "    %-10s {%s}" "{$point}" $values]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# COMMAND
# bharal size tia ?--limits FILE? ?--cin PF? ?--out DIR? ?--tables DIR? ?--no-layout?
proc bharal::size::main {args} {
    variable layout_model
    variable drawings
    set source_capacitance $bharal::smallsignal::source_capacitance
    set usage "usage: bharal size tia ?--limits FILE? ?--cin PF? ?--out DIR? ?--tables DIR? ?--no-layout?"
    set layout [expr {"--no-layout" ni $args}]
    set args [lsearch -all -inline -not -exact $args --no-layout]
    set args [lassign $args block]
    if {$block ne "tia" || [llength $args] % 2 != 0} {
        error $usage
    }
    set options [dict create --limits signoff/tia.limits.toml --cin [expr {$source_capacitance * 1e12}] --out "" --tables build/tables]
    foreach {option value} $args {
        if {![dict exists $options $option] || $value eq ""} {
            error $usage
        }
        dict set options $option $value
    }
    set cin [dict get $options --cin]
    if {![string is double -strict $cin] || $cin <= 0} {
        error "size: --cin $cin is not a capacitance in pF"
    }
    set cin [expr {$cin * 1e-12}]
    set start [clock microseconds]
    set limitsName [dict get $options --limits]
    set limits [bharal::size::limits [file join $bharal::root $limitsName]]

    # TABLES
    set tables [dict create]
    foreach corner [dict keys [dict get $limits corners]] {
        set path [file join $bharal::root [dict get $options --tables] $corner.tsv]
        if {![file readable $path]} {
            error "size: no table $path, run bin/bharal tables first"
        }
        dict set tables $corner [bharal::tables::load $path]
    }
    set loaded [clock microseconds]

    set drawings {drawn 0 cached 0 seconds 0.0}
    set bharal::size::counts {evaluations 0 operating_points 0}
    if {$layout} {
        set sized [bharal::size::size_layout $limits $tables $cin]
        set note "Fitted from the C-only extraction of the design's layout and of its twin one finger step wider, in the sizer's last layout pass."
    } else {
        set layout_model ""
        set sized [bharal::size::first $limits $tables $cin]
        set note "The fixed wiring estimate of one earlier extraction (--no-layout), not this design's layout."
    }
    set wiring [bharal::size::wiring [dict get $sized instances]]
    set study [bharal::size::study [dict get $sized instances] $tables $limits $cin]
    set done [clock microseconds]

    # OUTPUT
    set command [join [concat bin/bharal size tia $args]]
    set out [dict get $options --out]
    if {$out eq ""} {
        set path [file join $bharal::root designs tia params.tcl]
    } else {
        set path [file join [file normalize $out] params.tcl]
    }
    bharal::size::write $path [dict get $sized instances] [dict get $sized predictions] $command $limitsName $cin \
        [dict get $options --tables] $wiring $note
    bharal::size::report $sized $study $path
    foreach line [bharal::size::walk_lines [dict get $sized walk]] {
        puts ""
        puts $line
    }
    if {$layout} {
        bharal::size::layout_report $sized
    } else {
        puts ""
        puts [format "Sized with --no-layout: the wiring is the fixed estimate of one earlier extraction, %.0f, %.0f and %.0f fF at the input, X and the output, not this design's layout." \
            {*}[lmap node {in x y} {expr {[dict get $bharal::size::wiring_capacitance $node] * 1e15}}]]
    }
    puts ""
    puts [format "bharal size: tables read in %.2f s, sized in %.2f s, with %d designs searched and %d operating points in all" \
        [expr {($loaded - $start) / 1e6}] [expr {($done - $loaded) / 1e6}] \
        [dict get $bharal::size::counts evaluations] [dict get $bharal::size::counts operating_points]]
    if {$layout} {
        puts [format "bharal size: the layout passes drew %d layouts in %.2f s of Magic, and found %d in the cache" \
            [dict get $drawings drawn] [dict get $drawings seconds] [dict get $drawings cached]]
    }
    if {$out ne ""} {
        bharal::schematic::main tia --out $out --params $path
    }
}

# PRINTED REPORT
proc bharal::size::report {sized study path} {
    puts "bharal size: wrote $path"
    puts ""
    puts "| row | limit | target | worst | where | status |"
    puts "|---|---|---|---|---|---|"
    foreach row [dict get $sized rows] {
        puts [format "| %s | %s %.4g | %.4g | %.4g | %s, %s C | %s |" [dict get $row row] \
            [expr {[dict get $row bound] eq "min" ? "at least" : "at most"}] [dict get $row limit] \
            [dict get $row target] [dict get $row worst] {*}[dict get $row point] \
            [expr {[dict get $row kept] ? "met with margin" : [dict get $row met] ? "met, short of its margin" : [dict get $row stretch] ? "missed, a stretch row" : "missed"}]]
    }
    puts ""
    dict with study {
        puts [format "At %s, %s C: A0 %.3g, fA %.3g GHz, CT %.3g pF per side, bandwidth %.4g MHz." \
            {*}$point $a0 [expr {$fa_hz / 1e9}] [expr {$ct_f * 1e12}] [expr {$bandwidth_hz / 1e6}]]
        puts [format "Transimpedance limit A0 fA / (2 pi CT f3dB^2) %.4g kOhm per side, the design's %.4g kOhm, %.0f %% of it." \
            [expr {$limit_ohm / 1e3}] [expr {$rt_ohm / 1e3}] [expr {100 * $ratio}]]
        puts [format "Without M5/M6: A0 %.3g, fA %.3g GHz, closed-loop bandwidth %.4g MHz." \
            $plain_a0 [expr {$plain_fa_hz / 1e9}] [expr {$plain_bandwidth_hz / 1e6}]]
    }
}

# COST OF THE WALK
# What the first sizing's second search, with the walk as a target, bought in supply current, as
# lines to print.
proc bharal::size::walk_lines {walk} {
    if {[dict size $walk] == 0} {
        return {}
    }
    set without [dict get $walk without]
    set before [format "%.4g ps at %s, %s C with %.4g mA" [dict get $without walk_ps] {*}[dict get $without point] [dict get $without supply_ma]]
    if {[dict get $walk refusal] ne ""} {
        return [list "Walk, in the first sizing: without its target the design walks $before. With the walk as a target the sizer refused: [dict get $walk refusal]"]
    }
    set with [dict get $walk with]
    set after [format "%.4g ps at %s, %s C with %.4g mA" [dict get $with walk_ps] {*}[dict get $with point] [dict get $with supply_ma]]
    set cost [expr {[dict get $with supply_ma] - [dict get $without supply_ma]}]
    if {[dict get $walk stands] eq "with"} {
        return [list [format "Walk, in the first sizing: meeting the walk row with its margin costs %.4g mA. Without its target the design walks %s, and with it %s, the design that stands." $cost $before $after]]
    }
    return [list [format "Walk, in the first sizing: with the walk as a target the design misses its row with the margin, walking %s, %+.4g mA for %+.3g ps, so the design sized without the target stands, walking %s." \
        $after $cost [expr {[dict get $with walk_ps] - [dict get $without walk_ps]}] $before]]
}
