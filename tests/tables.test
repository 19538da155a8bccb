# The gm/ID table driver's deck and reader, the table reader and the lookup, without ngspice.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval tables_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable scratch [bharal::test_folder tables]
    variable short [file join $cases tables_short_tt.tsv]
    variable table [bharal::tables::load $short]
}

proc tables_test::load {name} {
    variable cases
    return [bharal::tables::load [file join $cases $name]]
}

proc tables_test::lookup {args} {
    variable table
    return [bharal::tables::lookup $table {*}$args]
}

# A row of the short table, as the file writes it.
proc tables_test::row {device temp length vgs vds vsb} {
    variable short
    set header {}
    foreach line [split [bharal::params::slurp $short] \n] {
        if {[string match "#*" $line] || $line eq ""} continue
        set fields [split $line \t]
        if {[llength $header] == 0} {
            set header $fields
            continue
        }
        lassign $fields corner rowTemp rowDevice width rowLength rowVgs rowVds rowVsb
        if {$rowDevice eq $device && $rowTemp == $temp && $rowLength == $length && $rowVgs == $vgs
                && $rowVds == $vds && $rowVsb == $vsb} {
            set row [dict create]
            foreach column $header field $fields {
                dict set row $column $field
            }
            return $row
        }
    }
    error "no row for $device $temp $length $vgs $vds $vsb"
}

proc tables_test::near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch tables_near tables_test::near

set nmos {-device sg13_lv_nmos -temp 27 -vds 0.6 -vsb 0}

# DECK
test tables-deck-1 {the deck reads the corner's model section once and nothing else of the kit} -body {
    set deck [bharal::tables::deck ss $bharal::tables::grid]
    lsearch -all -inline -regexp [split $deck \n] {^\.(lib|include|inc)}
} -result {{.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss}}

test tables-deck-2 {each length of each device once, 2 um in one finger, drain gate source bulk} -body {
    set deck [bharal::tables::deck tt $bharal::tables::grid]
    set devices [lsearch -all -inline -regexp [split $deck \n] {^x_}]
    list [llength $devices] [lindex $devices 0] [lindex $devices end]
} -result {12 {x_n_1 d_n_1 g_n_1 0 bulk_n sg13_lv_nmos w=2u l=0.13u ng=1} {x_p_6 d_p_6 g_p_6 0 bulk_p sg13_lv_pmos w=2u l=1.0u ng=1}}

test tables-deck-3 {the lengths in deck order} -body {
    set deck [bharal::tables::deck tt $bharal::tables::grid]
    lmap line [lsearch -all -inline -regexp [split $deck \n] {^x_n_}] {lindex [regexp -inline {l=(\S+)u} $line] 1}
} -result {0.13 0.18 0.26 0.36 0.5 1.0}

test tables-deck-4 {the gate is driven at 0 degrees and the drain at 90 degrees, through sources of its own} -body {
    set deck [split [bharal::tables::deck tt $bharal::tables::grid] \n]
    list [lsearch -inline $deck {vg_n_1 *}] [lsearch -inline $deck {vd_n_1 *}] [lsearch -inline $deck {vd_p_3 *}]
} -result {{vg_n_1 g_n_1 gate_n dc 0 ac 1} {vd_n_1 d_n_1 drain_n dc 0 ac 1 90} {vd_p_3 d_p_3 drain_p dc 0 ac 1 90}}

test tables-deck-5 {PMOS nodes follow the NMOS bias with the signs turned} -body {
    set deck [split [bharal::tables::deck tt $bharal::tables::grid] \n]
    list [lsearch -all -inline $deck {E*}] [lsearch -inline $deck {alter VB *}]
} -result {{{EG gate_p 0 gate_n 0 -1} {ED drain_p 0 drain_n 0 -1} {EB bulk_p 0 bulk_n 0 -1}} {alter VB dc = -$vsb}}

test tables-deck-6 {the sweeps cover the grid} -body {
    set deck [split [bharal::tables::deck tt $bharal::tables::grid] \n]
    set vgs [lsearch -inline $deck {foreach vgs *}]
    list [lsearch -inline $deck {foreach celsius *}] [lsearch -inline $deck {foreach vsb *}] \
        [lsearch -inline $deck {foreach vds *}] [llength $vgs] [lindex $vgs 2] [lindex $vgs 3] [lindex $vgs end] \
        [lsearch -inline $deck {dc *}] [lsearch -inline $deck {ac *}]
} -result {{foreach celsius -40 27 85} {foreach vsb 0 0.3} {foreach vds 0.3 0.6 0.9} 51 0 0.025 1.2 {dc VG 0 1.2 0.025 VD 0.3 0.9 0.3} {ac lin 3 10e6 20000000.0}}

test tables-deck-7 {the temperature loop does not use the name temp, which would set the option} -body {
    set deck [split [bharal::tables::deck tt $bharal::tables::grid] \n]
    list [lsearch -inline $deck {option temp*}] [lsearch -all -inline -regexp $deck {foreach temp }]
} -result {{option temp = $celsius} {}}

test tables-deck-8 {the baseline deck has the nested dc sweep and no ac runs} -body {
    set deck [split [bharal::tables::deck tt $bharal::tables::grid 1] \n]
    list [llength [lsearch -all $deck {dc *}]] [llength [lsearch -all $deck {ac *}]]
} -result {1 0}

test tables-deck-9 {an unknown corner fails} -body {
    bharal::tables::deck nocorner $bharal::tables::grid
} -returnCodes error -result {tables: unknown corner nocorner, expected one of tt ff ss fs sf}

test tables-deck-10 {a written deck reads back unchanged} -body {
    file mkdir $tables_test::scratch
    set path [file join $tables_test::scratch deck.sp]
    set deck [bharal::tables::deck fs $bharal::tables::grid]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    expr {[bharal::params::slurp $path] eq $deck}
} -result 1

# GRID
test tables-grid-1 {a VGS step that does not divide 1.2 V fails} -body {
    bharal::tables::check_grid [dict replace $bharal::tables::grid vgs_step 0.07]
} -returnCodes error -result {tables: the VGS step 0.07 does not divide 1.2 V}

test tables-grid-2 {a length that is not a number fails} -body {
    bharal::tables::check_grid [dict replace $bharal::tables::grid lengths {0.13 0.5u}]
} -returnCodes error -result {tables: lengths value 0.5u is not a number}

test tables-grid-2.1 {VDS values in uneven steps fail} -body {
    bharal::tables::check_grid [dict replace $bharal::tables::grid vds {0.3 0.6 1.0}]
} -returnCodes error -result {tables: the VDS values 0.3, 0.6, 1.0 do not rise in even steps}

