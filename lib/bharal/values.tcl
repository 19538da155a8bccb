# Reader of signoff's spec/values.csv.
package require csv

namespace eval bharal::values {
    variable header {row where value unit netlist}
}

# Returns the records {row where value unit netlist} in the file's order. Fails on another
# header, a line of other than five fields, a value that is not a number, and a row that
# stands twice at one place. Messages name the row and place, and the caller names the file.
proc bharal::values::read {path} {
    variable header
    set lines [split [string trimright [bharal::params::slurp $path] \n] \n]
    set found [csv::split [lindex $lines 0]]
    if {$found ne $header} {
        error "unexpected header $found"
    }
    set records {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "line $number has [llength $fields] fields, expected [llength $header]: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$row at $where has no number"
        }
        if {[dict exists $seen $row $where]} {
            error "$row at $where stands twice"
        }
        dict set seen $row $where 1
        lappend records $fields
    }
    return $records
}
