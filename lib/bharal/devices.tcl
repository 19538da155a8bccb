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

    # The drain area and perimeter of the table's one finger, by its width, kept from the first
    # point of each width. A change to z1, z2 or finger_minimum must empty it.
    variable table_drains [dict create]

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

# DRAIN GEOMETRY
# The kit's drain area (um^2) and perimeter (um) of W um in N fingers. An odd count has a drain
# at one end of the row, an even count has only shared drains between gates.
proc bharal::devices::drain {width count} {
    variable z1
    variable z2
    variable finger_minimum
    set finger [expr {double($width) / $count}]
    if {$finger < $finger_minimum} {
        set finger $finger_minimum
    }
    if {$count % 2} {
        return [list [expr {$finger * ($z1 + ($count - 1) / 2.0 * $z2)}] \
            [expr {2 * ($finger * (($count - 1) / 2.0 + 1) + $z1 + ($count - 1) / 2.0 * $z2)}]]
    }
    return [list [expr {$finger * $z2 / 2 * $count}] [expr {($finger + $z2) * $count}]]
}

proc bharal::devices::drain_area {width count} {
    return [lindex [bharal::devices::drain $width $count] 0]
}

proc bharal::devices::drain_perimeter {width count} {
    return [lindex [bharal::devices::drain $width $count] 1]
}

# CAPACITANCES OF THE WHOLE DEVICE
# From the table's cgg, cgd and cdd of one finger of tableWidth um. cgg and cgd scale with
# the width, less the part per um that only one finger holds. The junction part of cdd scales
# with the kit's drain area and perimeter against the table's finger.
proc bharal::devices::capacitances {device cgg cgd cdd tableWidth width count} {
    variable fingers
    variable table_drains
    set gate [dict get $fingers $device gate]
    set overlap [dict get $fingers $device overlap]
    set area [dict get $fingers $device area]
    if {![dict exists $table_drains $tableWidth]} {
        dict set table_drains $tableWidth [bharal::devices::drain $tableWidth 1]
    }
    lassign [dict get $table_drains $tableWidth] tableArea tablePerimeter
    lassign [bharal::devices::drain $width $count] drainArea drainPerimeter
    set scale [expr {double($width) / $tableWidth}]
    set shared [expr {$width * (1 - 1.0 / $count)}]
    set junction [expr {($cdd - $cgd) * ($area * $drainArea / $tableArea + (1 - $area) * $drainPerimeter / $tablePerimeter)}]
    set whole [dict create \
        cgg [expr {$cgg * $scale - $gate * $shared}] \
        cgd [expr {$cgd * $scale - $overlap * $shared}]]
    dict set whole cdd [expr {[dict get $whole cgd] + $junction}]
    if {[dict get $whole cgg] <= 0 || [dict get $whole cgd] <= 0 || [dict get $whole cdd] <= 0} {
        dict for {name value} $whole {
            if {$value <= 0} {
                error "devices: [bharal::devices::label $device $width $count] has $name [format %.4g $value] F, not positive"
            }
        }
    }
    return $whole
}