test tables-grid-3 {the grid has 49 VGS points from 0 to 1.2 V} -body {
    set values [bharal::tables::vgs_values $bharal::tables::grid]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values 24] [lindex $values end]
} -result {49 0 0.025 0.6 1.2}

# READING A RUN
# A run folder written here with chosen values: one length, 27 C, VSB 0, VDS 0.6 and VGS 0, 0.6, 1.2.
# At VGS 0.6 the NMOS has ID 40 uA, gm 0.4 mS, gds 20 uS, cgg 3.2 fF, cgd 1.2 fF and cdd 1.9 fF. The ac
# currents are those the deck's sources carry at 10, 15 and 20 MHz: the gate source -w cgd - j w cgg,
# the drain source w cdd - gm in its real part. By hand, gm/ID = 10, gm/gds = 20, ID/W = 20 uA/um and
# fT = 0.4 mS/(2 pi 3.2 fF) = 19.894 GHz.
namespace eval tables_test {
    variable runOptions [dict replace $bharal::tables::grid lengths 0.13 temps 27 vsb 0 vds 0.6 vgs_step 0.6]
    variable runValues {
        sg13_lv_nmos {
            {2e-11 5e-10 4e-11 1e-10 0.45 2.5e-15 1.2e-15 1.9e-15}
            {4e-5 4e-4 2e-5 5e-5 0.45 3.2e-15 1.2e-15 1.9e-15}
            {7.5e-4 1.6e-3 1e-4 2e-4 0.45 3.8e-15 1.2e-15 1.9e-15}
        }
        sg13_lv_pmos {
            {3e-11 8e-10 3e-11 2e-10 0.42 2.1e-15 0.9e-15 1.6e-15}
            {1.7e-5 1.8e-4 1.2e-5 2.4e-5 0.42 2.7e-15 0.9e-15 1.6e-15}
            {3e-4 7e-4 5e-5 9e-5 0.42 3.1e-15 0.9e-15 1.6e-15}
        }
    }
}

