# The check of space beside wide lines, layout/wide_space.py, on boxes drawn here and on the generator's layout.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval layout_space_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable check [file join $bharal::root layout wide_space.py]
    variable scratch [bharal::test_folder layout_space]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file delete -force $scratch
    file mkdir $scratch
}

# A GDS of NAME in the scratch folder from boxes LAYER/DATATYPE:X1,Y1,X2,Y2 in um.
proc layout_space_test::boxes {name args} {
    variable cases
    variable scratch
    variable python
    set path [file join $scratch $name.gds]
    exec $python [file join $cases boxes.py] $path {*}$args
    return $path
}

# The check's exit code and its lines, each cut after the place and the run.
proc layout_space_test::run {path {environment {}}} {
    variable check
    variable python
    set code 0
    if {[catch {exec env {*}$environment $python $check $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(M\d\.[ef]: .*? um), against} $line -> head]} {
            lappend lines $head
        } elseif {[regexp {^wide_space: \S+: (\d+ violations .*|no violation .*)$} $line -> tail]} {
            lappend lines $tail
        } elseif {$line ne "child process exited abnormally"} {
            lappend lines $line
        }
    }
    return [list $code $lines]
}

# SPACE
test layout-space-1 {two wide Metal3 lines 0.22 um apart over 2 um: M3.e, which the kit's deck misses} -body {
    layout_space_test::run [layout_space_test::boxes both_wide 30/0:0,0,0.5,2 30/0:0.72,0,1.22,2]
} -result {1 {{M3.e: 0.220 um at (0.610, 1.000) over a run of 2.000 um} {1 violations of M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}}}

test layout-space-2 {0.23 um, just under the 0.24 um of M3.e, is a violation} -body {
    lindex [layout_space_test::run [layout_space_test::boxes space_023 30/0:0,0,0.5,2 30/0:0.73,0,1.23,2]] 1 0
} -result {M3.e: 0.230 um at (0.615, 1.000) over a run of 2.000 um}

test layout-space-3 {0.24 um passes} -body {
    layout_space_test::run [layout_space_test::boxes space_024 30/0:0,0,0.5,2 30/0:0.74,0,1.24,2]
} -result {0 {{no violation of M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}}}

# WIDTH
test layout-space-4 {two lines of 0.39 um, not wider than 0.39 um, may stand 0.22 um apart} -body {
    lindex [layout_space_test::run [layout_space_test::boxes width_039 30/0:0,0,0.39,2 30/0:0.61,0,1.0,2]] 0
} -result 0

test layout-space-5 {a line of 0.40 um left of one of 0.39 um is wide enough} -body {
    lindex [layout_space_test::run [layout_space_test::boxes wide_left 30/0:0,0,0.4,2 30/0:0.62,0,1.01,2]] 1 0
} -result {M3.e: 0.220 um at (0.510, 1.000) over a run of 2.000 um}

test layout-space-6 {and right of it} -body {
    lindex [layout_space_test::run [layout_space_test::boxes wide_right 30/0:0,0,0.39,2 30/0:0.61,0,1.01,2]] 1 0
} -result {M3.e: 0.220 um at (0.500, 1.000) over a run of 2.000 um}

# RUN
test layout-space-7 {a run of 1.0 um, not more, passes} -body {
    lindex [layout_space_test::run [layout_space_test::boxes run_1000 30/0:0,0,0.5,1 30/0:0.72,0,1.22,1]] 0
} -result 0

test layout-space-8 {a run of 1.001 um is a violation} -body {
    lindex [layout_space_test::run [layout_space_test::boxes run_1001 30/0:0,0,0.5,1.001 30/0:0.72,0,1.22,1.001]] 1 0
} -result {M3.e: 0.220 um at (0.610, 0.500) over a run of 1.001 um}

test layout-space-9 {only the wide part of a line counts in the run: a pad of 0.9 um on a narrow line passes} -body {
    lindex [layout_space_test::run [layout_space_test::boxes pad_09 \
        30/0:0,0,0.3,3 30/0:0,1,0.5,1.9 30/0:0.72,0,1.02,3]] 0
} -result 0

