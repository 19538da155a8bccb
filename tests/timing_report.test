# The timing report's script on inputs that it must refuse before any run.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval timing_report_test {
    variable fixtures [file normalize [file join [file dirname [info script]] fixtures]]
    variable script [file join $bharal::root reports tia timing.tcl]
    variable folder [bharal::test_folder timing_report]
}

# SIGNOFF FOLDER
# A folder as signoff leaves it, from the fixtures: values.csv of a sign-off run with its 15 walk
# figures, 15 transimpedance figures and its jitter figure, one walk run's log at every point and
# the jitter run's log at tt, 27 C, each trimmed to its figures. EDIT is a string map on values.csv,
# DROP a figure left out of the walk log at ss, 85 C, and JITTER_EDIT a string map on the jitter log.
proc timing_report_test::signoff {name {edit {}} {drop ""} {jitter_edit {}}} {
    variable fixtures
    variable folder
    set root [file join $folder $name]
    file delete -force $root
    file mkdir [file join $root spec]
    set values [bharal::params::slurp [file join $fixtures timing_values.csv]]
    set edited [string map $edit $values]
    if {[llength $edit] > 0 && $edited eq $values} {
        error "the edit $edit leaves values.csv as it was"
    }
    set channel [open [file join $root spec values.csv] w]
    puts -nonewline $channel $edited
    close $channel
    set log [bharal::params::slurp [file join $fixtures timing_walk_tt_27.txt]]
    foreach corner {tt ff ss fs sf} {
        foreach temp {-40 27 85} {
            set run [file join $root spec walk ${corner}_temp_$temp]
            file mkdir $run
            set text $log
            if {$drop ne "" && "$corner $temp" eq "ss 85"} {
                regsub -line "^$drop = .*\n" $text {} text
            }
            set channel [open [file join $run run.log] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    set log [bharal::params::slurp [file join $fixtures timing_jitter_tt_27.txt]]
    set text [string map $jitter_edit $log]
    if {[llength $jitter_edit] > 0 && $text eq $log} {
        error "the edit $jitter_edit leaves the jitter log as it was"
    }
    set run [file join $root spec jitter tt_temp_27]
    file mkdir $run
    set channel [open [file join $run run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $root
}

proc timing_report_test::run {args} {
    variable script
    exec [info nameofexecutable] $script {*}$args 2>@1
}

test timing-report-1 {a folder without values.csv fails} -body {
    timing_report_test::run --signoff [file join $timing_report_test::folder nowhere]
} -returnCodes error -match glob -result {timing: cannot read *nowhere/spec/values.csv, run signoff run signoff/tia.toml first*}

test timing-report-2 {a garbled walk line fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff garbled {{walk_error,ss temp=85,327.958} {walk_error,ss temp=85,3x27.958}}]
} -returnCodes error -match glob -result {timing: cannot read the line "walk_error,ss temp=85,3x27.958,ps,layout"*}

test timing-report-3 {a walk figure from the schematic fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff schematic {{walk_error,tt temp=27,320.486,ps,layout} {walk_error,tt temp=27,320.486,ps,schematic}}]
} -returnCodes error -match glob -result {timing: cannot read the line "walk_error,tt temp=27,320.486,ps,schematic"*}

test timing-report-4 {a point without its walk fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff missing {{walk_error,ss temp=85,327.958,ps,layout} {}}]
} -returnCodes error -match glob -result {timing: *values.csv has no walk at ss, 85 C*}

test timing-report-5 {a walk log without a pulse's crossing fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff crossing {} cross_63u_ps]
} -returnCodes error -match glob -result {timing: *ss_temp_85/run.log prints no cross_63u_ps*}

test timing-report-jitter-1 {values.csv without the jitter fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff no_jitter {{jitter,tt temp=27,2.7083372552,ps,layout} {}}]
} -returnCodes error -match glob -result {timing: *values.csv holds 0 jitter lines, not one at tt, 27 C*}

test timing-report-jitter-2 {a jitter at another point fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_ss {{jitter,tt temp=27} {jitter,ss temp=27}}]
} -returnCodes error -match glob -result {timing: cannot read the line "jitter,ss temp=27,2.7083372552,ps,layout"*}

test timing-report-jitter-3 {a garbled jitter fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_garbled {{jitter,tt temp=27,2.7083372552} {jitter,tt temp=27,2.7O83372552}}]
} -returnCodes error -match glob -result {timing: cannot read the line "jitter,tt temp=27,2.7O83372552,ps,layout"*}

test timing-report-jitter-4 {a jitter log without its static rms fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_no_static {} {} {{static_mv = 7.6721413458e-01} {}}]
} -returnCodes error -match glob -result {timing: *jitter/tt_temp_27/run.log prints no static_mv*}

test timing-report-jitter-5 {a jitter log that differs from values.csv fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_differs {} {} {{jitter_ps = 2.7083372552e+00} {jitter_ps = 2.8083372552e+00}}]
} -returnCodes error -match glob -result {timing: *prints a jitter of 2.8083372552e+00 ps, not the 2.7083372552 ps of *values.csv*}

test timing-report-jitter-6 {two jitter lines fail} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_twice {{jitter,tt temp=27,2.7083372552,ps,layout} "jitter,tt temp=27,2.7083372552,ps,layout\njitter,tt temp=27,2.7083372552,ps,layout"}]
} -returnCodes error -match glob -result {timing: *values.csv holds 2 jitter lines, not one at tt, 27 C*}

test timing-report-jitter-7 {a garbled figure in the jitter log fails} -body {
    timing_report_test::run --signoff [timing_report_test::signoff jitter_log_garbled {} {} {{slope_mv_per_ps = 2.6749389119e-01} {slope_mv_per_ps = 2.67493x9119e-01}}]
} -returnCodes error -match glob -result {timing: *jitter/tt_temp_27/run.log prints no slope_mv_per_ps*}

test timing-report-6 {an unknown option fails with the usage} -body {
    timing_report_test::run --corner tt
} -returnCodes error -match glob -result {usage: tclsh reports/tia/timing.tcl ?--signoff DIR? ?--jobs N?*}

file delete -force $timing_report_test::folder
cleanupTests
