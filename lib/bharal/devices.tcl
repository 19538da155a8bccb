# Whole-device figures from the gm/ID tables, for any width, finger count and bias.
namespace eval bharal::devices {
    # Off-grid VDS and VSB may lie this far beyond the grid's ends, in V.
    variable reach 0.15

    # The leakage reaches up to the supply.
    variable supply 1.2

    # Drain diffusion lengths and the least finger width in um, as in the kit's subcircuits
    # sg13_lv_nmos and sg13_lv_pmos.
    variable z1 0.34
    variable z2 0.38
    variable finger_minimum 0.15

    # FINGER CORRECTION
    # Fitted by tests/cases/devices_fingers.tcl from ngspice runs of tests/cases/devices_fingers.sp
    # at tt 27 C and ss 85 C.
    # gate and overlap are the cgg and cgd per um that a device of many fingers lacks against
    # the table's one finger, in F/um. area is the weight of the drain area in the junction
    # capacitance, and the drain perimeter takes the rest.
    variable fingers {
        sg13_lv_nmos {gate 3.932e-16 overlap 1.998e-16 area 0.9864}
        sg13_lv_pmos {gate 1.984e-16 overlap 1.000e-16 area 0.7940}
    }
}

# ARGUMENTS
# Returns a dict of the options without their dashes. Every name in required must be given,
# and of the names in choice exactly one.
proc bharal::devices::arguments {caller required choice arguments} {
    set usage "usage: $caller TABLE [join [lmap name $required {string cat -$name " " [string toupper $name]}]]"
    if {[llength $choice] > 0} {
        append usage " ([join [lmap name $choice {string cat -$name " " [string toupper $name]}] { | }])"
    }
    if {[llength $arguments] % 2 != 0} {
        error "devices: $usage"
    }
    set values [dict create]
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni [concat $required $choice]} {
            error "devices: unknown option $option, $usage"
        }
        if {[dict exists $values $name]} {
            error "devices: $option is given twice"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "devices: $caller gives no -$name, $usage"
        }
    }
    if {[llength $choice] > 0} {
        set given [lmap name $choice {expr {[dict exists $values $name] ? $name : [continue]}}]
        if {[llength $given] != 1} {
            error "devices: $caller needs one of [join [lmap name $choice {string cat - $name}] {, }], $usage"
        }
    }

    variable fingers
    dict for {name value} $values {
        switch -- $name {
            device {
                if {![dict exists $fingers $value]} {
                    error "devices: unknown device $value, expected one of [dict keys $fingers]"
                }
            }
            ng {
                if {![string is integer -strict $value] || $value < 1} {
                    error "devices: -ng $value is not a whole number of at least 1"
                }
            }
            l - w - gmid - idw {
                bharal::devices::check_number $name $value
                if {$value <= 0} {
                    error "devices: -$name must be positive, got $value"
                }
            }
            default {
                bharal::devices::check_number $name $value
            }
        }
    }
    return $values
}

proc bharal::devices::check_number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "devices: -$name $value is not a number"
    }
}

# WEIGHTS ON THE GRID
# Returns {grid value, weight} pairs whose weighted sum gives the value: one pair on the grid,
# two between grid values or beyond the ends, where the two nearest extrapolate linearly.
proc bharal::devices::weights {label value grid low high} {
    set grid [lsort -real $grid]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    foreach point $grid {
        if {abs($value - $point) <= 1e-9} {
            return [list $point 1.0]
        }
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "devices: $label $value V is off the grid's $first to $last V by more than\
            the reach, so it must lie within [format %g $low] to [format %g $high] V"
    }
    if {[llength $grid] < 2} {
        error "devices: $label $value V is off a grid of the one value $first V"
    }
    if {$value < $first} {
        set index 0
    } elseif {$value > $last} {
        set index [expr {[llength $grid] - 2}]
    } else {
        for {set index 0} {$value > [lindex $grid $index+1]} {incr index} {}
    }
    set below [lindex $grid $index]
    set above [lindex $grid $index+1]
    set fraction [expr {($value - $below) / double($above - $below)}]
    return [list $below [expr {1 - $fraction}] $above $fraction]
}

# The device as messages name it.
proc bharal::devices::label {device width count} {
    return "$device of $width um in $count finger[expr {$count == 1 ? "" : "s"}]"
}

# One lookup, whose failure names the device.
proc bharal::devices::lookup {table name args} {
    if {[catch {bharal::tables::lookup $table {*}$args} row]} {
        error "devices: $name: $row"
    }
    return $row
}

# DRAIN GEOMETRY
# The kit's drain area (um^2) and perimeter (um) of W um in N fingers. An odd count has a drain
# at one end of the row, an even count has only shared drains between gates.
proc bharal::devices::drain_area {width count} {
    variable z1
    variable z2
    variable finger_minimum
    set finger [expr {max(double($width) / $count, $finger_minimum)}]
    if {$count % 2} {
        return [expr {$finger * ($z1 + ($count - 1) / 2.0 * $z2)}]
    }
    return [expr {$finger * $z2 / 2 * $count}]
}

proc bharal::devices::drain_perimeter {width count} {
    variable z1
    variable z2
    variable finger_minimum
    set finger [expr {max(double($width) / $count, $finger_minimum)}]
    if {$count % 2} {
        return [expr {2 * ($finger * (($count - 1) / 2.0 + 1) + $z1 + ($count - 1) / 2.0 * $z2)}]
    }
    return [expr {($finger + $z2) * $count}]
}

