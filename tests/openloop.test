# The open-loop copy of the TIA netlist and the open-loop bench, on stand-ins and on the first cut.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval openloop_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable bench [file join $bharal::root benches tia openloop.sp]
    variable tia [file normalize [file join [file dirname [info script]] cases first_cut.spice]]
    variable folder [bharal::test_folder openloop]
    variable runs [dict create]
    file delete -force $folder
}

# OPEN-LOOP COPY
proc openloop_test::copy {source} {
    variable folder
    return [bharal::openloop::netlist $source [file join $folder [file rootname [file tail $source]]_open.spice]]
}

# CHANGES
# The source's lines that the copy lacks, the copy's lines that the source lacks, and whether the
# lines they share stand in the same order.
proc openloop_test::changes {source copy} {
    set before [split [string trimright [bharal::params::slurp $source] \n] \n]
    set after [split [string trimright [bharal::params::slurp $copy] \n] \n]
    set removed [openloop_test::without $before $after]
    set added [openloop_test::without $after $before]
    set kept [expr {[openloop_test::without $before $removed] eq [openloop_test::without $after $added]}]
    return [list $removed $added $kept]
}

proc openloop_test::without {lines others} {
    set result {}
    foreach line $lines {
        if {$line ni $others} {
            lappend result $line
        }
    }
    return $result
}

# The changes the copy of the first cut should make, from the first cut's own RF calls.
proc openloop_test::first_cut_changes {} {
    variable tia
    set source [split [bharal::params::slurp $tia] \n]
    set rfp [lsearch -inline -regexp $source {^XRFP }]
    set rfn [lsearch -inline -regexp $source {^XRFN }]
    return [list [list $rfp $rfn] [list "* Open-loop copy of $tia, written by bharal::openloop::netlist." \
        [string map {" INP " " RFP_OPEN "} $rfp] "LRFP_OPEN RFP_OPEN INP 1" "CRFP_OPEN RFP_OPEN VSS 1" \
        [string map {" INN " " RFN_OPEN "} $rfn] "LRFN_OPEN RFN_OPEN INN 1" "CRFN_OPEN RFN_OPEN VSS 1"] 1]
}

# RUN A NETLIST ONCE
proc openloop_test::figures {deck netlist args} {
    variable runs
    set key [list $deck $netlist {*}$args]
    if {![dict exists $runs $key]} {
        dict set runs $key [bharal::spice::run $deck $netlist {*}$args]
    }
    return [dict get $runs $key]
}

proc openloop_test::standin {name} {
    variable bench
    variable cases
    return [openloop_test::figures $bench [openloop_test::copy [file join $cases openloop_$name.spice]] -corner tt -temp 27]
}

proc openloop_test::first_cut {} {
    variable bench
    variable tia
    return [openloop_test::figures $bench [openloop_test::copy $tia] -corner ss -temp 85]
}

proc openloop_test::operating_point {netlist} {
    variable cases
    return [openloop_test::figures [file join $cases openloop_op.sp] $netlist -corner ss -temp 85]
}

# MATCH WITHIN A TOLERANCE
# The expected result holds a value and a tolerance in percent for each value of the list.
proc openloop_test::within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target percent
        if {![string is double -strict $value] || abs($value - $target) > abs($target) * $percent / 100.0} {
            return 0
        }
    }
    return 1
}
customMatch openloop_within openloop_test::within

# COPY OF THE FIRST CUT
test openloop-netlist-1 {the first cut: both RF calls leave their inputs for a cut node, and nothing else changes} -body {
    openloop_test::changes $openloop_test::tia [openloop_test::copy $openloop_test::tia]
} -result [openloop_test::first_cut_changes]

# COPY OF A STAND-IN
test openloop-netlist-2 {the stand-in: its RF calls of a resistor subcircuit move as the rppd calls do} -body {
    set source [file join $openloop_test::cases openloop_standin.spice]
    openloop_test::changes $source [openloop_test::copy $source]
} -match glob -result {{{XRFP OUTN INP VSS feedback_resistor} {XRFN OUTP INN VSS feedback_resistor}} {{* Open-loop copy of */openloop_standin.spice, written by bharal::openloop::netlist.} {XRFP OUTN RFP_OPEN VSS feedback_resistor} {LRFP_OPEN RFP_OPEN INP 1} {CRFP_OPEN RFP_OPEN VSS 1} {XRFN OUTP RFN_OPEN VSS feedback_resistor} {LRFN_OPEN RFN_OPEN INN 1} {CRFN_OPEN RFN_OPEN VSS 1}} 1}

test openloop-netlist-3 {input ends first and in lower case: the first end moves and the spacing stays} -body {
    set source [file join $openloop_test::cases openloop_input_first.spice]
    openloop_test::changes $source [openloop_test::copy $source]
} -match glob -result {{{xrfp inp outn vss rppd w=1u l=7.8u m=1 b=0} {xrfn  inn   outp vss rppd w=1u l=7.8u m=1 b=0}} {{* Open-loop copy of *} {xrfp RFP_OPEN outn vss rppd w=1u l=7.8u m=1 b=0} {LRFP_OPEN RFP_OPEN inp 1} {CRFP_OPEN RFP_OPEN VSS 1} {xrfn  RFN_OPEN   outp vss rppd w=1u l=7.8u m=1 b=0} {LRFN_OPEN RFN_OPEN inn 1} {CRFN_OPEN RFN_OPEN VSS 1}} 1}

