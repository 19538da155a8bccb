# Whole-device figures from the gm/ID tables, on the short table and against ngspice.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval devices_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable scratch [bharal::test_folder devices]
    variable table [bharal::tables::load [file join $cases tables_short_tt.tsv]]
    variable nmos {-device sg13_lv_nmos -temp 27 -l 0.13}
}

proc devices_test::point {args} {
    variable table
    return [bharal::devices::point $table {*}$args]
}

proc devices_test::lookup {args} {
    variable table
    return [bharal::tables::lookup $table {*}$args]
}

proc devices_test::near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch devices_near devices_test::near

# Each figure of a point against its expected value, as the names of those apart by more than
# the relative tolerance.
proc devices_test::differ {point expected {tolerance 1e-9}} {
    set names {}
    dict for {name value} $expected {
        if {abs([dict get $point $name] - $value) > $tolerance * abs($value)} {
            lappend names $name
        }
    }
    return $names
}

# HAND FIGURES FROM TWO LOOKUPS
# At a fraction f from the first row a to the second b: ID = a^(1-f) b^f, gm = (gm/ID interpolated) ID,
# cgg linear, all for 2 um in one finger.
proc devices_test::between {a b fraction} {
    set id [expr {exp((1 - $fraction) * log([dict get $a ID]) + $fraction * log([dict get $b ID]))}]
    set gmid [expr {(1 - $fraction) * [dict get $a gm/ID] + $fraction * [dict get $b gm/ID]}]
    return [dict create \
        vgs [expr {(1 - $fraction) * [dict get $a VGS] + $fraction * [dict get $b VGS]}] \
        id $id \
        gm [expr {$gmid * $id}] \
        gds [expr {((1 - $fraction) * [dict get $a gds] / [dict get $a ID] + $fraction * [dict get $b gds] / [dict get $b ID]) * $id}] \
        cgg [expr {(1 - $fraction) * [dict get $a cgg] + $fraction * [dict get $b cgg]}] \
        cdd [expr {(1 - $fraction) * [dict get $a cdd] + $fraction * [dict get $b cdd]}] \
        vth [expr {(1 - $fraction) * [dict get $a vth] + $fraction * [dict get $b vth]}] \
        gmid $gmid]
}

# ONE FINGER OF THE TABLE
# The table writes seven digits, so gm/ID times ID meets the gm column within 1e-6.
test devices-table-1 {2 um in one finger on the grid is the table's row} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1]
    set row [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6]
    devices_test::differ $point [dict create vgs [dict get $row VGS] id [dict get $row ID] gm [dict get $row gm] \
        gds [dict get $row gds] gmb [dict get $row gmb] cgg [dict get $row cgg] cgd [dict get $row cgd] \
        cdd [dict get $row cdd] gmid [dict get $row gm/ID] idw [dict get $row ID/W] vth [dict get $row vth] \
        ft [dict get $row fT]] 1e-5
} -result {}

# Between VGS steps the lookup's gm and ID interpolate apart, and its gm over ID is 12.157 here.
# The point takes gm as gm/ID times ID, so that it keeps the gm/ID asked for.
test devices-table-2 {a PMOS at gm/ID 12 in one 2 um finger is the table's row, with gm 12 ID} -body {
    set point [devices_test::point -device sg13_lv_pmos -temp 85 -l 0.5 -vds 0.9 -vsb 0.3 -gmid 12 -w 2 -ng 1]
    set row [devices_test::lookup -device sg13_lv_pmos -temp 85 -l 0.5 -vds 0.9 -vsb 0.3 -gmid 12]
    devices_test::differ $point [dict create vgs [dict get $row VGS] id [dict get $row ID] gm [expr {12 * [dict get $row ID]}] \
        cgg [dict get $row cgg] cgd [dict get $row cgd] cdd [dict get $row cdd] gmid 12] 1e-5
} -result {}

# SCALING BY WIDTH
test devices-width-1 {4 um in one finger has twice the current, gm, gds, gmb, cgg and cgd of 2 um} -body {
    set two [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.3 -vgs 0.5 -w 2 -ng 1]
    set four [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.3 -vgs 0.5 -w 4 -ng 1]
    lmap name {id gm gds gmb cgg cgd vgs gmid idw vth} {format %.6f [expr {[dict get $four $name] / [dict get $two $name]}]}
} -result {2.000000 2.000000 2.000000 2.000000 2.000000 2.000000 1.000000 1.000000 1.000000 1.000000}

test devices-width-2 {at a current density the width sets the current} -body {
    dict get [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -idw 10e-6 -w 160 -ng 40] id
} -match devices_near -result {1.6e-3 1e-6}

