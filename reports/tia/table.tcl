# Prints signoff's spec/values.csv as one row per corner and temperature, a column per figure.
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require bharal

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh reports/tia/table.tcl build/signoff/tia/spec/values.csv"
    exit 2
}

# READ VALUES
if {[catch {bharal::values::read [lindex $argv 0]} records]} {
    puts stderr "table: $records"
    exit 1
}
set rows {}
set places {}
foreach record $records {
    lassign $record row where value unit netlist
    if {$netlist ne "layout"} {
        puts stderr "table: $row at $where comes from the $netlist netlist, not the extracted layout"
        exit 1
    }
    if {$row ni $rows} {
        lappend rows $row
        set units($row) $unit
    }
    if {$where ni $places} {
        lappend places $where
    }
    set values($row,$where) $value
}

# PRINT TABLE
set head "| corner, temperature |"
set rule "|---|"
foreach row $rows {
    append head " $row ($units($row)) |"
    append rule "---|"
}
puts $head
puts $rule
foreach where $places {
    set line "| $where |"
    foreach row $rows {
        if {[info exists values($row,$where)]} {
            append line [format " %.4g |" $values($row,$where)]
        } else {
            append line " |"
        }
    }
    puts $line
}
