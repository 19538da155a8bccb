package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root reports tia table.tcl]

proc table {name} {
    global root script
    exec tclsh $script [file join $root tests cases $name] 2>@1
}

test report-1 {one row per corner, a column per figure, a gap where a figure is missing} -body {
    table values_good.csv
} -result {| corner, temperature | transimpedance (kOhm) | bandwidth (MHz) |
|---|---|---|
| tt temp=27 | 3.772 | 1195 |
| ff temp=85 | 3.416 | |}

test report-2 {columns in another order fail} -body {
    table values_bad_header.csv
} -returnCodes error -match glob -result {table: unexpected header*}

test report-3 {a missing value fails} -body {
    table values_no_number.csv
} -returnCodes error -match glob -result {table: transimpedance at tt temp=27 has no number*}

test report-4 {a row measured twice at one place fails} -body {
    table values_twice.csv
} -returnCodes error -match glob -result {table: transimpedance at tt temp=27 stands twice*}

test report-5 {a figure from the schematic fails} -body {
    table values_schematic.csv
} -returnCodes error -match glob -result {table: transimpedance at tt temp=27 comes from the schematic netlist*}

test report-6 {a missing file fails} -body {
    table no_such_values.csv
} -returnCodes error -match glob -result {*no_such_values.csv*}

test report-7 {a line of four fields fails} -body {
    table values_short_line.csv
} -returnCodes error -match glob -result {table: line 3 has 4 fields, expected 5*}

cleanupTests