# VALUES replaces the chosen values where given, EDIT maps text in a file or cuts it to some lines.
proc tables_test::write_run {name {edit {}} {values {}}} {
    variable scratch
    variable runValues
    set chosen [dict merge $runValues $values]
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set pi [expr {acos(-1)}]
    set dc {}
    set ac {}
    foreach vgs {0 0.6 1.2} index {0 1 2} {
        set dcRow [list $vgs]
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            lappend dcRow {*}[lrange [lindex [dict get $chosen $device] $index] 0 4]
        }
        lappend dc [join $dcRow "  "]
        foreach factor {1 1.5 2} {
            set omega [expr {2 * $pi * 1e7 * $factor}]
            set acRow [list [expr {1e7 * $factor}]]
            foreach device {sg13_lv_nmos sg13_lv_pmos} {
                lassign [lindex [dict get $chosen $device] $index] id gm gds gmb vth cgg cgd cdd
                lappend acRow [expr {-$omega * $cgd}] [expr {-$omega * $cgg}] [expr {$omega * $cdd - $gm}] 0
            }
            lappend ac [join $acRow "  "]
        }
    }
    foreach {file lines} [list dc_27_0.txt $dc ac_27_0.txt $ac] {
        if {[dict exists $edit $file:lines]} {
            set lines [lrange $lines 0 [dict get $edit $file:lines]-1]
        }
        set text [join $lines \n]\n
        if {[dict exists $edit $file]} {
            set text [string map [dict get $edit $file] $text]
        }
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc tables_test::read_run {name {edit {}} {values {}}} {
    variable runOptions
    set folder [tables_test::write_run $name $edit $values]
    return [bharal::tables::rows $folder tt $runOptions]
}

test tables-run-1 {rows come out per VGS, then device, then length} -body {
    lmap row [tables_test::read_run good] {lrange $row 0 7}
} -result {{tt 27 sg13_lv_nmos 2 0.13 0 0.6 0} {tt 27 sg13_lv_pmos 2 0.13 0 0.6 0} {tt 27 sg13_lv_nmos 2 0.13 0.6 0.6 0} {tt 27 sg13_lv_pmos 2 0.13 0.6 0.6 0} {tt 27 sg13_lv_nmos 2 0.13 1.2 0.6 0} {tt 27 sg13_lv_pmos 2 0.13 1.2 0.6 0}}

test tables-run-2 {the NMOS at VGS 0.6 against the hand figures} -body {
    set row [lindex [tables_test::read_run good] 2]
    lmap value [lrange $row 8 end] {format %.5g $value}
} -result {4e-05 0.0004 2e-05 5e-05 3.2e-15 1.2e-15 1.9e-15 1.9894e+10 10 20 2e-05 0.45}

test tables-run-3 {the PMOS capacitances do not mix with the NMOS ones} -body {
    set row [lindex [tables_test::read_run good] 3]
    lmap value [lrange $row 12 14] {format %.5g $value}
} -result {2.7e-15 9e-16 1.6e-15}

test tables-run-4 {a dc row that lost a value fails} -body {
    tables_test::read_run short_dc {dc_27_0.txt {"\n1.2  " "\n"}}
} -returnCodes error -match glob -result {tables: */dc_27_0.txt line 3 has 10 values, expected 11}

test tables-run-4.1 {an ac row broken over two lines fails} -body {
    tables_test::read_run short_ac {ac_27_0.txt {"20000000.0  " "\n"}}
} -returnCodes error -match glob -result {tables: */ac_27_0.txt line 3 has 0 values, expected 9}

test tables-run-4.2 {a dc file one row short fails} -body {
    tables_test::read_run two_rows {dc_27_0.txt:lines 2}
} -returnCodes error -match glob -result {tables: */dc_27_0.txt has 2 rows, expected 3}

test tables-run-5 {a value that is not a number fails} -body {
    tables_test::read_run nan {ac_27_0.txt {"20000000.0  " "nan  "}}
} -returnCodes error -match glob -result {tables: */ac_27_0.txt line 3 holds nan, which is not a number}

test tables-run-6 {a dc row off its VGS fails} -body {
    tables_test::read_run shifted {dc_27_0.txt {"0.6  " "0.625  "}}
} -returnCodes error -match glob -result {tables: */dc_27_0.txt row 2 is at VGS 0.625, expected 0.6}

test tables-run-7 {an ac row at another frequency fails} -body {
    tables_test::read_run frequency {ac_27_0.txt {"15000000.0  " "14000000.0  "}}
} -returnCodes error -match glob -result {tables: */ac_27_0.txt has a row at 14000000.0 Hz, expected 15000000.0}

test tables-run-8 {a dc gm that the ac run does not show fails} -body {
    tables_test::read_run gm {dc_27_0.txt {"4e-4  " "4.05e-4  "}}
} -returnCodes error -match glob -result {tables: the ac gm * and the dc gm 4.05e-4 disagree at corner tt, 27 C, sg13_lv_nmos L 0.13, VGS 0.6, VDS 0.6, VSB 0}

test tables-run-8.1 {a dc gm just inside 1 % of the ac gm passes} -body {
    set row [lindex [tables_test::read_run gm_inside {dc_27_0.txt {"4e-4  " "4.039e-4  "}}] 2]
    lindex $row 9
} -result 4.039e-4

test tables-run-8.2 {a cgd that comes out negative fails} -body {
    set values [dict get $tables_test::runValues sg13_lv_pmos]
    lset values 1 6 -0.9e-15
    tables_test::read_run negative [dict create] [dict create sg13_lv_pmos $values]
} -returnCodes error -match glob -result {tables: ID *, gds *, cgg *, cgd -9e-16 and cdd * are not all positive at corner tt, 27 C, sg13_lv_pmos L 0.13, VGS 0.6, VDS 0.6, VSB 0}

test tables-run-8.3 {an ID of zero fails} -body {
    set values [dict get $tables_test::runValues sg13_lv_nmos]
    lset values 0 0 0
    tables_test::read_run zero [dict create] [dict create sg13_lv_nmos $values]
} -returnCodes error -match glob -result {tables: ID 0, * are not all positive at corner tt, 27 C, sg13_lv_nmos L 0.13, VGS 0, VDS 0.6, VSB 0}

test tables-run-9 {a missing file fails} -body {
    variable runOptions
    set folder [tables_test::write_run missing]
    file delete [file join $folder ac_27_0.txt]
    bharal::tables::rows $folder tt $tables_test::runOptions
} -returnCodes error -match glob -result {tables: ngspice wrote no */ac_27_0.txt}

# LOG OF A RUN
test tables-log-1 {a run log with an unexpected line fails} -body {
    set folder [tables_test::write_run log]
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: bharal gm/id tables, corner tt"
    puts $channel "Warning: singular matrix:  check node d_n_1"
    close $channel
    close [open [file join $folder run.err] w]
    bharal::tables::check_log $folder
} -returnCodes error -match glob -result {tables: an unexpected line "Warning: singular matrix:  check node d_n_1" in */run.log}

test tables-log-2 {a missing run log fails} -body {
    set folder [tables_test::write_run log_missing]
    close [open [file join $folder run.err] w]
    bharal::tables::check_log $folder
} -returnCodes error -match glob -result {*run.log*}

# COMMAND LINE
test tables-command-1 {a job count of 0 fails before any run} -body {
    bharal::tables::main --jobs 0
} -returnCodes error -result {tables: --jobs 0 is not a whole number of at least 1}

test tables-command-2 {an unknown option fails before any run} -body {
    bharal::tables::main --corners tt
} -returnCodes error -match glob -result {usage: bharal tables *}

test tables-command-3 {a VGS step that does not divide 1.2 V fails before any run} -body {
    bharal::tables::main --corner tt --vgs-step 0.07
} -returnCodes error -result {tables: the VGS step 0.07 does not divide 1.2 V}

# LOADING A TABLE
test tables-load-1 {the short table loads with its corner and width} -body {
    list [dict get $tables_test::table corner] [dict get $tables_test::table width] [dict size [dict get $tables_test::table curves]]
} -result {tt 2 24}

test tables-load-2 {a missing table fails} -body {
    tables_test::load tables_absent.tsv
} -returnCodes error -match glob -result {tables: cannot read the table */tables_absent.tsv}

test tables-load-3 {a row that lost a field fails and names its line} -body {
    tables_test::load tables_garbled.tsv
} -returnCodes error -match glob -result {tables: */tables_garbled.tsv line 8 is garbled: 19 fields where the header has 20}

test tables-load-4 {a field that is not a number fails} -body {
    tables_test::load tables_not_number.tsv
} -returnCodes error -match glob -result {tables: */tables_not_number.tsv line 7 is garbled: gm is "4.5e-1O", not a number}

test tables-load-5 {a missing column fails and names it} -body {
    tables_test::load tables_no_cgd.tsv
} -returnCodes error -match glob -result {tables: */tables_no_cgd.tsv has no column cgd}

test tables-load-6 {a table of another kit fails} -body {
    tables_test::load tables_nokit.tsv
} -returnCodes error -match glob -result {tables: */tables_nokit.tsv is a table of kit nokit, not ihp-sg13g2}

test tables-load-7 {a row of another corner fails} -body {
    tables_test::load tables_other_corner.tsv
} -returnCodes error -match glob -result {tables: */tables_other_corner.tsv line 9 is of corner ss, the file of corner tt}

test tables-load-8 {a comment line below the header fails} -body {
    tables_test::load tables_late_comment.tsv
} -returnCodes error -match glob -result {tables: */tables_late_comment.tsv line 8 is garbled: 1 fields where the header has 20}

test tables-load-9 {a VGS given twice on one curve fails} -body {
    set lines [split [string trimright [bharal::params::slurp $tables_test::short] \n] \n]
    file mkdir $tables_test::scratch
    set path [file join $tables_test::scratch repeated_tt.tsv]
    set channel [open $path w]
    puts $channel [join [concat $lines [lrange $lines 5 5]] \n]
    close $channel
    bharal::tables::load $path
} -returnCodes error -match glob -result {tables: * repeats VGS 0 for sg13_lv_nmos at L 0.13}

# Writes the short table's lines, passed through the command EDIT, to the scratch folder as NAME.
# The lines are four comment lines, the header and then the rows.
proc tables_test::variant {name edit} {
    variable short
    variable scratch
    set lines [split [string trimright [bharal::params::slurp $short] \n] \n]
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join [{*}$edit $lines] \n]
    close $channel
    return $path
}

# Sets field POSITION of row ROW, counted from 0 below the header.
proc tables_test::field {lines row position value} {
    set index [expr {5 + $row}]
    return [lreplace $lines $index $index [join [lreplace [split [lindex $lines $index] \t] $position $position $value] \t]]
}

test tables-load-10 {a curve with one VGS point fails} -body {
    bharal::tables::load [tables_test::variant single_tt.tsv {apply {{lines} {lrange $lines 0 5}}}]
} -returnCodes error -match glob -result {tables: * has a single VGS point for sg13_lv_nmos at L 0.13}

