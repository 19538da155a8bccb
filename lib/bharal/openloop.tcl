# Open-loop copy of a TIA netlist, for benches/tia/openloop.sp.

namespace eval bharal::openloop {
    variable block tia
    variable instances {XRFP XRFN}
    variable inputs {INP INN}

    # By hand at 10 MHz, 1 H puts 63 MOhm across an input of near 20 kOhm and 1 F holds RF's cut end
    # within 16 nOhm of ground, so the loop is open to 0.03 %. At 1 MHz the inductor already leaks
    # 3 %, so the bench reads nothing below 10 MHz.
    variable inductance 1
    variable capacitance 1
}

# OPEN-LOOP NETLIST
# Writes a copy of the TIA netlist source to target in which each RF's end on INP or INN moves to a
# node of its own. A large inductor joins that node to the input, so the operating point stays the
# closed loop's, and a large capacitor holds it at AC ground, so RF still loads the output.
# Returns target.
proc bharal::openloop::netlist {source target} {
    variable block
    variable instances
    variable inputs
    variable inductance
    variable capacitance
    if {![file readable $source]} {
        error "openloop: cannot read the netlist $source"
    }
    set text [bharal::params::slurp $source]
    set lines [split [string trimright $text \n] \n]

    # FIND THE RF CALLS
    set inside 0
    set found 0
    set calls [dict create]
    set index -1
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $block]} {
            if {[incr found] > 1} {
                error "openloop: $source defines .subckt $block twice"
            }
            set inside 1
            set ports [string toupper [lrange $fields 2 end]]
            foreach port [list {*}$inputs VSS] {
                if {$port ni $ports} {
                    error "openloop: .subckt $block in $source has no port $port"
                }
            }
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase XRF* $keyword]} {
            set name [string toupper [lindex $fields 0]]
            if {[dict exists $calls $name]} {
                error "openloop: $name stands twice in $source"
            }
            dict set calls $name $index
        }
    }
    if {!$found} {
        error "openloop: $source has no .subckt $block"
    }
    if {[lsort [dict keys $calls]] ne [lsort $instances]} {
        error "openloop: $source has the RF calls {[dict keys $calls]} in $block, expected [join $instances { and }]"
    }

    # MOVE EACH INPUT END
    set added [dict create]
    set used {}
    foreach name $instances {
        set index [dict get $calls $name]
        set line [lindex $lines $index]
        if {![regexp {^(\s*\S+\s+)(\S+)(\s+)(\S+)(\s+\S+.*)$} $line -> head first gap second tail]} {
            error "openloop: $name in $source is not a call with two ends and a subcircuit: $line"
        }
        set firstOnInput [expr {[string toupper $first] in $inputs}]
        set secondOnInput [expr {[string toupper $second] in $inputs}]
        if {!$firstOnInput && !$secondOnInput} {
            error "openloop: $name in $source has no end on [join $inputs { or }]: $line"
        }
        if {$firstOnInput && $secondOnInput} {
            error "openloop: $name in $source has both ends on the inputs: $line"
        }
        set input [expr {$firstOnInput ? $first : $second}]
        if {[string toupper $input] in $used} {
            error "openloop: [join $instances { and }] in $source both end on [string toupper $input]"
        }
        lappend used [string toupper $input]

        set node [string range $name 1 end]_OPEN
        foreach word [list $node L$node C$node] {
            if {[regexp -nocase "\\m$word\\M" $text]} {
                error "openloop: $source already holds the name $word"
            }
        }
        if {$firstOnInput} {
            set moved $head$node$gap$second$tail
        } else {
            set moved $head$first$gap$node$tail
        }
        dict set added $index [list $moved "L$node $node $input $inductance" "C$node $node VSS $capacitance"]
    }

    # WRITE THE COPY
    set copy [list "* Open-loop copy of $source, written by bharal::openloop::netlist."]
    set index -1
    foreach line $lines {
        incr index
        if {[dict exists $added $index]} {
            lappend copy {*}[dict get $added $index]
        } else {
            lappend copy $line
        }
    }
    file mkdir [file dirname $target]
    set channel [open $target.new w]
    puts $channel [join $copy \n]
    close $channel
    file rename -force $target.new $target
    return $target
}
