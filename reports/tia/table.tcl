# Prints signoff's spec/values.csv as one row per corner and temperature, a column per figure.
package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh reports/tia/table.tcl build/signoff/tia/spec/values.csv"
    exit 2
}
set channel [open [lindex $argv 0] r]
set header [csv::split [gets $channel]]
if {$header ne {row where value unit netlist}} {
    puts stderr "table: unexpected header $header"
    exit 1
}

# READ VALUES
set rows {}
set places {}
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "table: $row at $where has no number"
        exit 1
    }
    if {$netlist ne "layout"} {
        puts stderr "table: $row at $where comes from the $netlist netlist, not the extracted layout"
        exit 1
    }
    if {[info exists values($row,$where)]} {
        puts stderr "table: $row at $where stands twice"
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
close $channel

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