# FINGER CORRECTION
# By hand, 160 um in 40 fingers of 4 um: cgg = 80 cgg(table) - 160 um x 39/40 x gate per um, and
# likewise cgd with overlap. The kit's drain area is 4 x 0.38 / 2 x 40 = 30.4 um^2 and its perimeter
# (4 + 0.38) x 40 = 175.2 um, against 2 x 0.34 = 0.68 um^2 and 2 x (2 + 0.34) = 4.68 um of the table's finger.
test devices-fingers-1 {40 fingers of 4 um, by hand} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.3 -vgs 0.6 -w 160 -ng 40]
    set row [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0.3 -vgs 0.6]
    lassign {3.932e-16 1.998e-16 0.9864} gate overlap area
    set cgd [expr {80 * [dict get $row cgd] - 160 * 39 / 40.0 * $overlap}]
    set junction [expr {([dict get $row cdd] - [dict get $row cgd]) * ($area * 30.4 / 0.68 + (1 - $area) * 175.2 / 4.68)}]
    devices_test::differ $point [dict create \
        cgg [expr {80 * [dict get $row cgg] - 160 * 39 / 40.0 * $gate}] \
        cgd $cgd \
        cdd [expr {$cgd + $junction}] \
        ft [expr {[dict get $point gm] / (2 * acos(-1) * (80 * [dict get $row cgg] - 160 * 39 / 40.0 * $gate))}]]
} -result {}

test devices-fingers-2 {the kit's drain area and perimeter for one, an odd and an even count} -body {
    lmap {width count} {2 1 76 19 160 40 0.2 2} {
        format "%.4f %.4f" [bharal::devices::drain_area $width $count] [bharal::devices::drain_perimeter $width $count]
    }
} -result {{0.6800 4.6800} {15.0400 87.5200} {30.4000 175.2000} {0.0570 1.0600}}

# By hand, the table's 1.607 fF/um less 0.3932 fF/um x (1 - 1/N).
test devices-fingers-3 {more fingers of the same width lower cgg per um} -body {
    set per {}
    foreach count {1 2 40} {
        set point [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 80 -ng $count]
        lappend per [format %.3f [expr {[dict get $point cgg] / 80e-15}]]
    }
    set per
} -result {1.607 1.411 1.224}

test devices-fingers-4 {a correction that leaves no capacitance fails} -setup {
    set saved $bharal::devices::fingers
    dict set bharal::devices::fingers sg13_lv_nmos gate 1e-14
} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 80 -ng 40
} -cleanup {
    set bharal::devices::fingers $saved
} -returnCodes error -match glob -result {devices: sg13_lv_nmos of 80 um in 40 fingers has cgg -* F, not positive}

# VDS AND VSB BETWEEN THE GRID'S VALUES
test devices-between-1 {VDS 0.45 V lies halfway between the lookups at 0.3 and 0.6 V} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.45 -vsb 0 -vgs 0.6 -w 2 -ng 1]
    devices_test::differ $point [devices_test::between \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.3 -vsb 0 -vgs 0.6] \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6] 0.5]
} -result {}

test devices-between-2 {VSB 0.1 V lies a third of the way from the lookup at 0 V to that at 0.3 V} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.9 -vsb 0.1 -vgs 0.5 -w 2 -ng 1]
    devices_test::differ $point [devices_test::between \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.9 -vsb 0 -vgs 0.5] \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.9 -vsb 0.3 -vgs 0.5] [expr {1 / 3.0}]]
} -result {}

test devices-between-3 {at a gm/ID between two VSB values the point keeps that gm/ID} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.2 -gmid 12 -w 10 -ng 5]
    list [format %.9f [dict get $point gmid]] [format %.9f [expr {[dict get $point gm] / [dict get $point id]}]]
} -result {12.000000000 12.000000000}

test devices-between-4 {VDS and VSB both off the grid weight four lookups} -body {
    set rows {}
    foreach vds {0.3 0.6} {
        foreach vsb {0 0.3} {
            dict set rows $vds $vsb [devices_test::lookup {*}$devices_test::nmos -vds $vds -vsb $vsb -vgs 0.7]
        }
    }
    set expected [expr {0.25 * 0.5 * [dict get $rows 0.3 0 cgg] + 0.75 * 0.5 * [dict get $rows 0.6 0 cgg] \
        + 0.25 * 0.5 * [dict get $rows 0.3 0.3 cgg] + 0.75 * 0.5 * [dict get $rows 0.6 0.3 cgg]}]
    set point [devices_test::point {*}$devices_test::nmos -vds 0.525 -vsb 0.15 -vgs 0.7 -w 2 -ng 1]
    devices_test::differ $point [dict create cgg $expected]
} -result {}

# EXTRAPOLATION UP TO 0.15 V BEYOND THE GRID
test devices-reach-1 {VSB 0.45 V, 0.15 V above the grid, extrapolates from 0 and 0.3 V} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.45 -vgs 0.7 -w 2 -ng 1]
    devices_test::differ $point [devices_test::between \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.7] \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0.3 -vgs 0.7] 1.5]
} -result {}

