package provide bharal 0.1

namespace eval bharal {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {params spice schematic tables crosscheck equations smallsignal values devices openloop size_tia predict} {
    source [file join [file dirname [info script]] $part.tcl]
}
