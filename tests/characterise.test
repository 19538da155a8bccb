# The characterisation's netlist copy, hand calculation, checks and report, on cases and made-up results.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval characterise_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable folder [bharal::test_folder characterise]
    file mkdir $folder

    # One device of 32 x 0.13 um a side, and the same in eight fingers of 4 um.
    variable single {INP {{XM1 32e-6 0.13e-6 1 sg13_lv_nmos}} INN {{XM2 32e-6 0.13e-6 1 sg13_lv_nmos}}}
    variable fingers [dict create \
        INP [lrepeat 8 {XA 4e-6 0.13e-6 1 sg13_lv_nmos}] \
        INN [lrepeat 8 {XB 4e-6 0.13e-6 1 sg13_lv_nmos}]]

    # The kit's lv_nmos parameters with all but NAME set to zero.
    variable kit {delvto 0.0039 factuo 0.005 dw 4e-9 dl 2e-9}
}

proc characterise_test::only {name} {
    variable kit
    set terms [dict map {key value} $kit {expr {$key eq $name ? $value : 0.0}}]
    return [dict create sg13_lv_nmos $terms]
}

# INPUT PAIR ALONE
test characterise-pair-1.1 {the schematic's pair is XM1 and XM2 at their sizes} -body {
    bharal::characterise::pair_only [file join $bharal::root netlist tia.spice] [file join $characterise_test::folder pair.spice]
} -result {INP {{XM1 2.96e-5 1.3e-7 1.0 sg13_lv_nmos}} INN {{XM2 2.96e-5 1.3e-7 1.0 sg13_lv_nmos}}}

test characterise-pair-1.2 {every other MOS of the schematic carries mm_ok=0, and nothing else changes} -body {
    set copy [file join $characterise_test::folder pair.spice]
    bharal::characterise::pair_only [file join $bharal::root netlist tia.spice] $copy
    set original [split [bharal::params::slurp [file join $bharal::root netlist tia.spice]] \n]
    set written [split [bharal::params::slurp $copy] \n]
    set changed {}
    foreach before $original after $written {
        if {$before ne $after} {
            if {$after ne "$before mm_ok=0"} {
                lappend changed "$before -> $after"
            }
            continue
        }
        if {[regexp {sg13_lv_(n|p)mos} $before] && ![regexp {^XM[12] } $before]} {
            lappend changed "kept $before"
        }
    }
    list [llength $original] [llength $written] $changed
} -match glob -result {* * {}}

test characterise-pair-1.3 {an extracted netlist's pieces of INP and INN make the pair, both orders of fingers} -body {
    set pair [bharal::characterise::pair_only [file join $characterise_test::cases characterise_extracted.spice] [file join $characterise_test::folder extracted.spice]]
    list [lmap device [dict get $pair INP] {lindex $device 0}] [lmap device [dict get $pair INN] {lindex $device 0}]
} -result {{X0 X1} {X2 X3}}

test characterise-pair-1.4 {the dummy, the tail and the PMOS are held, the resistor and capacitor are untouched} -body {
    bharal::characterise::pair_only [file join $characterise_test::cases characterise_extracted.spice] [file join $characterise_test::folder extracted.spice]
    lmap line [split [bharal::params::slurp [file join $characterise_test::folder extracted.spice]] \n] {
        expr {[string match *mm_ok=0 $line] ? [lindex $line 0] : [continue]}
    }
} -result {X4 X5 X7}

test characterise-pair-2.1 {a netlist with no device on INN fails} -body {
    set path [file join $characterise_test::folder no_inn.spice]
    bharal::characterise::write $path [string map {INN__label1xt3 xx INN xx} [bharal::params::slurp [file join $characterise_test::cases characterise_extracted.spice]]]
    bharal::characterise::pair_only $path [file join $characterise_test::folder copy.spice]
} -returnCodes error -match glob -result {characterise: no sg13_lv_nmos or sg13_lv_pmos in * has its gate on INN}