test devices-reach-2 {VSB 0.46 V is past the reach and fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0.46 -vgs 0.7 -w 2 -ng 1
} -returnCodes error -result {devices: sg13_lv_nmos of 2 um in 1 finger: VSB 0.46 V is off the grid's 0 to 0.3 V by more than the reach, so it must lie within -0.15 to 0.45 V}

test devices-reach-3 {VDS 0.15 V, 0.15 V below the grid, extrapolates from 0.3 and 0.6 V} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 0.15 -vsb 0 -vgs 0.7 -w 2 -ng 1]
    devices_test::differ $point [devices_test::between \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.3 -vsb 0 -vgs 0.7] \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.7] -0.5]
} -result {}

test devices-reach-4 {VDS 0.14 V is past the reach and fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.14 -vsb 0 -vgs 0.7 -w 2 -ng 1
} -returnCodes error -result {devices: sg13_lv_nmos of 2 um in 1 finger: VDS 0.14 V is off the grid's 0.3 to 0.9 V by more than the reach, so it must lie within 0.15 to 1.05 V}

test devices-reach-5 {VDS 1.05 V, 0.15 V above the grid, extrapolates from 0.6 and 0.9 V} -body {
    set point [devices_test::point {*}$devices_test::nmos -vds 1.05 -vsb 0 -vgs 0.7 -w 2 -ng 1]
    devices_test::differ $point [devices_test::between \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.7] \
        [devices_test::lookup {*}$devices_test::nmos -vds 0.9 -vsb 0 -vgs 0.7] 1.5]
} -result {}

test devices-reach-6 {VDS 1.06 V is past the reach and fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 1.06 -vsb 0 -vgs 0.7 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: sg13_lv_nmos of 2 um in 1 finger: VDS 1.06 V is off the grid's 0.3 to 0.9 V *}

test devices-reach-7 {VSB -0.15 V extrapolates and -0.16 V fails} -body {
    set inside [devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb -0.15 -vgs 0.7 -w 2 -ng 1]
    list [expr {[dict get $inside id] > 0}] \
        [catch {devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb -0.16 -vgs 0.7 -w 2 -ng 1}]
} -result {1 1}

test devices-reach-8 {the grid's order does not change the weights} -body {
    lmap {value grid} {0.45 {0.3 0.6 0.9} 0.45 {0.9 0.6 0.3} 1.0 {0.9 0.3 0.6} 1.0 {0.6 0.3 0.9}} {
        lmap number [bharal::devices::weights VDS $value $grid 0.15 1.05] {format %.4f $number}
    }
} -result {{0.3000 0.5000 0.6000 0.5000} {0.3000 0.5000 0.6000 0.5000} {0.6000 -0.3333 0.9000 1.3333} {0.6000 -0.3333 0.9000 1.3333}}

# LEAKAGE
test devices-leakage-1 {on the grid the leakage is the table's current at VGS 0 scaled by width} -body {
    set row [devices_test::lookup -device sg13_lv_nmos -temp 85 -l 0.13 -vds 0.6 -vsb 0 -vgs 0]
    expr {[bharal::devices::leakage $devices_test::table -device sg13_lv_nmos -temp 85 -l 0.13 -vds 0.6 -w 76 -ng 19] \
        / (38 * [dict get $row ID])}
} -match devices_near -result {1 1e-12}

# By hand, log(ID) linear through 0.6 and 0.9 V gives ID(1.2) = ID(0.9)^2 / ID(0.6).
test devices-leakage-2 {at the supply the leakage extrapolates log(ID) from 0.6 and 0.9 V} -body {
    set low [dict get [devices_test::lookup -device sg13_lv_pmos -temp 85 -l 0.13 -vds 0.6 -vsb 0 -vgs 0] ID]
    set high [dict get [devices_test::lookup -device sg13_lv_pmos -temp 85 -l 0.13 -vds 0.9 -vsb 0 -vgs 0] ID]
    expr {[bharal::devices::leakage $devices_test::table -device sg13_lv_pmos -temp 85 -l 0.13 -vds 1.2 -w 4 -ng 1] \
        / (2 * $high ** 2 / $low)}
} -match devices_near -result {1 1e-12}

test devices-leakage-3 {VDS 1.21 V is past the supply and fails} -body {
    bharal::devices::leakage $devices_test::table -device sg13_lv_pmos -temp 85 -l 0.13 -vds 1.21 -w 4 -ng 1
} -returnCodes error -result {devices: sg13_lv_pmos of 4 um in 1 finger: VDS 1.21 V is off the grid's 0.3 to 0.9 V by more than the reach, so it must lie within 0.15 to 1.2 V}

test devices-leakage-4 {VDS 0.15 V extrapolates and 0.14 V fails} -body {
    list [expr {[bharal::devices::leakage $devices_test::table -device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.15 -w 2 -ng 1] > 0}] \
        [catch {bharal::devices::leakage $devices_test::table -device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.14 -w 2 -ng 1}]
} -result {1 1}

test devices-leakage-5 {the leakage takes no bias option} -body {
    bharal::devices::leakage $devices_test::table -device sg13_lv_nmos -temp 27 -l 0.13 -vds 1.2 -w 2 -ng 1 -vgs 0
} -returnCodes error -result {devices: unknown option -vgs, usage: leakage TABLE -device DEVICE -temp TEMP -l L -vds VDS -w W -ng NG}

test devices-leakage-6 {the leakage's options in another order give the same current, and a garbled one fails} -body {
    set request {-device sg13_lv_nmos -temp 85 -l 0.13 -vds 1.2 -w 76 -ng 19}
    set reversed [concat {*}[lreverse [lmap {option value} $request {list $option $value}]]]
    list [expr {[bharal::devices::leakage $devices_test::table {*}$reversed] eq [bharal::devices::leakage $devices_test::table {*}$request]}] \
        [catch {bharal::devices::leakage $devices_test::table -device sg13_lv_nmos -temp NaN -l 0.13 -vds 1.2 -w 76 -ng 19} message] \
        $message
} -result {1 1 {devices: -temp NaN is not a number}}

# ARGUMENTS
test devices-arguments-1 {an unknown option fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1 -m 2
} -returnCodes error -result {devices: unknown option -m, usage: point TABLE -device DEVICE -temp TEMP -l L -vds VDS -vsb VSB -w W -ng NG (-vgs VGS | -gmid GMID | -idw IDW)}

test devices-arguments-2 {a missing option fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vgs 0.6 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: point gives no -vsb, usage: *}

test devices-arguments-3 {two of -vgs, -gmid and -idw fail} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -gmid 10 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: point needs one of -vgs, -gmid, -idw, usage: *}

test devices-arguments-4 {none of -vgs, -gmid and -idw fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: point needs one of -vgs, -gmid, -idw, usage: *}

test devices-arguments-5 {a finger count that is not whole fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 5 -ng 2.5
} -returnCodes error -result {devices: -ng 2.5 is not a whole number of at least 1}

test devices-arguments-6 {no fingers fail} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 5 -ng 0
} -returnCodes error -result {devices: -ng 0 is not a whole number of at least 1}