test tables-load-11 {rows of two widths fail and name the widths in the order of the curves, in both orders} -body {
    set wide {apply {{lines} {
        concat [lrange $lines 0 304] [lmap line [lrange $lines 305 end] {join [lreplace [split $line \t] 3 3 3] \t}]
    }}}
    set forward [tables_test::variant widths_tt.tsv $wide]
    set backward [tables_test::variant widths_reversed_tt.tsv [list apply {{wide lines} {
        set lines [{*}$wide $lines]
        concat [lrange $lines 0 4] [lreverse [lrange $lines 5 end]]
    }} $wide]]
    lmap path [list $forward $backward] {catch {bharal::tables::load $path} message; lrange $message end-2 end}
} -result {{widths 2, 3} {widths 3, 2}}

# TEMPERATURES
test tables-load-12 {a temperature that is a word fails at load and names its line} -body {
    bharal::tables::load [tables_test::variant warm_tt.tsv {apply {{lines} {tables_test::field $lines 3 1 warm}}}]
} -returnCodes error -match glob -result {tables: */warm_tt.tsv line 9 is garbled: temp is "warm", not a number}

# Every row at 27 C takes the temperature, so that its curves keep all their points.
test tables-load-13 {a temperature just inside 1e300 loads, and one at 1e300, not finite, empty or with its unit fails and names its line} -body {
    lmap temp {9.9e299 1e300 -1e300 NaN Inf {} {27 C}} {
        set path [tables_test::variant temp_tt.tsv [list apply {{temp lines} {
            lmap line $lines {string map [list tt\t27\t tt\t$temp\t] $line}
        }} $temp]]
        if {[catch {bharal::tables::load $path} result]} {
            string range $result [string first line $result] end
        } else {
            dict get $result grids sg13_lv_nmos
        }
    }
} -result {{85 9.9e299} {line 6 is garbled: temp is "1e300", not a number} {line 6 is garbled: temp is "-1e300", not a number} {line 6 is garbled: temp is "NaN", not a number} {line 6 is garbled: temp is "Inf", not a number} {line 6 is garbled: temp is "", not a number} {line 6 is garbled: temp is "27 C", not a number}}

# The blank line sends the rows through the row by row checks.
test tables-load-14 {temperatures other than the grid's load, through the pattern and row by row, with the same curves} -body {
    set shift {apply {{lines} {
        concat [lrange $lines 0 4] [lmap line [lrange $lines 5 end] {
            set fields [split $line \t]
            join [lreplace $fields 1 1 [dict get {27 30 85 88} [lindex $fields 1]]] \t
        }]
    }}}
    set plain [bharal::tables::load [tables_test::variant shifted_tt.tsv $shift]]
    set blank [bharal::tables::load [tables_test::variant shifted_blank_tt.tsv [list apply {{shift lines} {
        linsert [{*}$shift $lines] 7 ""
    }} $shift]]]
    set curves [dict get $tables_test::table curves]
    list [dict get $plain grids sg13_lv_pmos] [expr {[dict get $blank curves] eq [dict get $plain curves]}] \
        [expr {[dict values [dict get $plain curves]] eq [dict values $curves]}] \
        [expr {[dict get $plain curves {sg13_lv_nmos 88 0.6 0.3}] eq [dict get $curves {sg13_lv_nmos 85 0.6 0.3}]}]
} -result {{30 88} 1 1 1}

# VDS AND VSB OF A TABLE
test tables-load-15 {the loaded table holds its VDS and VSB values over all curves, sorted, in both row orders} -body {
    set reversed [bharal::tables::load [tables_test::variant reversed_rows_tt.tsv {apply {{lines} {
        concat [lrange $lines 0 4] [lreverse [lrange $lines 5 end]]
    }}}]]
    set partly [bharal::tables::load [tables_test::variant nmos_without_0.6_tt.tsv {apply {{lines} {
        lsearch -all -inline -not $lines "tt\t*\tsg13_lv_nmos\t*\t0.6\t*"
    }}}]]
    set none [bharal::tables::load [tables_test::variant without_0.6_tt.tsv {apply {{lines} {
        lsearch -all -inline -not $lines "tt\t*\t*\t*\t*\t*\t0.6\t*"
    }}}]]
    lmap table [list $tables_test::table $reversed $partly $none] {
        list [dict get $table vds] [dict get $table vsb]
    }
} -result {{{0.3 0.6 0.9} {0 0.3}} {{0.3 0.6 0.9} {0 0.3}} {{0.3 0.6 0.9} {0 0.3}} {{0.3 0.9} {0 0.3}}}

# READING ROWS
# Rows as `write` makes them are read through one pattern. Any other form goes through the row by
# row checks, which must give the same table.
test tables-rows-1 {the pattern matches every row of the short table} -body {
    set lines [split [bharal::params::slurp $tables_test::short] \n]
    regexp [bharal::tables::plain_pattern tt 2] [join [lrange $lines 5 end] \n]
} -result 1

test tables-rows-2 {columns in another order, blank lines, a missing last newline and CR LF ends give the same curves} -body {
    set swapped [tables_test::variant swapped_tt.tsv {apply {{lines} {
        concat [lrange $lines 0 3] [lmap line [lrange $lines 4 end] {
            set fields [split $line \t]
            join [concat [lrange $fields end end] [lrange $fields 1 end-1] [lrange $fields 0 0]] \t
        }]
    }}}]
    set blank [tables_test::variant blank_tt.tsv {apply {{lines} {linsert $lines 7 "" ""}}}]
    set text [bharal::params::slurp $tables_test::short]
    set unended [file join $tables_test::scratch unended_tt.tsv]
    set channel [open $unended w]
    puts -nonewline $channel [string trimright $text \n]
    close $channel
    set crlf [file join $tables_test::scratch crlf_tt.tsv]
    set channel [open $crlf w]
    fconfigure $channel -translation crlf
    puts -nonewline $channel $text
    close $channel
    set expected [dict get $tables_test::table curves]
    lmap path [list $swapped $blank $unended $crlf] {expr {[dict get [bharal::tables::load $path] curves] eq $expected}}
} -result {1 1 1 1}

