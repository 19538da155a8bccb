# Prints the prediction check's table, saved from bin/bharal predict tia, as one row per point with a column per figure.
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh reports/tia/predictions.tcl PREDICT_OUTPUT"
    exit 2
}
if {[catch {open [lindex $argv 0]} channel]} {
    puts stderr "predictions: $channel"
    exit 1
}
set text [read $channel]
close $channel

# READ THE CHECK'S TABLE
# Rows of the first table end at its first blank line. Every row must be met or missed with an error.
set labels {}
set points {}
set inside 0
foreach line [split $text \n] {
    if {[string match "| point | figure | predicted | simulated | error | result |" $line]} {
        set inside 1
        continue
    }
    if {!$inside || [string match "|---*" $line]} {
        continue
    }
    if {[string trim $line] eq ""} {
        break
    }
    set cells [lmap part [lrange [split $line |] 1 end-1] {string trim $part}]
    if {[llength $cells] != 6} {
        puts stderr "predictions: cannot read the row: $line"
        exit 1
    }
    lassign $cells point label predicted simulated error result
    if {$result ni {met miss} || $error eq ""} {
        puts stderr "predictions: $label at $point was not compared: $line"
        exit 1
    }
    if {$label ni $labels} {
        lappend labels $label
    }
    if {$point ni $points} {
        lappend points $point
    }
    set values($point,$label) "$predicted / $simulated ($error)"
}
if {[llength $points] == 0} {
    puts stderr "predictions: [lindex $argv 0] holds no table of the prediction check"
    exit 1
}

# ONE ROW PER POINT
puts "| point | [join $labels { | }] |"
puts "|---|[string repeat ---| [llength $labels]]"
foreach point $points {
    set row [list $point]
    foreach label $labels {
        if {![info exists values($point,$label)]} {
            puts stderr "predictions: no $label at $point"
            exit 1
        }
        lappend row $values($point,$label)
    }
    puts "| [join $row { | }] |"
}