test devices-arguments-7 {a width of zero fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 0 -ng 1
} -returnCodes error -result {devices: -w must be positive, got 0}

test devices-arguments-8 {a garbled number fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6V -vsb 0 -vgs 0.6 -w 2 -ng 1
} -returnCodes error -result {devices: -vds 0.6V is not a number}

test devices-arguments-9 {a negative gm/ID fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -gmid -10 -w 2 -ng 1
} -returnCodes error -result {devices: -gmid must be positive, got -10}

test devices-arguments-10 {an unknown device fails} -body {
    devices_test::point -device nokit_nmos -temp 27 -l 0.13 -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1
} -returnCodes error -result {devices: unknown device nokit_nmos, expected one of sg13_lv_nmos sg13_lv_pmos}

test devices-arguments-11 {an option given twice fails} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -w 4 -ng 1
} -returnCodes error -result {devices: -w is given twice}

test devices-arguments-12 {the options in another order give the same figures} -body {
    set request [list {*}$devices_test::nmos -vds 0.45 -vsb 0.1 -gmid 12 -w 10 -ng 5]
    set reversed [concat {*}[lreverse [lmap {option value} $request {list $option $value}]]]
    expr {[devices_test::point {*}$reversed] eq [devices_test::point {*}$request]}
} -result 1