# The pattern takes up to 20 digits before the point and two in the exponent, and for ID and
# ID/W up to 20 zeros after the point before a digit that is not zero, and no minus sign.
test tables-rows-3 {the pattern's bounds, each just inside and just past} -body {
    set pattern [bharal::tables::plain_pattern tt 2]
    set row [split [lindex [split [bharal::params::slurp $tables_test::short] \n] 5] \t]
    set result {}
    foreach {position inside past} [list \
            9 [string repeat 9 20] 1[string repeat 0 20] \
            9 1e-99 1e-100 \
            8 0.[string repeat 0 20]1 0.[string repeat 0 21]1 \
            18 1e-99 0.0 \
            8 +2e-11 -2e-11] {
        foreach value [list $inside $past] {
            lappend result [regexp $pattern [join [lreplace $row $position $position $value] \t]\n]
        }
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0}

test tables-rows-4 {numbers just past the pattern's bounds still load as written} -body {
    set path [tables_test::variant bounds_tt.tsv {apply {{lines} {
        set lines [tables_test::field $lines 0 8 0.[string repeat 0 21]1]
        set lines [tables_test::field $lines 0 9 1[string repeat 0 20]]
        tables_test::field $lines 0 10 1e-100
    }}}]
    lrange [lindex [dict get [bharal::tables::load $path] curves {sg13_lv_nmos 27 0.3 0} 0.13] 0] 0 3
} -result [list 0 0.[string repeat 0 21]1 1[string repeat 0 20] 1e-100]

test tables-rows-5 {a number too large for a double, an ID that rounds to zero and NaN fail and name their line} -body {
    set result {}
    foreach {name position value} [list huge 9 1[string repeat 0 400] tiny 8 0.[string repeat 0 400]1 nan 13 NaN] {
        set path [tables_test::variant ${name}_tt.tsv [list apply {{position value lines} {
            tables_test::field $lines 1 $position $value
        }} $position $value]]
        catch {bharal::tables::load $path} message
        lappend result [string range $message [string first line $message] end]
    }
    set result
} -match glob -result {{line 7 is garbled: gm is "10000*", not a number} {line 7 has ID 0.000*1, not positive} {line 7 is garbled: cgd is "NaN", not a number}}

test tables-rows-6 {a corner named with a dot matches only itself} -body {
    bharal::tables::load [tables_test::variant dot_tt.tsv {apply {{lines} {
        lmap line $lines {string map {"# corner: tt" "# corner: t.t" tt\t tat\t} $line}
    }}}]
} -returnCodes error -match glob -result {tables: */dot_tt.tsv line 6 is of corner tat, the file of corner t.t}

# LOOKUP ON THE GRID
test tables-lookup-1 {a grid point returns its own row} -body {
    set row [tables_test::row sg13_lv_nmos 27 0.13 0.6 0.6 0]
    set found [tables_test::lookup {*}$nmos -l 0.13 -vgs 0.6]
    lmap column {ID gm gds gmb cgg cgd cdd fT gm/ID gm/gds ID/W vth} {
        expr {abs([dict get $found $column] - [dict get $row $column]) <= 1e-12 * abs([dict get $row $column])}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test tables-lookup-2 {the result names its point} -body {
    dict remove [tables_test::lookup {*}$nmos -l 0.13 -vgs 0.6] ID gm gds gmb cgg cgd cdd fT gm/ID gm/gds ID/W vth
} -result {corner tt temp 27 device sg13_lv_nmos W 2 L 0.13 VDS 0.6 VSB 0 VGS 0.6}

# Between VGS 0.6 and 0.7 at L 0.13: ID 42.22131 and 100.1246 uA, so the geometric mean is 65.0184 uA.
# cgg 3.214322 and 3.358165 fF, so the arithmetic mean is 3.2862435 fF.
test tables-lookup-3 {midway in VGS the current is the geometric mean, a capacitance the plain one} -body {
    set found [tables_test::lookup {*}$nmos -l 0.13 -vgs 0.65]
    list [format %.6g [dict get $found ID]] [format %.6g [dict get $found cgg]]
} -result {6.50184e-05 3.28624e-15}

test tables-lookup-4 {midway in L the values are the means of the two lengths} -body {
    set low [tables_test::row sg13_lv_nmos 27 0.13 0.6 0.6 0]
    set high [tables_test::row sg13_lv_nmos 27 0.5 0.6 0.6 0]
    set found [tables_test::lookup {*}$nmos -l 0.315 -vgs 0.6]
    list [expr {abs([dict get $found cgg] - ([dict get $low cgg] + [dict get $high cgg]) / 2) < 1e-21}] \
        [expr {abs([dict get $found ID] - sqrt([dict get $low ID] * [dict get $high ID])) < 1e-12}]
} -result {1 1}

test tables-lookup-5 {a gm/ID on the grid finds its VGS} -body {
    set row [tables_test::row sg13_lv_nmos 27 0.13 0.6 0.6 0]
    dict get [tables_test::lookup {*}$nmos -l 0.13 -gmid [dict get $row gm/ID]] VGS
} -match tables_near -result {0.6 1e-9}

test tables-lookup-6 {a gm/ID lookup returns that gm/ID} -body {
    dict get [tables_test::lookup {*}$nmos -l 0.4 -gmid 12] gm/ID
} -match tables_near -result {12 1e-9}

# Between VGS 0.5 and 0.6 at L 0.13, ID is 12.6497 and 42.22131 uA, ID/W half that. At ID/W 10 uA/um the log
# fraction is ln(20/12.6497)/ln(42.22131/12.6497) = 0.380073, so VGS is 0.538007.
test tables-lookup-6.1 {an ID/W lookup finds its VGS on the log scale} -body {
    set found [tables_test::lookup {*}$nmos -l 0.13 -idw 10e-6]
    list [format %.6f [dict get $found VGS]] [format %.6g [dict get $found ID/W]]
} -result {0.538007 1e-05}

# gm/ID at L 0.13 rises from 27.13204 at VGS 0 to 27.69383 at 0.2, then falls through 27.4939 at 0.3 and 23.27288 at
# 0.4. 27.3 lies in the first and the last of those steps, and the higher crossing is at 0.3 + 0.1 x 0.1939/4.22102.
test tables-lookup-7 {where gm/ID crosses twice, the crossing at the higher VGS counts} -body {
    dict get [tables_test::lookup {*}$nmos -l 0.13 -gmid 27.3] VGS
} -match tables_near -result {0.304594 1e-5}

# LOOKUP AT THE ENDS OF EACH AXIS
test tables-ends-1 {VGS at both ends and just inside} -body {
    lmap vgs {0 0.001 1.199 1.2} {expr {[dict get [tables_test::lookup {*}$nmos -l 0.13 -vgs $vgs] ID] > 0}}
} -result {1 1 1 1}

test tables-ends-2 {VGS just below 0 fails} -body {
    tables_test::lookup {*}$nmos -l 0.13 -vgs -0.001
} -returnCodes error -match glob -result {tables: VGS -0.001 V is off the grid of */tables_short_tt.tsv, which spans 0 to 1.2 V}

test tables-ends-3 {VGS just above 1.2 V fails} -body {
    tables_test::lookup {*}$nmos -l 0.13 -vgs 1.201
} -returnCodes error -match glob -result {tables: VGS 1.201 V is off the grid of *, which spans 0 to 1.2 V}

test tables-ends-4 {L at both ends and just inside} -body {
    lmap length {0.13 0.131 0.499 0.5} {dict get [tables_test::lookup {*}$nmos -l $length -vgs 0.6] L}
} -result {0.13 0.131 0.499 0.5}

test tables-ends-5 {L just below the shortest fails} -body {
    tables_test::lookup {*}$nmos -l 0.129 -vgs 0.6
} -returnCodes error -match glob -result {tables: L 0.129 um is off the grid of *, which spans 0.13 to 0.5 um}

test tables-ends-6 {L just above the longest fails} -body {
    tables_test::lookup {*}$nmos -l 0.501 -vgs 0.6
} -returnCodes error -match glob -result {tables: L 0.501 um is off the grid of *, which spans 0.13 to 0.5 um}

test tables-ends-7 {temperature, VDS and VSB at their ends} -body {
    list [dict get [tables_test::lookup -device sg13_lv_nmos -temp 85 -vds 0.9 -vsb 0.3 -l 0.13 -vgs 0.6] temp] \
        [dict get [tables_test::lookup -device sg13_lv_nmos -temp 27 -vds 0.3 -vsb 0 -l 0.13 -vgs 0.6] VDS]
} -result {85 0.3}

test tables-ends-8 {a temperature just past either end fails} -body {
    lmap temp {26.9 85.1} {catch {tables_test::lookup -device sg13_lv_nmos -temp $temp -vds 0.6 -vsb 0 -l 0.13 -vgs 0.6} message; set message}
} -match glob -result {{tables: temp 26.9 C is not on the grid of *, which has 27, 85 C} {tables: temp 85.1 C is not on the grid of *, which has 27, 85 C}}

test tables-ends-9 {a VDS just past either end fails} -body {
    lmap vds {0.29 0.91} {catch {tables_test::lookup -device sg13_lv_nmos -temp 27 -vds $vds -vsb 0 -l 0.13 -vgs 0.6} message; set message}
} -match glob -result {{tables: VDS 0.29 V is not on the grid of *, which has 0.3, 0.6, 0.9 V} {tables: VDS 0.91 V is not on the grid of *, which has 0.3, 0.6, 0.9 V}}

test tables-ends-10 {a VSB just past either end fails} -body {
    lmap vsb {-0.01 0.31} {catch {tables_test::lookup -device sg13_lv_nmos -temp 27 -vds 0.6 -vsb $vsb -l 0.13 -vgs 0.6} message; set message}
} -match glob -result {{tables: VSB -0.01 V is not on the grid of *, which has 0, 0.3 V} {tables: VSB 0.31 V is not on the grid of *, which has 0, 0.3 V}}

# gm/ID at L 0.13, 27 C, VDS 0.6, VSB 0 spans 2.091136 at VGS 1.2 to 27.69383 at VGS 0.2.
test tables-ends-11 {gm/ID just inside both ends} -body {
    lmap gmid {2.0912 27.6938} {expr {[dict get [tables_test::lookup {*}$nmos -l 0.13 -gmid $gmid] VGS] > 0}}
} -result {1 1}

test tables-ends-12 {gm/ID just past either end fails} -body {
    lmap gmid {2.091 27.694} {catch {tables_test::lookup {*}$nmos -l 0.13 -gmid $gmid} message; set message}
} -match glob -result {{tables: gm/ID 2.091 is out of range in * for sg13_lv_nmos at L 0.13 um, which spans 2.091 to 27.69} {tables: gm/ID 27.694 is out of range in *, which spans 2.091 to 27.69}}

# ID/W at L 0.13, 27 C, VDS 0.6, VSB 0 spans 1.886453e-11 A/um at VGS 0 to 3.756174e-4 A/um at VGS 1.2.
test tables-ends-13 {ID/W just inside both ends, and just past either end} -body {
    set inside [lmap density {1.8865e-11 3.7561e-4} {expr {[dict get [tables_test::lookup {*}$nmos -l 0.13 -idw $density] VGS] >= 0}}]
    set past [lmap density {1.8864e-11 3.7563e-4} {catch {tables_test::lookup {*}$nmos -l 0.13 -idw $density}}]
    list $inside $past
} -result {{1 1} {1 1}}

# BOTH ORDERS
# The same table with its rows in reverse order must give the same answers wherever the reader
# picks the lengths below and above, the VGS step, or the higher gm/ID crossing.
test tables-order-1 {reversed rows give the same lookups} -body {
    set lines [split [string trimright [bharal::params::slurp $tables_test::short] \n] \n]
    set comments [lsearch -all -inline $lines "#*"]
    set body [lrange $lines [llength $comments] end]
    file mkdir $tables_test::scratch
    set path [file join $tables_test::scratch reversed_tt.tsv]
    set channel [open $path w]
    puts $channel [join [concat $comments [lrange $body 0 0] [lreverse [lrange $body 1 end]]] \n]
    close $channel
    set reversed [bharal::tables::load $path]
    set same {}
    foreach request {{-l 0.315 -vgs 0.65} {-l 0.2 -gmid 12} {-l 0.13 -gmid 27.3} {-l 0.5 -vgs 1.15}} {
        set forward [dict remove [tables_test::lookup {*}$nmos {*}$request] corner]
        set backward [dict remove [bharal::tables::lookup $reversed {*}$nmos {*}$request] corner]
        lappend same [expr {$forward eq $backward}]
    }
    set same
} -result {1 1 1 1}

# CACHES
# A loaded table holds the grids of its axes and whether they are spaced, so that a lookup need
# not scan every curve key. Without them every lookup scans, as the reader did before.
test tables-cache-1 {the short table's axes are spaced} -body {
    dict get $tables_test::table spaced
} -result 1

test tables-cache-2 {lookups with and without the caches agree, and so do their errors} -body {
    set bare [dict replace $tables_test::table grids {} spaced 0]
    set found 0
    set differ {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach temp {27 85 27.0 26.9} {
            foreach vds {0.3 0.60 0.9} {
                foreach vsb {0 0.3} {
                    foreach length {0.13 0.2 0.5 0.130 0.501} {
                        foreach mode {{-vgs 0.65} {-gmid 12} {-idw 1e-5}} {
                            set request [list -device $device -temp $temp -vds $vds -vsb $vsb -l $length {*}$mode]
                            set cached [list [catch {bharal::tables::lookup $tables_test::table {*}$request} result] $result]
                            set scanned [list [catch {bharal::tables::lookup $bare {*}$request} result] $result]
                            if {$cached ne $scanned} {
                                lappend differ $request
                            }
                            incr found [expr {[lindex $cached 0] == 0}]
                        }
                    }
                }
            }
        }
    }
    list $found $differ
} -result {432 {}}

test tables-cache-3 {temperatures 2.1e-9 apart are spaced and 1.9e-9 apart are not, in both orders} -body {
    set result {}
    foreach gap {2.1e-9 1.9e-9} {
        set other [expr {27 + $gap}]
        foreach order [list [list 27 $other] [list $other 27]] {
            set curves [dict create]
            foreach temp $order {
                dict set curves [list sg13_lv_nmos $temp 0.6 0] {0.13 {}}
            }
            lappend result [bharal::tables::spaced $curves]
        }
    }
    set result
} -result {1 1 0 0}

test tables-cache-4 {lengths 1.9e-9 apart, a value written two ways and a temperature that is not a number are not spaced} -body {
    list [bharal::tables::spaced {{sg13_lv_nmos 27 0.6 0} {0.13 {} 0.1300000019 {}}}] \
        [bharal::tables::spaced {{sg13_lv_nmos 27 0.6 0} {0.13 {}} {sg13_lv_nmos 27.0 0.6 0} {0.13 {}}}] \
        [bharal::tables::spaced {{sg13_lv_nmos hot 0.6 0} {0.13 {}}}]
} -result {0 0 0}

test tables-cache-5 {where two temperatures lie within 1e-9 of the request, the higher one counts} -body {
    set table [bharal::tables::load [tables_test::variant close_tt.tsv {apply {{lines} {
        lmap line $lines {string map {tt\t85\tsg13_lv_pmos tt\t27.0000000005\tsg13_lv_pmos} $line}
    }}}]]
    list [dict get $table spaced] \
        [dict get [bharal::tables::lookup $table -device sg13_lv_pmos -temp 27 -vds 0.6 -vsb 0 -l 0.13 -vgs 0.6] temp]
} -result {0 27.0000000005}

# A temperature that is not a number once loaded, left its device's grid out of the caches and
# failed only at the lookups of that device.
test tables-cache-6 {a temperature that is not a number fails at load, before any lookup} -body {
    bharal::tables::load [tables_test::variant hot_tt.tsv {apply {{lines} {
        lmap line $lines {string map {tt\t85\tsg13_lv_pmos tt\thot\tsg13_lv_pmos} $line}
    }}}]
} -returnCodes error -match glob -result {tables: */hot_tt.tsv line 320 is garbled: temp is "hot", not a number}

# RANGES OF gm/ID AND ID/W
# A loaded table holds, for each curve and length, the values of gm/ID and ID/W, their least and
# greatest, and the top run of them that rises or falls strictly. A lookup bisects that run where
# it spans the value, and scans from the top down where it does not.
# Some PMOS curves at -40 C start with a negative gm/ID at VGS 0, like the fifth column here.
test tables-range-1 {the top run of a column that falls from its greatest, rises from its least, ends level, turns below its top, or has values near zero} -body {
    lmap values {{1 3 2 5 4 3 2} {4 1 2 3} {1 2 2} {1 5 3 4} {-3 25 41 40 30} {-1e-3 -1e-2 -1e-1} {2 1 -1 -2} {1e-131 1e-3 1e-2}} {
        bharal::tables::range [lmap value $values {list $value}] 0
    }
} -result {{{1 3 2 5 4 3 2} 1 5 {5 4 3 2} decreasing} {{4 1 2 3} 1 4 {1 2 3} increasing} {{1 2 2} 1 2 2 {}} {{1 5 3 4} 1 5 4 {}} {{-3 25 41 40 30} -3 41 {41 40 30} decreasing} {{-1e-3 -1e-2 -1e-1} -1e-1 -1e-3 {-1e-3 -1e-2 -1e-1} decreasing} {{2 1 -1 -2} -2 2 -2 {}} {{1e-131 1e-3 1e-2} 1e-131 1e-2 1e-2 {}}}

# Without its order a run is not bisected, so the second result is the scan's. The count is of
# the values that lie in a run, which the first result takes from the bisection.
test tables-range-2 {the bisection finds the scan's step at every gm/ID and ID/W of the short table, between them and at the ends} -body {
    set bisected 0
    set differ {}
    dict for {key curve} [dict get $tables_test::table curves] {
        dict for {length points} $curve {
            foreach column {gm/ID ID/W} {
                set range [dict get $tables_test::table ranges $key $length $column]
                lassign $range values least greatest run
                set targets [list $least $greatest]
                foreach below [lrange $values 0 end-1] above [lrange $values 1 end] {
                    lappend targets $below [expr {($below + $above) / 2}]
                }
                foreach target $targets {
                    set fast [catch {bharal::tables::at_value $points $column $target path where $range} result]
                    lappend fast $result
                    set scanned [catch {bharal::tables::at_value $points $column $target path where [lreplace $range 4 4 {}]} result]
                    lappend scanned $result
                    if {$fast ne $scanned} {
                        lappend differ [list $key $length $column $target]
                    }
                    set ends [lsort -real [list [lindex $run 0] [lindex $run end]]]
                    if {[llength $run] > 1 && $target >= [lindex $ends 0] && $target <= [lindex $ends 1]} {
                        incr bisected
                    }
                }
            }
        }
    }
    list $bisected $differ
} -result {2496 {}}

test tables-range-3 {lookups with and without the table's ranges agree, and so do their errors} -body {
    set bare [dict remove $tables_test::table ranges]
    set found 0
    set differ {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach temp {27 85} {
            foreach vds {0.3 0.6 0.9} {
                foreach vsb {0 0.3} {
                    foreach length {0.13 0.2 0.5} {
                        foreach mode {{-gmid 12} {-gmid 27.3} {-gmid 40} {-idw 1e-5} {-idw 3e-4}} {
                            set request [list -device $device -temp $temp -vds $vds -vsb $vsb -l $length {*}$mode]
                            set cached [list [catch {bharal::tables::lookup $tables_test::table {*}$request} result] $result]
                            set computed [list [catch {bharal::tables::lookup $bare {*}$request} result] $result]
                            if {$cached ne $computed} {
                                lappend differ $request
                            }
                            incr found [expr {[lindex $cached 0] == 0}]
                        }
                    }
                }
            }
        }
    }
    list $found $differ
} -result {176 {}}

# Made-up curves of six points at VGS 0 to 0.5 V, whose gm/ID turns. The first rises from its
# least, 1 at 0.2 V, through 2 and 4 to 6, below its greatest, 7 at 0.1 V. By hand, 6.5 lies
# outside that run, a twelfth of the way from 7 to 1, at 0.108333 V, and 3 inside it, halfway from
# 2 to 4, at 0.35 V. The second falls from its greatest, 7 at 0.2 V, through 6 and 3 to 2, above its
# least, 0.5 at 0.1 V. 1 lies outside, 0.5/6.5 of the way from 0.5 to 7, at 0.107692 V, and 4.5
# inside, halfway from 6 to 3. The ends of a run are the ends of its steps.
proc tables_test::turning {values} {
    lmap value $values vgs {0 0.1 0.2 0.3 0.4 0.5} {list $vgs 1e-6 1e-5 1e-7 1e-6 1e-15 1e-16 1e-15 1e9 $value 100 1e-6 0.4}
}

test tables-range-4 {values inside and outside the top run of a curve that turns, rising and falling at its top} -body {
    set result {}
    foreach {values targets} {{3.0 7.0 1.0 2.0 4.0 6.0} {6.5 3 6 1 2.5} {5.0 0.5 7.0 6.0 3.0 2.0} {1 4.5 2 7}} {
        set points [tables_test::turning $values]
        lappend result [lindex [bharal::tables::range $points 9] 4] \
            [lmap target $targets {format %.6f [lindex [bharal::tables::at_value $points gm/ID $target path where] 0]}]
    }
    set result
} -result {increasing {0.108333 0.350000 0.500000 0.200000 0.325000} decreasing {0.107692 0.350000 0.500000 0.200000}}

# Whole numbers in the curve and the request, which once divided as integers and gave a fraction of 0.
test tables-range-5 {values and targets written as whole numbers interpolate as decimals do} -body {
    set points [tables_test::turning {3 7 1 2 4 6}]
    lmap target {3 5} {format %.6f [lindex [bharal::tables::at_value $points gm/ID $target path where] 0]}
} -result {0.350000 0.450000}

# Lengths written as whole numbers, which once divided as integers and gave the shorter length's point.
proc tables_test::whole_lengths {lines} {
    set header [lrange $lines 0 4]
    set rows {}
    foreach line [lrange $lines 5 end] {
        set fields [split $line \t]
        lappend rows [join [lreplace $fields 4 4 [dict get {0.13 1 0.5 3} [lindex $fields 4]]] \t]
    }
    return [concat $header $rows]
}

test tables-length-whole-1 {a length between whole-number grid lengths interpolates as a decimal one does} -body {
    set table [bharal::tables::load [tables_test::variant whole_lengths.tsv tables_test::whole_lengths]]
    set whole [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l 2 -vds 0.6 -vsb 0 -vgs 0.6]
    set decimal [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l 2.0 -vds 0.6 -vsb 0 -vgs 0.6]
    list [expr {[dict get $whole ID] == [dict get $decimal ID]}] \
        [expr {[dict get $whole ID] != [dict get [bharal::tables::lookup $table -device sg13_lv_nmos -temp 27 -l 1 -vds 0.6 -vsb 0 -vgs 0.6] ID]}]
} -result {1 1}

# FIRST COLUMNS ALONE
test tables-locate-1 {a point of its first two columns alone is the first two of the whole point} -body {
    lmap request {{27 0.13 0.6 0 vgs 0.6} {27 0.2 0.6 0 vgs 0.65} {85 0.2 0.9 0.3 gmid 12} {27 0.5 0.3 0 idw 1e-5}} {
        lassign $request temp length vds vsb mode target
        set whole [bharal::tables::locate $tables_test::table sg13_lv_nmos $temp $length $vds $vsb $mode $target]
        set first [bharal::tables::locate $tables_test::table sg13_lv_nmos $temp $length $vds $vsb $mode $target 1]
        expr {[lindex $first 1] eq [lrange [lindex $whole 1] 0 1] && [lindex $first 0] eq [lindex $whole 0]}
    }
} -result {1 1 1 1}

# REQUESTS
test tables-request-1 {a lookup without its length fails} -body {
    tables_test::lookup -device sg13_lv_nmos -temp 27 -vds 0.6 -vsb 0 -vgs 0.6
} -returnCodes error -match glob -result {tables: the lookup gives no -l, *}

test tables-request-2 {both VGS and gm/ID fail} -body {
    tables_test::lookup {*}$nmos -l 0.13 -vgs 0.6 -gmid 12
} -returnCodes error -match glob -result {tables: the lookup needs one of -vgs, -gmid and -idw, *}

test tables-request-3 {a length that is not a number fails} -body {
    tables_test::lookup {*}$nmos -l 0.13u -vgs 0.6
} -returnCodes error -result {tables: -l 0.13u is not a number}

test tables-request-4 {an unknown device fails} -body {
    tables_test::lookup -device sg13_hv_nmos -temp 27 -vds 0.6 -vsb 0 -l 0.13 -vgs 0.6
} -returnCodes error -match glob -result {tables: * has no sg13_hv_nmos curves}

# TEST FOLDERS
test tables-folder-1 {the test folders of two processes differ and carry their process ids} -body {
    set script "lappend auto_path [list [file join $bharal::root lib]]\n"
    append script {package require bharal
        puts [list [pid] [bharal::test_folder tables]]}
    lassign [exec [info nameofexecutable] << $script] otherId otherFolder
    set folder [bharal::test_folder tables]
    list [expr {$otherFolder ne $folder}] \
        [expr {$folder eq [file join $bharal::root build tests tables-[pid]]}] \
        [expr {$otherFolder eq [file join $bharal::root build tests tables-$otherId]}]
} -result {1 1 1}

test tables-folder-2 {a name of word characters passes, and an empty one, a path or a name with a dash fails} -body {
    lmap name {tables_simulation {} ../tables tables/x tables-2} {
        catch {file tail [bharal::test_folder $name]} result
        set result
    }
} -result [list tables_simulation-[pid] {bharal: test folder name "" is not one word} {bharal: test folder name "../tables" is not one word} {bharal: test folder name "tables/x" is not one word} {bharal: test folder name "tables-2" is not one word}]

# CROSS-CHECK VERDICT
proc tables_test::result {errors} {
    set result [dict create]
    foreach figure [bharal::crosscheck::figures] error $errors {
        dict set result $figure [list 1 1 $error]
    }
    return $result
}

test tables-agree-1 {errors just inside 5 % in both directions pass} -body {
    bharal::crosscheck::misses [tables_test::result {0.049 -0.049 0 0.0499 -0.0499 0.01 -0.01 0 0}]
} -result {}

test tables-agree-2 {errors just past 5 % in either direction miss} -body {
    bharal::crosscheck::misses [tables_test::result {0.051 -0.051 0 0 0 0 0 0.0501 0}]
} -result {ID/W gm/ID cdd}

test tables-agree-3 {an error that is not a number misses} -body {
    bharal::crosscheck::misses [tables_test::result {0 0 nan 0 0 0 0 0 0}]
} -result gm/gds

test tables-agree-4 {a result without a figure fails} -body {
    bharal::crosscheck::misses [dict remove [tables_test::result {0 0 0 0 0 0 0 0 0}] fT]
} -returnCodes error -result {crosscheck: the result has no fT}

file delete -force $tables_test::scratch

cleanupTests