# ONE BIAS POINT
# Looks the device up at the table's VDS and VSB around the point and weights the rows.
# The current interpolates on a log scale as in the table lookup. gm, gds and gmb interpolate
# as ratios to the current, so that a -gmid request keeps its gm/ID. The rest interpolate linearly.
proc bharal::devices::point {table args} {
    variable reach
    variable fingers

    # OPTIONS
    # Well-formed options are read in one loop and checked in one test, whose bounds of 1e300 are
    # those of check_number. Any other call goes through `arguments`, which names the fault.
    set count 0
    set modes 0
    foreach {option value} $args {
        switch -- $option {
            -device { set device $value }
            -temp { set temp $value }
            -l { set l $value }
            -vds { set vds $value }
            -vsb { set vsb $value }
            -w { set w $value }
            -ng { set ng $value }
            -vgs - -gmid - -idw {
                set mode [string range $option 1 end]
                set target $value
                incr modes
            }
            default { break }
        }
        incr count
    }
    if {!([llength $args] == 16 && $count == 8 && $modes == 1
            && [info exists device] && [info exists temp] && [info exists l] && [info exists vds]
            && [info exists vsb] && [info exists w] && [info exists ng]
            && [dict exists $fingers $device]
            && [string is integer -strict $ng] && $ng >= 1
            && [string is double -strict $temp] && $temp > -1e300 && $temp < 1e300
            && [string is double -strict $l] && $l > 0 && $l < 1e300
            && [string is double -strict $vds] && $vds > -1e300 && $vds < 1e300
            && [string is double -strict $vsb] && $vsb > -1e300 && $vsb < 1e300
            && [string is double -strict $w] && $w > 0 && $w < 1e300
            && [string is double -strict $target] && $target > -1e300 && $target < 1e300
            && ($mode eq "vgs" || $target > 0))} {
        set request [bharal::devices::arguments point {device temp l vds vsb w ng} {vgs gmid idw} $args]
        dict with request {}
        set mode [lindex [lmap option {vgs gmid idw} {expr {[dict exists $request $option] ? $option : [continue]}}] 0]
        set target [dict get $request $mode]
    }
    set name [bharal::devices::label $device $w $ng]

    # GRIDS OF THE TABLE
    if {[catch {dict get $table vds} vdsGrid] || [catch {dict get $table vsb} vsbGrid]
            || [llength $vdsGrid] == 0 || [llength $vsbGrid] == 0} {
        error "devices: $name: the table has no VDS and VSB grids, which bharal::tables::load gives"
    }
    set vdsWeights [bharal::devices::weights "$name: VDS" $vds $vdsGrid \
        [expr {[lindex $vdsGrid 0] - $reach}] [expr {[lindex $vdsGrid end] + $reach}]]
    set vsbWeights [bharal::devices::weights "$name: VSB" $vsb $vsbGrid \
        [expr {[lindex $vsbGrid 0] - $reach}] [expr {[lindex $vsbGrid end] + $reach}]]

    # WEIGHTED ROWS
    # A row's values follow bharal::tables::point_columns.
    set totalVgs 0.0
    set totalLogCurrent 0.0
    set totalGmid 0.0
    set totalGds 0.0
    set totalGmb 0.0
    set totalCgg 0.0
    set totalCgd 0.0
    set totalCdd 0.0
    set totalVth 0.0
    foreach {vdsPoint vdsWeight} $vdsWeights {
        foreach {vsbPoint vsbWeight} $vsbWeights {
            if {[catch {
                set row [lindex [bharal::tables::locate $table $device $temp $l $vdsPoint $vsbPoint $mode $target] 1]
                set tableWidth [dict get $table width]
            } message]} {
                error "devices: $name: $message"
            }
            lassign $row rowVgs current unused rowGds rowGmb rowCgg rowCgd rowCdd unused rowGmid unused unused rowVth
            set weight [expr {$vdsWeight * $vsbWeight}]
            set totalVgs [expr {$totalVgs + $weight * $rowVgs}]
            set totalLogCurrent [expr {$totalLogCurrent + $weight * log($current)}]
            set totalGmid [expr {$totalGmid + $weight * $rowGmid}]
            set totalGds [expr {$totalGds + $weight * ($rowGds / $current)}]
            set totalGmb [expr {$totalGmb + $weight * ($rowGmb / $current)}]
            set totalCgg [expr {$totalCgg + $weight * $rowCgg}]
            set totalCgd [expr {$totalCgd + $weight * $rowCgd}]
            set totalCdd [expr {$totalCdd + $weight * $rowCdd}]
            set totalVth [expr {$totalVth + $weight * $rowVth}]
        }
    }

    # WHOLE DEVICE
    set scale [expr {double($w) / $tableWidth}]
    set id [expr {exp($totalLogCurrent) * $scale}]
    set caps [bharal::devices::capacitances $device $totalCgg $totalCgd $totalCdd $tableWidth $w $ng]
    set cgg [dict get $caps cgg]
    set gm [expr {$totalGmid * $id}]

    # Extrapolation past the grid can carry gds through zero, which no device gives.
    if {$totalGds <= 0} {
        error "devices: $device of $w um in $ng fingers has gds [format %.4g [expr {$totalGds * $id}]] S, not positive, at VDS $vds V and VSB $vsb V"
    }
    return [dict create \
        vgs $totalVgs \
        id $id \
        gm $gm \
        gds [expr {$totalGds * $id}] \
        gmb [expr {$totalGmb * $id}] \
        cgg $cgg \
        cgd [dict get $caps cgd] \
        cdd [dict get $caps cdd] \
        gmid $totalGmid \
        idw [expr {$id / $w}] \
        vth $totalVth \
        ft [expr {$gm / (2 * acos(-1) * $cgg)}]]
}

# LEAKAGE
# The drain current at VGS 0 and VSB 0 of the whole device. log(ID) is linear in VDS between
# the table's values and beyond them, from the two nearest, up to the supply and down to the reach
# below the table's grid. The table holds the channel current alone, without the drain junction's
# leakage.
proc bharal::devices::leakage {table args} {
    variable reach
    variable supply
    variable fingers

    # OPTIONS
    # As in point, well-formed options take one loop and one test, and any other call goes through
    # `arguments`.
    set count 0
    foreach {option value} $args {
        switch -- $option {
            -device { set device $value }
            -temp { set temp $value }
            -l { set l $value }
            -vds { set vds $value }
            -w { set w $value }
            -ng { set ng $value }
            default { break }
        }
        incr count
    }
    if {!([llength $args] == 12 && $count == 6
            && [info exists device] && [info exists temp] && [info exists l] && [info exists vds]
            && [info exists w] && [info exists ng]
            && [dict exists $fingers $device]
            && [string is integer -strict $ng] && $ng >= 1
            && [string is double -strict $temp] && $temp > -1e300 && $temp < 1e300
            && [string is double -strict $l] && $l > 0 && $l < 1e300
            && [string is double -strict $vds] && $vds > -1e300 && $vds < 1e300
            && [string is double -strict $w] && $w > 0 && $w < 1e300)} {
        set request [bharal::devices::arguments leakage {device temp l vds w ng} {} $args]
        dict with request {}
    }
    set name [bharal::devices::label $device $w $ng]

    if {[catch {dict get $table vds} grid] || [llength $grid] == 0} {
        error "devices: $name: the table has no VDS grid, which bharal::tables::load gives"
    }
    set weights [bharal::devices::weights "$name: VDS" $vds $grid [expr {[lindex $grid 0] - $reach}] $supply]

    # The lookups interpolate the first two columns alone, VGS and ID.
    set logCurrent 0.0
    foreach {point weight} $weights {
        if {[catch {
            set current [lindex [bharal::tables::locate $table $device $temp $l $point 0 vgs 0 1] 1 1]
            set tableWidth [dict get $table width]
        } message]} {
            error "devices: $name: $message"
        }
        set logCurrent [expr {$logCurrent + $weight * log($current)}]
    }
    return [expr {exp($logCurrent) * $w / $tableWidth}]
}