test layout-space-10 {and a pad of 1.1 um does not} -body {
    lindex [layout_space_test::run [layout_space_test::boxes pad_11 \
        30/0:0,0,0.3,3 30/0:0,1,0.5,2.1 30/0:0.72,0,1.02,3]] 1 0
} -result {M3.e: 0.220 um at (0.610, 1.550) over a run of 1.100 um}

test layout-space-11 {a notch between two wide arms of one shape} -body {
    lindex [layout_space_test::run [layout_space_test::boxes notch \
        30/0:0,0,0.5,2 30/0:0.72,0,1.22,2 30/0:0,-0.5,1.22,0]] 1 0
} -result {M3.e: 0.220 um at (0.610, 1.000) over a run of 2.000 um}

# LAYERS AND RULES
test layout-space-12 {each metal with its own rule: M1.e asks 0.22 um beside lines wider than 0.3 um} -body {
    lindex [layout_space_test::run [layout_space_test::boxes layers \
        8/0:0,0,0.31,2 8/0:0.52,0,0.83,2 10/0:0,10,0.5,12 10/0:0.72,10,1.22,12 \
        50/0:0,20,0.5,22 50/0:0.72,20,1.22,22 67/0:0,30,0.5,32 67/0:0.72,30,1.22,32]] 1
} -result {{M1.e: 0.210 um at (0.415, 1.000) over a run of 2.000 um} {M2.e: 0.220 um at (0.610, 11.000) over a run of 2.000 um} {M4.e: 0.220 um at (0.610, 21.000) over a run of 2.000 um} {M5.e: 0.220 um at (0.610, 31.000) over a run of 2.000 um} {4 violations of M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}}

test layout-space-13 {M3.f asks 0.6 um beside lines wider than 10 um over a run of more than 10 um: 0.59 um} -body {
    lindex [layout_space_test::run [layout_space_test::boxes wide_f_059 30/0:0,0,10.5,10.5 30/0:11.09,0,21.59,10.5]] 1 0
} -result {M3.f: 0.590 um at (10.795, 5.250) over a run of 10.500 um}

test layout-space-14 {and 0.6 um passes} -body {
    lindex [layout_space_test::run [layout_space_test::boxes wide_f_060 30/0:0,0,10.5,10.5 30/0:11.1,0,21.6,10.5]] 0
} -result 0

test layout-space-21 {lines of 10.0 um, not wider than 10 um, may stand 0.59 um apart} -body {
    layout_space_test::run [layout_space_test::boxes wide_f_1000 30/0:0,0,10,10.5 30/0:10.59,0,20.59,10.5]
} -result {0 {{no violation of M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}}}

test layout-space-22 {a line of 10.01 um beside one of 10.0 um is wide enough for M3.f} -body {
    lindex [layout_space_test::run [layout_space_test::boxes wide_f_1001 30/0:0,0,10.01,10.5 30/0:10.6,0,20.6,10.5]] 1 0
} -result {M3.f: 0.590 um at (10.305, 5.250) over a run of 10.500 um}

test layout-space-23 {a run of 10.0 um, not more, passes M3.f} -body {
    lindex [layout_space_test::run [layout_space_test::boxes run_f_1000 30/0:0,0,10.5,10 30/0:11.09,0,21.59,10]] 0
} -result 0

test layout-space-24 {a run of 10.001 um fails M3.f} -body {
    lindex [layout_space_test::run [layout_space_test::boxes run_f_1001 30/0:0,0,10.5,10.001 30/0:11.09,0,21.59,10.001]] 1 0
} -result {M3.f: 0.590 um at (10.795, 5.000) over a run of 10.001 um}

# INPUTS THAT CANNOT BE CHECKED
test layout-space-15 {a missing GDS fails} -body {
    layout_space_test::run [file join $layout_space_test::scratch absent.gds]
} -match glob -result {2 {{wide_space: */absent.gds: no such file}}}