test characterise-pair-2.2 {a continued line fails} -body {
    set path [file join $characterise_test::folder continued.spice]
    bharal::characterise::write $path [string map {" pre_layout=0\nX1" "\n+ pre_layout=0\nX1"} [bharal::params::slurp [file join $characterise_test::cases characterise_extracted.spice]]]
    bharal::characterise::pair_only $path [file join $characterise_test::folder copy.spice]
} -returnCodes error -match glob -result {characterise: * continues a line with +, which the pair's copy does not read}

test characterise-pair-2.3 {a device with its own mm_ok fails} -body {
    set path [file join $characterise_test::folder own.spice]
    bharal::characterise::write $path [string map {"w=8u l=0.13u" "w=8u l=0.13u mm_ok=1"} [bharal::params::slurp [file join $characterise_test::cases characterise_extracted.spice]]]
    bharal::characterise::pair_only $path [file join $characterise_test::folder copy.spice]
} -returnCodes error -match glob -result {characterise: X5 in * sets its own mm_ok}

test characterise-pair-2.4 {an input device without a width fails} -body {
    set path [file join $characterise_test::folder nowidth.spice]
    bharal::characterise::write $path [string map {"INN xp VSS sg13_lv_nmos w=4u" "INN xp VSS sg13_lv_nmos"} [bharal::params::slurp [file join $characterise_test::cases characterise_extracted.spice]]]
    bharal::characterise::pair_only $path [file join $characterise_test::folder copy.spice]
} -returnCodes error -match glob -result {characterise: the input device X2 in * gives no w or l}

test characterise-pair-2.5 {a garbled width fails} -body {
    set path [file join $characterise_test::folder garbled.spice]
    bharal::characterise::write $path [string map {"INN xp VSS sg13_lv_nmos w=4u" "INN xp VSS sg13_lv_nmos w=4uu"} [bharal::params::slurp [file join $characterise_test::cases characterise_extracted.spice]]]
    bharal::characterise::pair_only $path [file join $characterise_test::folder copy.spice]
} -returnCodes error -result {characterise: "4uu" is not a number}

# KIT PARAMETERS
test characterise-kit-1.1 {the kit's lv_nmos mismatch parameters} -body {
    set kit [bharal::characterise::kit_mismatch [file join $::env(PDK_ROOT) ihp-sg13g2 $bharal::characterise::mismatch_file]]
    dict get $kit sg13_lv_nmos
} -result {delvto 0.0039 factuo 0.005 dw 4e-9 dl 2e-9}

test characterise-kit-1.2 {a garbled parameter fails} -body {
    bharal::characterise::kit_mismatch [file join $characterise_test::cases characterise_kit_garbled.lib]
} -returnCodes error -result {characterise: "2e-9x" is not a number}

test characterise-kit-1.3 {a missing parameter fails} -body {
    bharal::characterise::kit_mismatch [file join $characterise_test::cases characterise_kit_short.lib]
} -returnCodes error -match glob -result {characterise: * sets no dl mismatch of sg13_lv_pmos}

test characterise-kit-1.4 {a missing file fails} -body {
    bharal::characterise::kit_mismatch [file join $characterise_test::cases no_such.lib]
} -returnCodes error -match glob -result {characterise: cannot read the kit's mismatch file *}

# HAND CALCULATION
# The threshold alone: sqrt(2) x 3.9 mV um / sqrt(32 x 0.13 um^2) = 2.70416 mV.
test characterise-pelgrom-1.1 {threshold term of one device a side} -body {
    bharal::characterise::pelgrom $characterise_test::single [characterise_test::only delvto] 10 1
} -match within -result {2.70416 0.00001}

test characterise-pelgrom-1.2 {eight fingers a side give the same threshold term} -body {
    bharal::characterise::pelgrom $characterise_test::fingers [characterise_test::only delvto] 10 1
} -match within -result {2.70416 0.00001}

# The length alone: sqrt(2) x (2 nm / 130 nm) / (gm/ID 10) = 2.17571 mV, and over eight fingers
# a side, whose lengths vary apart, sqrt(8) less, 0.76923 mV.
test characterise-pelgrom-1.3 {length term, one device and eight fingers} -body {
    list [bharal::characterise::pelgrom $characterise_test::single [characterise_test::only dl] 10 1] \
        [bharal::characterise::pelgrom $characterise_test::fingers [characterise_test::only dl] 10 1]
} -match each_within -result {{2.17571 0.00001} {0.76923 0.00001}}

# The current factor alone: sqrt(2) x 0.5 % / sqrt(4.16) / 10 = 0.34669 mV. The width alone:
# sqrt(2) x 4 nm / 32 um / 10 = 0.0176777 mV.
test characterise-pelgrom-1.4 {current factor and width terms} -body {
    list [bharal::characterise::pelgrom $characterise_test::single [characterise_test::only factuo] 10 1] \
        [bharal::characterise::pelgrom $characterise_test::single [characterise_test::only dw] 10 1]
} -match each_within -result {{0.34669 0.00001} {0.0176777 0.0000001}}

test characterise-pelgrom-1.5 {the terms add in squares and the gain scales them} -body {
    bharal::characterise::pelgrom $characterise_test::single [dict create sg13_lv_nmos $characterise_test::kit] 10 0.5
} -match within -result [list [expr {0.5 * sqrt(2.70416**2 + 2.17571**2 + 0.34669**2 + 0.0176777**2)}] 0.00001]

test characterise-pelgrom-2.1 {a gm/ID of zero fails} -body {
    bharal::characterise::pelgrom $characterise_test::single [dict create sg13_lv_nmos $characterise_test::kit] 0 1
} -returnCodes error -result {characterise: the hand calculation's gm/ID is "0", not a positive number}

test characterise-pelgrom-2.2 {a garbled gain fails} -body {
    bharal::characterise::pelgrom $characterise_test::single [dict create sg13_lv_nmos $characterise_test::kit] 10 x
} -returnCodes error -result {characterise: the hand calculation's gain is "x", not a positive number}

test characterise-pelgrom-2.3 {a model that the kit's file lacks fails} -body {
    bharal::characterise::pelgrom $characterise_test::single [dict create sg13_lv_pmos $characterise_test::kit] 10 1
} -returnCodes error -result {characterise: the input pair's models sg13_lv_nmos are not one model of the kit's mismatch file}

test characterise-pelgrom-2.4 {mixed lengths on one side fail} -body {
    bharal::characterise::pelgrom {INP {{X1 4e-6 0.13e-6 1 sg13_lv_nmos} {X2 4e-6 0.2e-6 1 sg13_lv_nmos}} INN {{X3 8e-6 0.13e-6 1 sg13_lv_nmos}}} \
        [dict create sg13_lv_nmos $characterise_test::kit] 10 1
} -returnCodes error -result {characterise: the input pair mixes lengths on INP, which the hand calculation does not take}

test characterise-pelgrom-2.5 {one side alone fails} -body {
    bharal::characterise::pelgrom {INP {{X1 4e-6 0.13e-6 1 sg13_lv_nmos}}} [dict create sg13_lv_nmos $characterise_test::kit] 10 1
} -returnCodes error -result {characterise: the input pair has 1 sides, not two}

# CHECK AGAINST THE HAND CALCULATION
test characterise-pelgrom-check-1.1 {1.39 and 1/1.39 times pass} -body {
    list [bharal::characterise::pelgrom_check 1.39 1.0] [bharal::characterise::pelgrom_check [expr {1 / 1.39}] 1.0]
} -result {{} {}}

test characterise-pelgrom-check-1.2 {1.41 times fails} -body {
    bharal::characterise::pelgrom_check 1.41 1.0
} -result {the Monte Carlo's sigma 1.41 mV is 1.410 times the hand calculation's 1 mV, outside a factor of 1.4}

test characterise-pelgrom-check-1.3 {1/1.41 times fails} -body {
    bharal::characterise::pelgrom_check 1.0 1.41
} -result {the Monte Carlo's sigma 1 mV is 0.709 times the hand calculation's 1.41 mV, outside a factor of 1.4}

test characterise-pelgrom-check-1.4 {a factor of 2 fails either way} -body {
    list [expr {[bharal::characterise::pelgrom_check 2.0 1.0] ne ""}] [expr {[bharal::characterise::pelgrom_check 1.0 2.0] ne ""}]
} -result {1 1}

test characterise-pelgrom-check-2.1 {a garbled sigma fails} -body {
    bharal::characterise::pelgrom_check nan 1.0
} -returnCodes error -result {characterise: the Monte Carlo sigma is "nan", not a positive number}

# TRNOISE CHECK
# Jitters of 3 and 4 ps over 200 pulses: sqrt(9 + 16) / sqrt(398) = 0.250627 ps. Between 3 and
# 3.8 ps three errors are 0.728 ps, so a difference of 0.8 ps is past them.
test characterise-trnoise-1.1 {the standard error of the difference} -body {
    dict get [bharal::characterise::trnoise_check 3.0 4.0 200] error
} -match within -result {0.250627 0.000001}

test characterise-trnoise-1.2 {just inside three errors passes, either way round} -body {
    set error [expr {sqrt(2 * 3.0**2) / sqrt(398)}]
    list [dict get [bharal::characterise::trnoise_check 3.0 [expr {3.0 + 2.95 * $error}] 200] miss] \
        [dict get [bharal::characterise::trnoise_check [expr {3.0 + 2.95 * $error}] 3.0 200] miss]
} -result {{} {}}

test characterise-trnoise-1.3 {just past three errors fails, either way round} -body {
    list [string match {the trnoise jitter 3.8 ps is 0.8 ps from*} [dict get [bharal::characterise::trnoise_check 3.0 3.8 200] miss]] \
        [string match {the trnoise jitter 3 ps is -0.8 ps from*} [dict get [bharal::characterise::trnoise_check 3.8 3.0 200] miss]]
} -result {1 1}

test characterise-trnoise-2.1 {a garbled pulse count fails} -body {
    bharal::characterise::trnoise_check 3.0 3.1 2x
} -returnCodes error -result {characterise: the pulse count "2x" is not a whole number of at least 2}

test characterise-trnoise-2.2 {a missing trnoise jitter fails} -body {
    bharal::characterise::trnoise_check 3.0 "" 200
} -returnCodes error -result {characterise: the trnoise jitter is "", not a positive number}

test characterise-trnoise-3.1 {the jitter bench's pulse count} -body {
    bharal::characterise::pulses [file join $bharal::root benches tia jitter.sp]
} -result 200

test characterise-trnoise-3.2 {a deck without a pulse count fails} -body {
    bharal::characterise::pulses [file join $bharal::root benches tia ac.sp]
} -returnCodes error -match glob -result {characterise: *ac.sp sets no pulses}

test characterise-trnoise-4.1 {the trnoise copy holds two trnoise sources and no trrandom} -body {
    set copy [file join $characterise_test::folder trnoise.sp]
    bharal::characterise::trnoise_deck [file join $bharal::root benches tia jitter.sp] $copy
    set text [bharal::params::slurp $copy]
    list [regexp -all {trnoise\(1 50p 0 0\)} $text] [regexp -all {trrandom\(} $text] [lindex [split $text \n] 0]
} -result {2 0 {TIA jitter bench}}

test characterise-trnoise-4.2 {a deck with one source fails} -body {
    set deck [file join $characterise_test::folder one_source.sp]
    bharal::characterise::write $deck [regsub {trrandom\(2 50p 0 1 0\)} [bharal::params::slurp [file join $bharal::root benches tia jitter.sp]] {0}]
    bharal::characterise::trnoise_deck $deck [file join $characterise_test::folder copy.sp]
} -returnCodes error -match glob -result {characterise: * holds 1 sources trrandom(2 50p 0 1 0), not the two that the trnoise copy replaces}

# WORST AND STATISTICS
test characterise-worst-1.1 {least and greatest, both orders} -body {
    list [bharal::characterise::worst {a 3.0 b 2.0} min] [bharal::characterise::worst {b 2.0 a 3.0} min] \
        [bharal::characterise::worst {a 3.0 b 2.0} max] [bharal::characterise::worst {b 2.0 a 3.0} max]
} -result {{b 2.0} {b 2.0} {a 3.0} {a 3.0}}

test characterise-worst-2.1 {a garbled figure fails} -body {
    bharal::characterise::worst {a 3.0 b x} min
} -returnCodes error -result {characterise: the figure at b is "x", not a number}

test characterise-worst-2.2 {no figures fail} -body {
    bharal::characterise::worst {} min
} -returnCodes error -result {characterise: no values to take the worst of}

test characterise-worst-2.3 {an unknown bound fails} -body {
    bharal::characterise::worst {a 1} least
} -returnCodes error -result {characterise: bound least is not min or max}

# 1, 2, 3, 4: mean 2.5, sample sigma sqrt(5/3) = 1.29099.
test characterise-statistics-1.1 {mean and sample sigma} -body {
    list [bharal::characterise::mean {1 2 3 4}] [bharal::characterise::sigma {1 2 3 4}]
} -match each_within -result {{2.5 1e-12} {1.29099 0.00001}}

test characterise-statistics-1.2 {a sigma of one value fails} -body {
    bharal::characterise::sigma {1}
} -returnCodes error -result {characterise: a standard deviation of 1 values}

# REPORT ON MADE-UP RESULTS
# Every run of the plan on the schematic, with figures made up so that the hand calculation, the
# trnoise check and the pairing each give a known answer. Among the crossed corners ss with rppd
# wcs and cap_cmim typ reads 5 % less bandwidth than the paired corners, sf with bcs and wcs 5 %
# more noise, and ff with wcs and bcs a transimpedance of 2.9 kOhm, below the 3.0 kOhm limit.
proc characterise_test::results {out args} {
    set options [dict merge {sigma_scale 1.0 trnoise 2.5 fail ""} $args]
    file delete -force $out
    file mkdir $out
    set limits [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]]
    lassign [bharal::characterise::plan $limits [file join $bharal::root netlist tia.spice] $out] plan pair
    set kit [bharal::characterise::kit_mismatch [file join $::env(PDK_ROOT) ihp-sg13g2 $bharal::characterise::mismatch_file]]

    # gm/ID 10 and Zt / 2 RF = 3 kOhm / 2 kOhm / 2 = 0.75.
    set hand [bharal::characterise::pelgrom $pair $kit 10.0 0.75]
    set spread [expr {[dict get $options sigma_scale] * $hand * sqrt(39.0 / 40.0)}]
    set runs {}
    foreach job $plan {
        dict unset job run
        set value {}
        switch -- [dict get $job kind],[dict get $job bench] {
            point,ac {
                set value {zt_kohm 3.0 bw_mhz 1000.0}
                file mkdir [file join $out [dict get $job folder]]
                bharal::characterise::write [file join $out [dict get $job folder] zt.txt] " 1e6 3000\n 1e9 2000\n 1e10 100"
            }
            point,jitter { set value {jitter_ps 2.5 cross_ps 30.0 noise_mv 0.8 static_mv 0.8 static_ratio 1.0} }
            trnoise,jitter { set value [list jitter_ps [dict get $options trnoise] cross_ps 30.0 noise_mv 0.8 static_mv 0.79 static_ratio 0.99] }
            mismatch,offset { set value [list vos_mv [expr {[dict get $job seed] % 2 ? $spread : -$spread}]] }
            op,op { set value {m1_gm 0.01 m1_id 0.001 rf_ohm 2000.0} }
            crossed,ac {
                set place "[dict get $job corner] [dict get $job res] [dict get $job cap]"
                set bandwidth [expr {$place eq "ss wcs typ" ? 950.0 : 1000.0}]
                set transimpedance [expr {$place eq "ff wcs bcs" ? 2.9 : 3.5}]
                set value [list zt_kohm $transimpedance bw_mhz $bandwidth]
            }
            crossed,noise {
                set value [list in_na [expr {"[dict get $job corner] [dict get $job res] [dict get $job cap]" eq "sf bcs wcs" ? 210.0 : 200.0}]]
            }
            default { set value {x_unit 1.0} }
        }
        dict set job status ok
        dict set job value $value
        if {[bharal::characterise::describe $job] eq [dict get $options fail]} {
            dict set job status error
            dict set job value "spice: made-up failure"
        }
        lappend runs $job
    }
    set meta [dict create netlist netlist/tia.spice kind extracted jobs 2 cores 2 seconds 10.0 commit test \
        runs [llength $runs] pair $pair kit $kit pulses 200]
    return [list $meta $runs $hand]
}

proc characterise_test::report {args} {
    variable folder
    set out [file join $folder report]
    lassign [characterise_test::results $out {*}$args] meta runs
    file mkdir [file join $folder figures]
    bharal::characterise::report $meta $runs $out [file join $folder figures]
    return [bharal::params::slurp [file join $out tables.md]]
}

test characterise-report-1.1 {the Monte Carlo row holds its hand calculation} -body {
    set tables [characterise_test::report]
    regexp -line {^\| tt \| 40 \| .*$} $tables row
    lrange [split $row |] end-4 end-1
} -result {{ 10 } { 0.75 } { 2.68 } { 1 }}
# The kit's terms over XM1 and XM2 of 29.6 x 0.13 um at gm/ID 10, for delvto, dl, factuo and dw:
# sqrt(2.81166^2 + 2.17571^2 + 0.36047^2 + 0.01911^2) x 0.75 = 2.680 mV, the made-up values' sigma.

test characterise-report-1.2 {the pairing row finds the crossed corner below the paired one} -body {
    set tables [characterise_test::report]
    regexp -line {^\| bandwidth \| 27 \|.*$} $tables row
    set row
} -result {| bandwidth | 27 | min 700 | 1000 at tt typ typ | 950 at ss wcs typ | 5.0 % | 0 of 45 |}

test characterise-report-1.4 {the pairing row finds the crossed corner above the paired one for a greatest} -body {
    set tables [characterise_test::report]
    regexp -line {^\| input_noise \| 85 \|.*$} $tables row
    set row
} -result {| input_noise | 85 | max 300 | 200 at tt typ typ | 210 at sf bcs wcs | 5.0 % | 0 of 45 |}

test characterise-report-1.5 {the pairing row counts a crossed corner that misses the limit} -body {
    set tables [characterise_test::report]
    regexp -line {^\| transimpedance \| -40 \|.*$} $tables row
    set row
} -result {| transimpedance | -40 | min 3.0 | 3.5 at tt typ typ | 2.9 at ff wcs bcs | 17.1 % | 1 of 45 |}

test characterise-report-1.3 {the three plots are drawn, under a title that names signoff's netlist} -body {
    characterise_test::report
    lmap name {tia_zt_corners tia_offset_histogram tia_bandwidth_crossed} {
        file size [file join $characterise_test::folder figures $name.png]
    }
} -match glob -result {[1-9]* [1-9]* [1-9]*}

test characterise-report-2.1 {a Monte Carlo sigma twice the hand calculation fails} -body {
    characterise_test::report sigma_scale 2.0
} -returnCodes error -match glob -result {characterise: the characterisation fails
tt: the Monte Carlo's sigma * mV is 2.000 times the hand calculation's * mV, outside a factor of 1.4
ff: *}

test characterise-report-2.2 {a trnoise jitter 0.8 ps from the trrandom one fails} -body {
    characterise_test::report trnoise 3.3
} -returnCodes error -match glob -result {characterise: the characterisation fails
the trnoise jitter 3.3 ps is 0.8 ps from the trrandom jitter 2.5 ps*}

test characterise-report-2.3 {a failed run fails} -body {
    characterise_test::report fail "crossed noise at sf, 85 C, rppd wcs, cap_cmim wcs"
} -returnCodes error -result {characterise: the results hold a failed run, crossed noise at sf, 85 C, rppd wcs, cap_cmim wcs}

test characterise-report-2.4 {a missing run fails} -body {
    set out [file join $characterise_test::folder report]
    lassign [characterise_test::results $out] meta runs
    set runs [lrange $runs 0 end-1]
    bharal::characterise::report $meta $runs $out [file join $characterise_test::folder figures]
} -returnCodes error -result {characterise: the results hold no run crossed noise at sf, 85 C, wcs, wcs, seed 1}

test characterise-report-2.5 {a missing curve fails} -body {
    set out [file join $characterise_test::folder report]
    lassign [characterise_test::results $out] meta runs
    file delete [file join $out runs point-ac-ss-27C-seed1 zt.txt]
    bharal::characterise::report $meta $runs $out [file join $characterise_test::folder figures]
} -returnCodes error -match glob -result {characterise: the ac run at ss, 27 C left no curve *zt.txt}

# RUNS SIDE BY SIDE
test characterise-execute-1.1 {a failed run comes back as a failure, the good one with its figures} -body {
    set out [file join $characterise_test::folder execute]
    set divider [file join $characterise_test::cases runner_divider.spice]
    set plan [list \
        [bharal::characterise::job $out point good [file join $characterise_test::cases runner_good.sp] $divider tt 27] \
        [bharal::characterise::job $out point error [file join $characterise_test::cases runner_error_line.sp] $divider ss 85]]
    lassign [bharal::characterise::execute $plan 2] runs failures
    list [lmap run $runs {dict get $run status}] [dict keys [dict get [lindex $runs 0] value]] [llength $failures] \
        [string match {point error at ss, 85 C: spice: *} [lindex $failures 0]]
} -result {{ok error} mid_v 1 1}

file delete -force $characterise_test::folder
cleanupTests