# BAD NETLISTS
foreach {name message} {
    no_rf {openloop: *openloop_no_rf.spice has the RF calls {} in tia, expected XRFP and XRFN}
    one_rf {openloop: *openloop_one_rf.spice has the RF calls {XRFP} in tia, expected XRFP and XRFN}
    third_rf {openloop: *openloop_third_rf.spice has the RF calls {XRFP XRFN XRF3} in tia, expected XRFP and XRFN}
    rf_twice {openloop: XRFN stands twice in *openloop_rf_twice.spice}
    rf_off_input {openloop: XRFN in *openloop_rf_off_input.spice has no end on INP or INN: XRFN OUTP XP VSS rppd w=1u l=7.8u m=1 b=0}
    rf_both_inputs {openloop: XRFN in *openloop_rf_both_inputs.spice has both ends on the inputs: XRFN INP INN VSS rppd w=1u l=7.8u m=1 b=0}
    same_input {openloop: XRFP and XRFN in *openloop_same_input.spice both end on INP}
    garbled_rf {openloop: XRFN in *openloop_garbled_rf.spice is not a call with two ends and a subcircuit: XRFN OUTP}
    no_subckt {openloop: *openloop_no_subckt.spice has no .subckt tia}
    two_subckts {openloop: *openloop_two_subckts.spice defines .subckt tia twice}
    no_vss {openloop: .subckt tia in *openloop_no_vss.spice has no port VSS}
    name_taken {openloop: *openloop_name_taken.spice already holds the name RFP_OPEN}
    missing {openloop: cannot read the netlist *openloop_missing.spice}
} {
    test openloop-bad-$name "a netlist with $name fails" -body {
        openloop_test::copy [file join $openloop_test::cases openloop_$name.spice]
    } -returnCodes error -match glob -result $message
}

test openloop-bad-no-copy {a refused netlist leaves no copy} -body {
    catch {openloop_test::copy [file join $openloop_test::cases openloop_third_rf.spice]}
    file exists [file join $openloop_test::folder openloop_third_rf_open.spice]
} -result 0

# BENCH ON THE STAND-IN
# By hand. XN follows the input at -gm1 R1 = -10 mS x 400 Ohm = -4. OUTP carries R2 1 kOhm, RF 2 kOhm
# to the cut's AC ground, C2 70 fF and the bench's 50 fF, so R = 666.67 Ohm, C = 120 fF,
# A0 = 4 x 3 mS x 666.67 Ohm = 8 and fp = 1/(2 pi R C) = 1.98944 GHz.
#   a0 = 8/sqrt(1 + (10 MHz/fp)^2) = 8/1.0000126 = 7.99990
#   fA from 1 + (f/fp)^2 = 10^0.3 (1 + 2.527e-5), so f = fp x 0.997654 = 1.98477 GHz
#   CT = 0.5 pF source + 0.1 pF gate + 50 fF x (1 + 4) Miller = 0.85 pF, less 1/(omega^2 1 H) = 0.25 fF
# Read from v(INP) - v(INN), CT would be half, and without the Miller factor it would be 0.65 pF.
test openloop-bench-1.1 {stand-in: a0, fA and CT against the hand figures} -body {
    set figures [openloop_test::standin standin]
    list [dict get $figures a0] [dict get $figures fa_ghz] [dict get $figures ct_pf]
} -match openloop_within -result {{7.99990 2} {1.98477 2} {0.84975 2}}

test openloop-bench-1.2 {stand-in: the bench returns only its figures} -body {
    lsort [dict keys [openloop_test::standin standin]]
} -result {a0 ct_pf fa_ghz}

# The gain of 8 times the late bump's H of tests/benches.test, whose figures were worked there:
# |H(10 MHz)| = 0.994907, the first fall through -3 dB at 98.238 MHz and a last one at 3810 MHz.
# CT = 0.5 pF + 0.2 pF, less 0.25 fF for the cut's inductor.
test openloop-bench-2.1 {late bump: fA is the first fall, not the last} -body {
    set figures [openloop_test::standin late_bump]
    list [dict get $figures a0] [dict get $figures fa_ghz] [dict get $figures ct_pf]
} -match openloop_within -result {{7.95926 2} {0.098238 2} {0.69975 2}}

test openloop-bench-3.1 {flat: a gain that never falls 3 dB fails the run} -body {
    openloop_test::standin flat
} -returnCodes error -match glob -result {*openloop.sp has a failed measure*fa_hz*}

# FIRST CUT AT SS, 85 C
# The cut keeps the closed loop's operating point, since the inductor is a short at DC.
test openloop-tia-1.1 {the copy's operating point is the closed loop's within 1 mV on INP and OUTP} -body {
    set closed [openloop_test::operating_point $openloop_test::tia]
    set open [openloop_test::operating_point [openloop_test::copy $openloop_test::tia]]
    lmap name {inp_v outp_v} {expr {abs([dict get $open $name] - [dict get $closed $name]) < 1e-3}}
} -result {1 1}

# A run of this bench through bharal::spice::run on the copy of the first cut's netlist at ss, 85 C
# read a0 8.522, fA 2.313 GHz and CT 0.8588 pF, and the runs repeat to seven digits. The issue that
# asked for the sizer gave 8.5, 2.3 GHz and 0.86 pF for such a bench.
test openloop-tia-1.2 {first cut: a0, fA and CT within 1 % of the bench's first reading} -body {
    set figures [openloop_test::first_cut]
    list [dict get $figures a0] [dict get $figures fa_ghz] [dict get $figures ct_pf]
} -match openloop_within -result {{8.522 1} {2.313 1} {0.8588 1}}

# The copies stay only when a test failed, for reading.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $openloop_test::folder
}

cleanupTests