# CAPACITANCES OF THE WHOLE DEVICE
# From the table's cgg, cgd and cdd of one finger of tableWidth um. cgg and cgd scale with
# the width, less the part per um that only one finger holds. The junction part of cdd scales
# with the kit's drain area and perimeter against the table's finger.
proc bharal::devices::capacitances {device cgg cgd cdd tableWidth width count} {
    variable fingers
    foreach name {gate overlap area} {
        set $name [dict get $fingers $device $name]
    }
    set scale [expr {double($width) / $tableWidth}]
    set shared [expr {$width * (1 - 1.0 / $count)}]
    set junction [expr {($cdd - $cgd) * ($area * [bharal::devices::drain_area $width $count] \
        / [bharal::devices::drain_area $tableWidth 1] + (1 - $area) * [bharal::devices::drain_perimeter $width $count] \
        / [bharal::devices::drain_perimeter $tableWidth 1])}]
    set whole [dict create \
        cgg [expr {$cgg * $scale - $gate * $shared}] \
        cgd [expr {$cgd * $scale - $overlap * $shared}]]
    dict set whole cdd [expr {[dict get $whole cgd] + $junction}]
    dict for {name value} $whole {
        if {$value <= 0} {
            error "devices: [bharal::devices::label $device $width $count] has $name [format %.4g $value] F, not positive"
        }
    }
    return $whole
}

# ONE BIAS POINT
# Looks the device up at the grid's VDS and VSB around the point and weights the rows.
# The current interpolates on a log scale as in the table lookup. gm, gds and gmb interpolate
# as ratios to the current, so that a -gmid request keeps its gm/ID. The rest interpolate linearly.
proc bharal::devices::point {table args} {
    variable reach
    set request [bharal::devices::arguments point {device temp l vds vsb w ng} {vgs gmid idw} $args]
    dict with request {}
    set name [bharal::devices::label $device $w $ng]

    # The grid's VDS and VSB are those that bharal tables sweeps, which no option changes.
    set vdsGrid [dict get $bharal::tables::grid vds]
    set vsbGrid [dict get $bharal::tables::grid vsb]
    set vdsWeights [bharal::devices::weights "$name: VDS" $vds $vdsGrid \
        [expr {[tcl::mathfunc::min {*}$vdsGrid] - $reach}] [expr {[tcl::mathfunc::max {*}$vdsGrid] + $reach}]]
    set vsbWeights [bharal::devices::weights "$name: VSB" $vsb $vsbGrid \
        [expr {[tcl::mathfunc::min {*}$vsbGrid] - $reach}] [expr {[tcl::mathfunc::max {*}$vsbGrid] + $reach}]]
    set mode [lindex [lmap option {vgs gmid idw} {expr {[dict exists $request $option] ? $option : [continue]}}] 0]

    # WEIGHTED ROWS
    set sums [dict create VGS 0.0 logID 0.0 gm/ID 0.0 gds/ID 0.0 gmb/ID 0.0 cgg 0.0 cgd 0.0 cdd 0.0 vth 0.0]
    foreach {vdsPoint vdsWeight} $vdsWeights {
        foreach {vsbPoint vsbWeight} $vsbWeights {
            set row [bharal::devices::lookup $table $name -device $device -temp $temp -l $l \
                -vds $vdsPoint -vsb $vsbPoint -$mode [dict get $request $mode]]
            set current [dict get $row ID]
            set tableWidth [dict get $row W]
            set weight [expr {$vdsWeight * $vsbWeight}]
            dict set row logID [expr {log($current)}]
            dict set row gds/ID [expr {[dict get $row gds] / $current}]
            dict set row gmb/ID [expr {[dict get $row gmb] / $current}]
            dict for {column sum} $sums {
                dict set sums $column [expr {$sum + $weight * [dict get $row $column]}]
            }
        }
    }

    # WHOLE DEVICE
    set scale [expr {double($w) / $tableWidth}]
    set id [expr {exp([dict get $sums logID]) * $scale}]
    set caps [bharal::devices::capacitances $device [dict get $sums cgg] [dict get $sums cgd] [dict get $sums cdd] \
        $tableWidth $w $ng]
    set gm [expr {[dict get $sums gm/ID] * $id}]
    return [dict create \
        vgs [dict get $sums VGS] \
        id $id \
        gm $gm \
        gds [expr {[dict get $sums gds/ID] * $id}] \
        gmb [expr {[dict get $sums gmb/ID] * $id}] \
        cgg [dict get $caps cgg] \
        cgd [dict get $caps cgd] \
        cdd [dict get $caps cdd] \
        gmid [dict get $sums gm/ID] \
        idw [expr {$id / $w}] \
        vth [dict get $sums vth] \
        ft [expr {$gm / (2 * acos(-1) * [dict get $caps cgg])}]]
}

# LEAKAGE
# The drain current at VGS 0 and VSB 0 of the whole device. log(ID) is linear in VDS between
# the grid's values and beyond them, from the two nearest, up to the supply and down to the reach
# below the grid. The table holds the channel current alone, without the drain junction's leakage.
proc bharal::devices::leakage {table args} {
    variable reach
    variable supply
    set request [bharal::devices::arguments leakage {device temp l vds w ng} {} $args]
    dict with request {}
    set name [bharal::devices::label $device $w $ng]
    set grid [dict get $bharal::tables::grid vds]
    set weights [bharal::devices::weights "$name: VDS" $vds $grid \
        [expr {[tcl::mathfunc::min {*}$grid] - $reach}] $supply]
    set logID 0.0
    foreach {point weight} $weights {
        set row [bharal::devices::lookup $table $name -device $device -temp $temp -l $l -vds $point -vsb 0 -vgs 0]
        set logID [expr {$logID + $weight * log([dict get $row ID])}]
    }
    return [expr {exp($logID) * $w / [dict get $row W]}]
}
