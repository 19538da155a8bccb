# Fits the finger correction of devices.tcl to ngspice runs of devices_fingers.sp, and prints its residuals.
# Usage: tclsh tests/cases/devices_fingers.tcl TABLES, with TABLES a folder of tt.tsv and ss.tsv
# from bin/bharal tables --corner tt --corner ss --lengths 0.13 --temps 27,85 --out TABLES.
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require bharal

namespace eval devices_fingers {
    variable cases [file normalize [file dirname [info script]]]
    variable runs {tt 27 ss 85}
    variable types {n sg13_lv_nmos p sg13_lv_pmos}
    variable biases {b15 b8}
    variable counts {1 2 3 4 8 16 19 40}
    variable widths {2 4}
}

proc devices_fingers::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "devices_fingers: the run printed no $name"
    }
    return [dict get $figures $name]
}

# MEASURED POINTS
# One point per corner, device, bias, finger count and finger width: the run's figures and
# the table's at the same VGS.
proc devices_fingers::points {folder} {
    variable cases
    variable runs
    variable types
    variable biases
    variable counts
    variable widths
    set points {}
    foreach {corner temp} $runs {
        set table [bharal::tables::load [file join $folder $corner.tsv]]
        set figures [bharal::spice::run [file join $cases devices_fingers.sp] [file join $cases devices_fingers.spice] \
            -corner $corner -temp $temp -timeout 300]
        foreach {type device} $types {
            foreach bias $biases {
                set vgs [devices_fingers::figure $figures ${type}_${bias}_vgs]
                set row [bharal::tables::lookup $table -device $device -temp $temp -l 0.13 -vds 0.6 -vsb 0 -vgs $vgs]
                foreach count $counts {
                    foreach width $widths {
                        set prefix ${type}_${bias}_${count}_$width
                        set point [dict create corner $corner device $device bias $bias vgs $vgs \
                            count $count width [expr {$count * $width}] table $row]
                        foreach name {gm id cgg cgd cdd} {
                            dict set point $name [devices_fingers::figure $figures ${prefix}_$name]
                        }
                        lappend points $point
                    }
                }
            }
        }
    }
    return $points
}

# LEAST SQUARES
# The slope through the origin of y over x.
proc devices_fingers::slope {pairs} {
    set xy 0.0
    set xx 0.0
    foreach {x y} $pairs {
        set xy [expr {$xy + $x * $y}]
        set xx [expr {$xx + $x * $x}]
    }
    return [expr {$xy / $xx}]
}

# FIT
# Per um, the table's cgg less the measured cgg is gate (1 - 1/N), and likewise cgd with overlap.
# The measured junction part over the table's is area A + (1 - area) P, with A and P the kit's
# drain area and perimeter over the table finger's, all per um of width.
proc devices_fingers::fit {points device} {
    set gate {}
    set overlap {}
    set junction {}
    foreach point $points {
        if {[dict get $point device] ne $device} continue
        set row [dict get $point table]
        set count [dict get $point count]
        set width [dict get $point width]
        set tableWidth [dict get $row W]
        set shared [expr {1 - 1.0 / $count}]
        lappend gate $shared [expr {[dict get $row cgg] / $tableWidth - [dict get $point cgg] / $width}]
        lappend overlap $shared [expr {[dict get $row cgd] / $tableWidth - [dict get $point cgd] / $width}]
        set scale [expr {double($width) / $tableWidth}]
        set measured [expr {([dict get $point cdd] - [dict get $point cgd]) / ([dict get $row cdd] - [dict get $row cgd]) / $scale}]
        set area [expr {[bharal::devices::drain_area $width $count] / [bharal::devices::drain_area $tableWidth 1] / $scale}]
        set perimeter [expr {[bharal::devices::drain_perimeter $width $count] / [bharal::devices::drain_perimeter $tableWidth 1] / $scale}]
        lappend junction [expr {$area - $perimeter}] [expr {$measured - $perimeter}]
    }
    return [dict create gate [devices_fingers::slope $gate] overlap [devices_fingers::slope $overlap] \
        area [devices_fingers::slope $junction]]
}

# RESIDUALS
# Each point's corrected figures against the run, and gm and ID per um against the table's.
proc devices_fingers::residuals {points} {
    set worst [dict create]
    foreach point $points {
        set row [dict get $point table]
        set width [dict get $point width]
        set count [dict get $point count]
        set caps [bharal::devices::capacitances [dict get $point device] [dict get $row cgg] [dict get $row cgd] \
            [dict get $row cdd] [dict get $row W] $width $count]
        set scale [expr {double($width) / [dict get $row W]}]
        set errors [dict create \
            cgg [expr {[dict get $caps cgg] / [dict get $point cgg] - 1}] \
            cgd [expr {[dict get $caps cgd] / [dict get $point cgd] - 1}] \
            cdd [expr {[dict get $caps cdd] / [dict get $point cdd] - 1}] \
            gm [expr {[dict get $row gm] * $scale / [dict get $point gm] - 1}] \
            id [expr {[dict get $row ID] * $scale / [dict get $point id] - 1}]]
        puts [format "%s %s %s VGS %.4f W %g ng %d: %s" [dict get $point corner] [dict get $point device] \
            [dict get $point bias] [dict get $point vgs] $width $count \
            [join [lmap {name error} $errors {format "%s %+.2f %%" $name [expr {100 * $error}]}] ", "]]
        set key [list [dict get $point device] [expr {$width / $count}]]
        dict for {name error} $errors {
            if {![dict exists $worst $key $name] || abs($error) > abs([dict get $worst $key $name])} {
                dict set worst $key $name $error
            }
        }
    }
    dict for {key errors} $worst {
        lassign $key device finger
        puts [format "worst of %s in fingers of %g um: %s" $device $finger \
            [join [lmap {name error} $errors {format "%s %+.2f %%" $name [expr {100 * $error}]}] ", "]]
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/devices_fingers.tcl TABLES"
    exit 2
}
set points [devices_fingers::points [lindex $argv 0]]
set fitted [dict create]
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    dict set fitted $device [devices_fingers::fit $points $device]
}
set bharal::devices::fingers $fitted
dict for {device constants} $fitted {
    puts [format "%s {gate %.4g overlap %.4g area %.4f}" $device \
        [dict get $constants gate] [dict get $constants overlap] [dict get $constants area]]
}
devices_fingers::residuals $points
