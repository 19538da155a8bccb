# The offset bench and the input pair's Monte Carlo on the schematic, against hand calculations.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval characterise_simulation_test {
    variable folder [bharal::test_folder characterise_simulation]
    variable netlist [file join $bharal::root netlist tia.spice]
    variable benches [file join $bharal::root benches tia]
    file mkdir $folder
}

proc characterise_simulation_test::offset {netlist args} {
    variable benches
    return [dict get [bharal::spice::run [file join $benches offset.sp] $netlist {*}$args] vos_mv]
}

# A copy of the schematic with TEXT in place of FROM.
proc characterise_simulation_test::copy {name from text} {
    variable folder
    variable netlist
    set original [bharal::params::slurp $netlist]
    if {[string first $from $original] < 0} {
        error "the schematic holds no \"$from\""
    }
    set path [file join $folder $name.spice]
    bharal::characterise::write $path [string map [list $from $text] $original]
    return $path
}

# HEADER
test characterise-simulation-header-1.1 {crossed sections and the MOS mismatch section} -body {
    lmap line [lrange [bharal::spice::header x.spice {-corner ss -temp 27 -seed 1 -vdd 1.2 -res bcs -cap typ -mismatch 1}] 0 3] {lindex $line end}
} -result {mismatch mos_ss_mismatch res_bcs cap_typ}

test characterise-simulation-header-1.2 {an unknown section fails} -body {
    bharal::spice::header x.spice {-corner tt -temp 27 -seed 1 -vdd 1.2 -res high}
} -returnCodes error -result {spice: unknown -res section high, expected typ, bcs or wcs}

test characterise-simulation-header-1.3 {a mismatch of 2 fails} -body {
    bharal::spice::run [file join $characterise_simulation_test::benches offset.sp] $characterise_simulation_test::netlist -mismatch 2
} -returnCodes error -match glob -result {spice: -mismatch 2 is not 0 or 1 *}

# OFFSET BENCH
test characterise-simulation-offset-1.1 {without mismatch the outputs balance} -body {
    expr {abs([characterise_simulation_test::offset $characterise_simulation_test::netlist]) < 0.01}
} -result 1

# A 2 mV source in series with XM1's gate acts as an input offset of +2 mV. With both inputs
# open RF closes the loop, so the output moves by 2 mV x Zt / (2 RF), Zt from the ac bench and
# RF from the operating point. Raising M1's gate lowers XN and raises OUTP, so vos_mv is positive.
# Zt / 2 RF leaves out the amplifier's output resistance, which lowers Zt but not the offset's
# gain. On the committed schematic the bench read 1.794 mV against 1.664 mV, 7.8 % above, so the
# test allows 15 %. A factor of 2 or a flipped sense lies far outside.
test characterise-simulation-offset-1.2 {a 2 mV input offset reads 2 mV x Zt / 2 RF, positive} -body {
    set netlist [characterise_simulation_test::copy series "XM1 XN INP TAIL1" "VOFFSET INPSHIFTED INP 2m\nXM1 XN INPSHIFTED TAIL1"]
    set zt [dict get [bharal::spice::run [file join $characterise_simulation_test::benches ac.sp] $characterise_simulation_test::netlist] zt_kohm]
    set rf [dict get [bharal::spice::run [file join $characterise_simulation_test::benches op.sp] $characterise_simulation_test::netlist] rf_ohm]
    set expected [expr {2.0 * $zt * 1e3 / (2 * $rf)}]
    expr {[characterise_simulation_test::offset $netlist] / $expected}
} -match within -result {1.0 0.15}

# INPUT PAIR ALONE
test characterise-simulation-pair-1.1 {with the pair held as well, a mismatch run reads the nominal offset} -body {
    set pair [file join $characterise_simulation_test::folder pair.spice]
    bharal::characterise::pair_only $characterise_simulation_test::netlist $pair
    set held [file join $characterise_simulation_test::folder held.spice]
    set text [bharal::params::slurp $pair]
    regsub -all -line {^(XM[12] .*)$} $text {\1 mm_ok=0} text
    bharal::characterise::write $held $text
    list [expr {abs([characterise_simulation_test::offset $held -mismatch 1 -seed 3] - [characterise_simulation_test::offset $characterise_simulation_test::netlist])} < 1e-6] \
        [expr {abs([characterise_simulation_test::offset $pair -mismatch 1 -seed 3]) > 0.01}]
} -result {1 1}

# The 40 samples at tt, 27 C held to the hand calculation from the kit's parameters, with gm/ID
# and RF from the operating point and Zt from the ac bench.
test characterise-simulation-pair-1.2 {the Monte Carlo's sigma over the pair lies within a factor of 1.4 of the hand calculation} -body {
    set pairNetlist [file join $characterise_simulation_test::folder pair.spice]
    set pair [bharal::characterise::pair_only $characterise_simulation_test::netlist $pairNetlist]
    set runs [lmap seed $bharal::characterise::seeds {
        list [file join $characterise_simulation_test::benches offset.sp] $pairNetlist [list -seed $seed -mismatch 1]
    }]
    set values {}
    foreach result [bharal::spice::run_side_by_side $runs [bharal::tables::cores]] {
        lassign $result status figures
        if {$status ne "ok"} {
            error $figures
        }
        lappend values [dict get $figures vos_mv]
    }
    set op [bharal::spice::run [file join $characterise_simulation_test::benches op.sp] $characterise_simulation_test::netlist]
    set zt [dict get [bharal::spice::run [file join $characterise_simulation_test::benches ac.sp] $characterise_simulation_test::netlist] zt_kohm]
    set kit [bharal::characterise::kit_mismatch [file join $::env(PDK_ROOT) ihp-sg13g2 $bharal::characterise::mismatch_file]]
    set hand [bharal::characterise::pelgrom $pair $kit [expr {[dict get $op m1_gm] / [dict get $op m1_id]}] [expr {$zt * 1e3 / (2 * [dict get $op rf_ohm])}]]
    list [llength $values] [bharal::characterise::pelgrom_check [bharal::characterise::sigma $values] $hand]
} -result {40 {}}

file delete -force $characterise_simulation_test::folder
cleanupTests
