# Prints the first figures of a gm/ID table for reports/tables.md.
# Run from the project's root: tclsh reports/tables_figures.tcl ?build/tables/tt.tsv?
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

set path [lindex [concat $argv build/tables/tt.tsv] 0]
set table [bharal::tables::load $path]
set point {-temp 27 -vds 0.6 -vsb 0}

puts "| device | L (um) | gm/ID at 0.1 uA/um | gm/ID at 1 uA/um | gm/ID at 10 uA/um | fT at gm/ID 10 (GHz) | gm/gds at gm/ID 10 |"
puts "|---|---|---|---|---|---|---|"
foreach device $bharal::tables::devices {
    foreach length {0.13 0.5} {
        set row [list $device $length]
        foreach density {0.1e-6 1e-6 10e-6} {
            lappend row [format %.1f [dict get [bharal::tables::lookup $table -device $device -l $length {*}$point -idw $density] gm/ID]]
        }
        set found [bharal::tables::lookup $table -device $device -l $length {*}$point -gmid 10]
        lappend row [format %.1f [expr {[dict get $found fT] / 1e9}]] [format %.1f [dict get $found gm/gds]]
        puts "| [join $row { | }] |"
    }
}

# THE PLAN'S BUDGET POINTS
# NMOS at L 0.13 um, VDS 0.6 V and VSB 0.3 V, the conditions of the plan's first-cut budget.
puts ""
puts "| gm/ID (1/V) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds | cgg/W (fF/um) | cgd/W (fF/um) |"
puts "|---|---|---|---|---|---|---|"
foreach gmid {13 11 8} {
    set found [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l 0.13 -vds 0.6 -vsb 0.3 -gmid $gmid]
    set width [dict get $found W]
    puts [format "| %s | %.3f | %.1f | %.1f | %.1f | %.2f | %.2f |" $gmid [dict get $found VGS] \
        [expr {[dict get $found ID/W] * 1e6}] [expr {[dict get $found fT] / 1e9}] [dict get $found gm/gds] \
        [expr {[dict get $found cgg] / $width * 1e15}] [expr {[dict get $found cgd] / $width * 1e15}]]
}
