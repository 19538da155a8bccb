# Prints the half circuit's node totals from the sizer's C-only extraction beside those of signoff's extracted netlist of the same layout.
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require bharal

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh reports/tia/wiring_totals.tcl SIZER_EXTRACTION SIGNOFF_NETLIST"
    exit 2
}
lassign $argv ours theirs

# SIZER'S EXTRACTION
if {[catch {bharal::size::read_extraction $ours} extraction]} {
    puts stderr "wiring_totals: $extraction"
    exit 1
}
set sizer [bharal::size::fold [dict get $extraction capacitors]]

# SIGNOFF'S NETLIST
# Signoff names each piece of a net after Magic's name of the whole net, as net_X_Y__a_N_Mt3 or
# INP__label0xt3, so each piece goes back to its net by that name. Its wire resistors are left
# out, and every capacitor, to ground or between two pieces, is summed.
set names [dict create]
dict for {name net} [dict get $extraction nets] {
    dict set names [string trimright $net #] $name
}
if {[catch {open $theirs} channel]} {
    puts stderr "wiring_totals: $channel"
    exit 1
}
set capacitors {}
foreach line [split [read $channel] \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
        continue
    }
    set nets {}
    foreach piece [list $a $b] {
        if {[regexp {^([A-Z]+)__label} $piece -> port]} {
            lappend nets $port
        } elseif {[regexp {__(a_n?[0-9]+_n?[0-9]+)[tn][0-9]+$} $piece -> base] && [dict exists $names $base]} {
            lappend nets [dict get $names $base]
        } else {
            lappend nets other
        }
    }
    if {![string is double -strict $value]} {
        puts stderr "wiring_totals: $theirs has the capacitor line $line, whose value is not a number"
        exit 1
    }
    lappend capacitors [list {*}$nets $value]
}
close $channel
if {[llength $capacitors] == 0} {
    puts stderr "wiring_totals: $theirs holds no capacitor"
    exit 1
}
set signoff [bharal::size::fold $capacitors]

# TABLE
puts "| node of the half circuit | sizer's C-only extraction (fF) | signoff's extracted netlist (fF) |"
puts "|---|---|---|"
foreach node {in x y} {
    puts [format "| %s to ground | %.2f | %.2f |" $node [expr {[dict get $sizer ground $node] * 1e15}] [expr {[dict get $signoff ground $node] * 1e15}]]
}
foreach key [lsort -unique [concat [dict keys [dict get $sizer couplings]] [dict keys [dict get $signoff couplings]]]] {
    set values [lmap folded [list $sizer $signoff] {
        expr {[dict exists $folded couplings $key] ? [dict get $folded couplings $key] * 1e15 : 0.0}
    }]
    puts [format "| %s to %s | %.2f | %.2f |" {*}$key {*}$values]
}