test layout-space-16 {a file that is no layout fails} -body {
    set path [file join $layout_space_test::scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lindex [layout_space_test::run $path] 0
} -result 2

test layout-space-17 {a GDS with no shape on Metal1 to Metal5 fails} -body {
    layout_space_test::run [layout_space_test::boxes poly_only 5/0:0,0,1,1]
} -match glob -result {2 {{wide_space: */poly_only.gds: no shape on Metal1 to Metal5}}}

test layout-space-18 {a kit that is not on this machine fails} -body {
    set path [layout_space_test::boxes nokit 30/0:0,0,0.5,2]
    layout_space_test::run $path {PDK=nokit}
} -match glob -result {2 {{wide_space: cannot read the kit's rule values */nokit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json: *}}}

# A kit folder of our own, named nokit, holding TEXT as its rule values.
proc layout_space_test::kit {name text} {
    variable scratch
    set folder [file join $scratch $name nokit libs.tech klayout tech drc rule_decks]
    file mkdir $folder
    set channel [open [file join $folder sg13g2_tech_default.json] w]
    puts $channel $text
    close $channel
    return [file join $scratch $name]
}

test layout-space-27 {rule values that lack the run of Mn.e fail} -body {
    set root [layout_space_test::kit kit_short {{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0,
        "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0, "Mn_e": 0.24, "Mn_e_w": 0.39}}}]
    layout_space_test::run [layout_space_test::boxes kit_short 30/0:0,0,0.5,2] [list PDK_ROOT=$root PDK=nokit]
} -match glob -result {2 {{wide_space: the kit's rule values */sg13g2_tech_default.json lack Mn_e, Mn_e_w or Mn_e_cr}}}

test layout-space-28 {rule values that are not JSON fail} -body {
    set root [layout_space_test::kit kit_garbled "drc_rules = 0.24"]
    layout_space_test::run [layout_space_test::boxes kit_garbled 30/0:0,0,0.5,2] [list PDK_ROOT=$root PDK=nokit]
} -match glob -result {2 {{wide_space: cannot read the kit's rule values */sg13g2_tech_default.json: *}}}

test layout-space-25 {a GDS of two top cells fails} -body {
    layout_space_test::run [layout_space_test::boxes two_tops 30/0:0,0,0.5,2 cell:other 30/0:0,0,0.5,2]
} -match glob -result {2 {{wide_space: */two_tops.gds: 2 top cells, where one is checked}}}

test layout-space-26 {a close pair with a slanted side fails, since its run is not measured} -body {
    layout_space_test::run [layout_space_test::boxes slanted 30/0:0,0,0.5,2 30/0:0.72,0,1.5,0,1.5,2,0.74,2]
} -match glob -result {2 {{wide_space: M3.e: a slanted edge at * lies closer than 0.24 um to another, and its run is not measured}}}

# THE GENERATOR'S LAYOUT
# tests/cases/layout_space_0c24abb.tcl holds the sizes of commit 0c24abb, whose input pair has
# units narrow enough that the generator moves the outer jogs out from 0.1 um inside them. The
# planted bug moves them 0.01 um less far and accepts 0.21 um between them.
proc layout_space_test::drawn {name params patch} {
    variable scratch
    variable cases
    set generator [file join $scratch $name.tcl]
    file copy -force [file join $bharal::root layout tia.tcl] $generator
    if {$patch ne ""} {
        exec patch --batch --silent --no-backup-if-mismatch $generator [file join $cases $patch]
    }
    set gds [file join $scratch $name.gds]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env TIA_PARAMS=$params TIA_GDS=$gds \
        magic -dnull -noconsole -rcfile $rc $generator >& [file join $scratch $name.log] < /dev/null
    return $gds
}

test layout-space-19 {the generator keeps 0.24 um between the jogs of the sizes of 0c24abb} -body {
    lindex [layout_space_test::run [layout_space_test::drawn generator \
        [file join $layout_space_test::cases layout_space_0c24abb.tcl] ""]] 0
} -result 0

test layout-space-20 {the planted bug pair_jogs_close puts the pair's outer jogs 0.22 um apart} -body {
    layout_space_test::run [layout_space_test::drawn jogs_close \
        [file join $layout_space_test::cases layout_space_0c24abb.tcl] pair_jogs_close.patch]
} -result {1 {{M3.e: 0.220 um at (-2.880, 23.885) over a run of 1.590 um} {M3.e: 0.220 um at (-2.880, 27.565) over a run of 1.590 um} {M3.e: 0.220 um at (2.880, 23.885) over a run of 1.590 um} {M3.e: 0.220 um at (2.880, 27.565) over a run of 1.590 um} {4 violations of M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}}}

file delete -force $layout_space_test::scratch
cleanupTests