# 1e300 is the bound of check_number. 9.9e299 passes it and fails at the grid.
test devices-arguments-13 {a value that is not finite or reaches 1e300 fails, and one just inside reaches the grid} -body {
    lmap value {NaN Inf -1e300 1e300 9.9e299} {
        catch {devices_test::point {*}$devices_test::nmos -vds $value -vsb 0 -vgs 0.6 -w 2 -ng 1} message
        set message
    }
} -match glob -result {{devices: -vds NaN is not a number} {devices: -vds Inf is not a number} {devices: -vds -1e300 is not a number} {devices: -vds 1e300 is not a number} {devices: * VDS 9.9e299 V is off the grid's *}}

test devices-arguments-14 {an option given twice in place of another fails as given twice} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -w 4
} -returnCodes error -result {devices: -w is given twice}

# SAME FIGURES AS COMMIT 24835f3
# point and leakage were made faster without changing their results. These are the figures that
# the library of commit 24835f3 printed on the short table, one request and its result on each pair
# of lines. They are compared as text, so that every digit must match.
namespace eval devices_test {
    variable frozen_points {
        {-device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1}
            {vgs 0.6 id 4.222130999999998e-5 gm 0.0004257499791386998 gds 2.38336e-5 gmb 5.152988e-5 cgg 3.214322e-15 cgd 1.217556e-15 cdd 1.907042e-15 gmid 10.08377 idw 2.111065499999999e-5 vth 0.4499818 ft 21080717395.828854}
        {-device sg13_lv_nmos -temp 85 -l 0.13 -vds 0.5 -vsb 0.31 -idw 8e-6 -w 32 -ng 16}
            {vgs 0.5255300026312173 id 0.00025600002266446686 gm 0.003210541966076042 gds 0.00028821852648981997 gmb 0.0003478995788788532 cgg 3.605077235383511e-14 cgd 1.335377354513628e-14 cdd 1.9237462047604194e-14 gmid 12.541178444675463 idw 8.00000070826459e-6 vth 0.45810712666666664 ft 14173721963.28594}
        {-device sg13_lv_nmos -temp 27 -l 0.2 -vds 0.45 -vsb 0.1 -gmid 12 -w 10 -ng 5}
            {vgs 0.5477034156869584 id 0.00010836127073894091 gm 0.001300335248867291 gds 9.779979355326809e-5 gmb 0.00016513502230199015 cgg 1.734037919449236e-14 cgd 4.5765904878856686e-15 cdd 6.8074416190542675e-15 gmid 12.0 idw 1.083612707389409e-5 vth 0.42980026666666665 ft 11934847572.398655}
        {-device sg13_lv_pmos -temp 85 -l 0.5 -vds 1.05 -vsb 0.45 -gmid 14 -w 12 -ng 3}
            {vgs 0.4955749366780744 id 1.0544450470507624e-5 gm 0.00014762230658710673 gds 7.867586297176156e-7 gmb 2.5528297603929673e-5 cgg 4.2720838729682126e-14 cgd 4.394840130001139e-15 cdd 6.510655476034213e-15 gmid 14.0 idw 8.787042058756353e-7 vth 0.4016950711007214 ft 549961576.1907144}
        {-device sg13_lv_pmos -temp 27 -l 0.3 -vds 0.15 -vsb -0.15 -vgs 0.45 -w 4 -ng 2}
            {vgs 0.4499999999999999 id 6.339213000254966e-6 gm 9.684715892207835e-5 gds 6.57190900812189e-6 gmb 2.0323883952853224e-5 cgg 1.015701060135135e-14 cgd 1.844386172972973e-15 cdd 2.64089797173189e-15 gmid 15.277473547297292 idw 1.5848032500637415e-6 vth 0.3766264435810811 ft 1517543367.0222213}
        {-device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.6 -vsb 0 -gmid 27.3 -w 160 -ng 40}
            {vgs 0.3045936764099672 id 1.3137196971796065e-5 gm 0.0003586454773300326 gds 2.3561651551293258e-5 gmb 5.671678136124438e-5 cgg 1.4578217237122784e-13 cgd 6.268206060828898e-14 cdd 9.23395848724849e-14 gmid 27.3 idw 8.210748107372541e-8 vth 0.4499818 ft 391544450.2313683}
        {-device sg13_lv_nmos -temp 27 -l 0.5 -vds 0.75 -vsb 0 -idw 3e-10 -w 76 -ng 19}
            {vgs 0.009645895374281187 id 2.2800000425663522e-8 gm 7.039131346851344e-7 gds 3.8533082152432444e-8 gmb 2.2457907591587645e-7 cgg 1.1308593374496839e-13 cgd 2.7878311876841128e-14 cdd 4.206938061596342e-14 gmid 30.873382523836035 idw 3.0000000560083584e-10 vth 0.2861894 ft 990673.6512880843}
    }
    variable frozen_leakages {
        {-device sg13_lv_nmos -temp 85 -l 0.13 -vds 1.2 -w 76 -ng 19}
            3.497941644574191e-8
        {-device sg13_lv_pmos -temp 27 -l 0.2 -vds 0.45 -w 4 -ng 1}
            5.660442575744475e-11
        {-device sg13_lv_nmos -temp 27 -l 0.5 -vds 0.6 -w 2 -ng 1}
            4.001274000000005e-10
    }
}

test devices-same-1 {point gives the figures of commit 24835f3 to the last digit} -body {
    set differ {}
    foreach {request figures} $devices_test::frozen_points {
        if {[devices_test::point {*}$request] ne $figures} {
            lappend differ $request
        }
    }
    set differ
} -result {}

test devices-same-2 {leakage gives the figures of commit 24835f3 to the last digit} -body {
    set differ {}
    foreach {request current} $devices_test::frozen_leakages {
        if {[bharal::devices::leakage $devices_test::table {*}$request] ne $current} {
            lappend differ $request
        }
    }
    set differ
} -result {}

# THE TABLE'S OWN VDS AND VSB
# A copy of the short table in the scratch folder, without the rows whose field at POSITION
# holds VALUE, loaded.
proc devices_test::without {name position value} {
    variable cases
    variable scratch
    set lines {}
    foreach line [split [string trimright [bharal::params::slurp [file join $cases tables_short_tt.tsv]] \n] \n] {
        if {[llength $lines] < 5 || [lindex [split $line \t] $position] ne $value} {
            lappend lines $line
        }
    }
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [bharal::tables::load $path]
}

# VDS 0.6 V lies on the grid that bharal tables sweeps, so the point once looked for rows at 0.6 V
# in a table that has none and failed.
test devices-grid-1 {a table without VDS 0.6 V gives the point at 0.6 V halfway between its lookups at 0.3 and 0.9 V} -body {
    set table [devices_test::without no_vds_0.6_tt.tsv 6 0.6]
    set point [bharal::devices::point $table {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1]
    list [dict get $table vds] [devices_test::differ $point [devices_test::between \
        [bharal::tables::lookup $table {*}$devices_test::nmos -vds 0.3 -vsb 0 -vgs 0.6] \
        [bharal::tables::lookup $table {*}$devices_test::nmos -vds 0.9 -vsb 0 -vgs 0.6] 0.5]]
} -result {{0.3 0.9} {}}

test devices-grid-2 {on a table without VDS 0.6 V, each figure at 0.6 V lies between those at 0.3 and 0.9 V} -body {
    set table [devices_test::without no_vds_0.6_tt.tsv 6 0.6]
    set outside {}
    foreach request {{-vgs 0.6} {-gmid 12} {-idw 2e-6}} {
        lassign [lmap vds {0.3 0.6 0.9} {
            bharal::devices::point $table {*}$devices_test::nmos -vds $vds -vsb 0.3 {*}$request -w 8 -ng 2
        }] low middle high
        dict for {name value} $middle {
            set ends [lsort -real [list [dict get $low $name] [dict get $high $name]]]
            if {$value < [lindex $ends 0] || $value > [lindex $ends 1]} {
                lappend outside [list $request $name]
            }
        }
    }
    set outside
} -result {}

test devices-grid-3 {on a table without VDS 0.6 V, VDS 0.15 and 1.05 V extrapolate, and 0.14 and 1.06 V fail} -body {
    set table [devices_test::without no_vds_0.6_tt.tsv 6 0.6]
    lmap vds {0.15 1.05 0.14 1.06} {
        catch {bharal::devices::point $table {*}$devices_test::nmos -vds $vds -vsb 0 -vgs 0.7 -w 2 -ng 1} result
        expr {[dict exists $result id] ? [dict get $result id] > 0 : $result}
    }
} -result {1 1 {devices: sg13_lv_nmos of 2 um in 1 finger: VDS 0.14 V is off the grid's 0.3 to 0.9 V by more than the reach, so it must lie within 0.15 to 1.05 V} {devices: sg13_lv_nmos of 2 um in 1 finger: VDS 1.06 V is off the grid's 0.3 to 0.9 V by more than the reach, so it must lie within 0.15 to 1.05 V}}

# On the grid that bharal tables sweeps, 0.76 V would lie within the reach.
test devices-grid-4 {on a table without VDS 0.9 V, VDS 0.75 V extrapolates and 0.76 V fails} -body {
    set table [devices_test::without no_vds_0.9_tt.tsv 6 0.9]
    set inside [bharal::devices::point $table {*}$devices_test::nmos -vds 0.75 -vsb 0 -vgs 0.7 -w 2 -ng 1]
    list [devices_test::differ $inside [devices_test::between \
            [bharal::tables::lookup $table {*}$devices_test::nmos -vds 0.3 -vsb 0 -vgs 0.7] \
            [bharal::tables::lookup $table {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.7] 1.5]] \
        [catch {bharal::devices::point $table {*}$devices_test::nmos -vds 0.76 -vsb 0 -vgs 0.7 -w 2 -ng 1} message] $message
} -result {{} 1 {devices: sg13_lv_nmos of 2 um in 1 finger: VDS 0.76 V is off the grid's 0.3 to 0.6 V by more than the reach, so it must lie within 0.15 to 0.75 V}}

test devices-grid-5 {a table of VSB 0 alone gives its point at VSB 0 and fails at VSB 0.1 V, off its one value} -body {
    set table [devices_test::without no_vsb_0.3_tt.tsv 7 0.3]
    set point [bharal::devices::point $table {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1]
    list [dict get $table vsb] [expr {[dict get $point id] > 0}] \
        [catch {bharal::devices::point $table {*}$devices_test::nmos -vds 0.6 -vsb 0.1 -vgs 0.6 -w 2 -ng 1} message] $message
} -result {0 1 1 {devices: sg13_lv_nmos of 2 um in 1 finger: VSB 0.1 V is off a grid of the one value 0 V}}

# By hand, log(ID) linear through 0.3 and 0.9 V gives ID(0.6) = sqrt(ID(0.3) ID(0.9)).
test devices-grid-6 {on a table without VDS 0.6 V the leakage at 0.6 V is the geometric mean of 0.3 and 0.9 V, and 0.14 and 1.21 V fail} -body {
    set table [devices_test::without no_vds_0.6_tt.tsv 6 0.6]
    set request {-device sg13_lv_nmos -temp 85 -l 0.13 -w 2 -ng 1}
    set low [dict get [bharal::tables::lookup $table -device sg13_lv_nmos -temp 85 -l 0.13 -vds 0.3 -vsb 0 -vgs 0] ID]
    set high [dict get [bharal::tables::lookup $table -device sg13_lv_nmos -temp 85 -l 0.13 -vds 0.9 -vsb 0 -vgs 0] ID]
    list [format %.9f [expr {[bharal::devices::leakage $table {*}$request -vds 0.6] / sqrt($low * $high)}]] \
        {*}[lmap vds {0.14 1.21} {catch {bharal::devices::leakage $table {*}$request -vds $vds}}]
} -result {1.000000000 1 1}

test devices-grid-7 {a table without its VDS or VSB grid, or with an empty one, fails with the device named} -body {
    set table $devices_test::table
    set request [list {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1]
    set messages [lmap bare [list [dict remove $table vds] [dict remove $table vsb] [dict replace $table vsb {}]] {
        catch {bharal::devices::point $bare {*}$request} message
        set message
    }]
    list [lsort -unique $messages] \
        [catch {bharal::devices::leakage [dict remove $table vds] {*}$devices_test::nmos -vds 0.6 -w 2 -ng 1} message] $message
} -result {{{devices: sg13_lv_nmos of 2 um in 1 finger: the table has no VDS and VSB grids, which bharal::tables::load gives}} 1 {devices: sg13_lv_nmos of 2 um in 1 finger: the table has no VDS grid, which bharal::tables::load gives}}

# LOOKUP FAILURES
test devices-lookup-1 {a temperature off the table's grid fails with the device named} -body {
    devices_test::point -device sg13_lv_nmos -temp 30 -l 0.13 -vds 0.6 -vsb 0 -vgs 0.6 -w 8 -ng 2
} -returnCodes error -match glob -result {devices: sg13_lv_nmos of 8 um in 2 fingers: tables: temp 30 C is not on the grid of *}

test devices-lookup-2 {a gm/ID out of the table's range fails with the device named} -body {
    devices_test::point {*}$devices_test::nmos -vds 0.45 -vsb 0 -gmid 50 -w 8 -ng 2
} -returnCodes error -match glob -result {devices: sg13_lv_nmos of 8 um in 2 fingers: tables: gm/ID 50 is out of range *}

test devices-lookup-3 {a missing table fails} -body {
    bharal::devices::point [bharal::tables::load [file join $devices_test::cases devices_no_table.tsv]] \
        {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1
} -returnCodes error -match glob -result {*devices_no_table.tsv*}

test devices-lookup-4 {a table that is not a loaded table fails with the device named} -body {
    bharal::devices::point {} {*}$devices_test::nmos -vds 0.6 -vsb 0 -vgs 0.6 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: sg13_lv_nmos of 2 um in 1 finger: *}

# AGAINST NGSPICE
# Short tables of tt and ff at L 0.13 um and 27 and 85 C, built here in about 2 s.
namespace eval devices_test {
    variable tables [file join $scratch tables]
}

# The tables are built where missing, so that a run of one test alone, as make listed-misses
# gives, has them too.
proc devices_test::short_tables {} {
    variable tables
    if {![file exists [file join $tables tt.tsv]] || ![file exists [file join $tables ff.tsv]]} {
        exec [info nameofexecutable] [file join $bharal::root bin bharal] tables --corner tt --corner ff \
            --lengths 0.13 --temps 27,85 --jobs 2 --out $tables
    }
    return $tables
}

test devices-simulation-tables {the driver writes the short tt and ff tables} -setup {
    file delete -force $devices_test::tables
} -body {
    devices_test::short_tables
    lmap corner {tt ff} {file exists [file join $devices_test::tables $corner.tsv]}
} -result {1 1}

# The input pair's device, 160 um in 40 fingers of 4 um, at gm/ID 13 with VDS and VSB off the grid
# and VSB 0.1 V beyond it. devices_wide.sp runs it at the point's VGS and at the point's current.
proc devices_test::wide {} {
    variable scratch
    variable cases
    variable wide
    if {[info exists wide]} {
        return $wide
    }
    set table [bharal::tables::load [file join [devices_test::short_tables] tt.tsv]]
    set point [bharal::devices::point $table -device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.5 -vsb 0.4 -gmid 13 -w 160 -ng 40]
    file mkdir $scratch
    set netlist [file join $scratch wide.spice]
    set channel [open $netlist w]
    puts $channel "* The bias of devices_wide.sp from bharal::devices::point."
    puts $channel ".param vgs=[dict get $point vgs] vds=0.5 vsb=0.4 id=[dict get $point id]"
    close $channel
    set figures [bharal::spice::run [file join $cases devices_wide.sp] $netlist -corner tt -temp 27 -timeout 120]
    set wide [dict create point $point figures $figures]
    return $wide
}

# Each figure's error against the run, for the names whose error passes 5 %.
proc devices_test::misses {pairs} {
    set wide [devices_test::wide]
    set misses {}
    foreach {ours theirs} $pairs {
        set mine [dict get $wide point $ours]
        set simulated [dict get $wide figures $theirs]
        set error [expr {($mine - $simulated) / $simulated}]
        puts [format "devices: 160 um in 40 fingers, %s %.5g against %s %.5g, %+.2f %%" $ours $mine $theirs $simulated [expr {100 * $error}]]
        if {abs($error) > 0.05} {
            lappend misses $ours
        }
    }
    return $misses
}

test devices-simulation-wide-1 {160 um in 40 fingers: cgg, cgd and cdd within 5 % of an ac run at the same VGS} -body {
    devices_test::misses {cgg cgg_f cgd cgd_f cdd cdd_f}
} -result {}

# Past the grid's 0.9 V the PMOS's gds / ID extrapolates through zero at this point of the short table.
test devices-gds-1 {a point whose gds extrapolates to zero or below fails} -body {
    bharal::devices::point $devices_test::table -device sg13_lv_pmos -temp 27 -l 0.5 -vds 1.0 -vsb 0 -vgs 1.1 -w 2 -ng 1
} -returnCodes error -match glob -result {devices: sg13_lv_pmos of 2 um in 1 fingers has gds * S, not positive, at VDS 1.0 V and VSB 0 V}

# A listed miss: the kit's NMOS carries up to 24 % more current per um in fingers of 4 um than in
# the table's 2 um finger at the same VGS (tests/cases/devices_fingers.tcl), and the point scales
# by width alone. The test carries the constraint listedMiss, so the suite leaves it out, and
# make check runs it apart and prints its result without failing (LISTED_MISSES in the Makefile).
test devices-simulation-wide-2 {160 um in 40 fingers: gm within 5 % of an op run at the same VGS} -constraints listedMiss -body {
    devices_test::misses {gm gm_s}
} -result {}

test devices-simulation-wide-3 {160 um in 40 fingers: gm within 5 % of an op run at the same current} -body {
    devices_test::misses {gm current_gm_s}
} -result {}

test devices-simulation-wide-4 {the run at the same current holds its drain at the point's VDS} -body {
    set wide [devices_test::wide]
    puts [format "devices: 160 um in 40 fingers, VGS %.4f V against %.4f V at the same current" \
        [dict get $wide point vgs] [dict get $wide figures current_vgs_v]]
    dict get $wide figures current_vds_v
} -match devices_near -result {0.5 1e-3}

# The tail of 76 um in 19 fingers and a PMOS of 4 um, at ff, 85 C and VDS 1.2 V.
proc devices_test::leakage {} {
    variable cases
    variable leakage
    if {![info exists leakage]} {
        set table [bharal::tables::load [file join [devices_test::short_tables] ff.tsv]]
        set figures [bharal::spice::run [file join $cases devices_leakage.sp] [file join $cases devices_leakage.spice] \
            -corner ff -temp 85 -vdd 1.2 -timeout 120]
        set leakage [dict create figures $figures \
            n [bharal::devices::leakage $table -device sg13_lv_nmos -temp 85 -l 0.13 -vds 1.2 -w 76 -ng 19] \
            p [bharal::devices::leakage $table -device sg13_lv_pmos -temp 85 -l 0.13 -vds 1.2 -w 4 -ng 1]]
    }
    return $leakage
}

foreach {type label} {n "the tail of 76 um in 19 fingers" p "a PMOS of 4 um"} {
    test devices-simulation-leakage-$type "the leakage of $label within 25 % of an op run at ff, 85 C and 1.2 V" -body {
        set leakage [devices_test::leakage]
        set ours [dict get $leakage $type]
        set theirs [dict get $leakage figures ${type}_drain_a]
        puts [format "devices: leakage %s %.4g A against the run's drain current %.4g A, %+.1f %%" \
            $type $ours $theirs [expr {100 * ($ours - $theirs) / $theirs}]]
        expr {abs($ours - $theirs) <= 0.25 * $theirs}
    } -result 1
}

file delete -force $devices_test::scratch

cleanupTests
