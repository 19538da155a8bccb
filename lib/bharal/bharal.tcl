package provide bharal 0.1

namespace eval bharal {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {params spice schematic tables crosscheck equations smallsignal values devices openloop size_tia size_search size_layout predict pulses jitter characterise} {
    source [file join [file dirname [info script]] $part.tcl]
}

# TEST FOLDERS
# The folder under build/tests that the tests of NAME write in. It carries the process id, so that
# two test runs side by side in one checkout keep apart.
proc bharal::test_folder {name} {
    variable root
    if {![string is wordchar -strict $name]} {
        error "bharal: test folder name \"$name\" is not one word"
    }
    return [file join $root build tests $name-[pid]]
}
