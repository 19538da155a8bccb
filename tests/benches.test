# The TIA's benches on stand-in circuits, and the ngspice runner.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal
source [file join [file dirname [info script]] matches.tcl]

namespace eval benches_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable fixtures [file normalize [file join [file dirname [info script]] fixtures]]
    variable benches [file join $bharal::root benches tia]
    variable folder [bharal::test_folder benches]
    variable runs [dict create]
}

# RUN A BENCH ONCE
proc benches_test::figures {bench netlist args} {
    variable benches
    variable runs
    set key [list $bench $netlist {*}$args]
    if {![dict exists $runs $key]} {
        dict set runs $key [bharal::spice::run [file join $benches $bench.sp] $netlist {*}$args]
    }
    return [dict get $runs $key]
}

proc benches_test::standin {bench standin} {
    variable cases
    return [benches_test::figures $bench [file join $cases tia_$standin.spice] -corner tt -temp 27]
}

proc benches_test::figure {bench standin name} {
    return [dict get [benches_test::standin $bench $standin] $name]
}

proc benches_test::tia {bench} {
    return [benches_test::figures $bench [file join $bharal::root netlist tia.spice] -corner fs -temp 85]
}

proc benches_test::run {deck args} {
    variable cases
    return [bharal::spice::run [file join $cases $deck] [file join $cases runner_divider.spice] {*}$args]
}

# MATCH BETWEEN TWO BOUNDS
# The expected result is a lower and an upper bound, both excluded.
proc benches_test::between {expected actual} {
    lassign $expected low high
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {$actual > $low && $actual < $high}]
}
customMatch benches_between benches_test::between

# READ A LOG
# The log goes into a fresh folder under build/ as run.log, beside an empty run.err.
proc benches_test::read_log {log} {
    variable folder
    set run [file join $folder [file rootname [file tail $log]]]
    file delete -force $run
    file mkdir $run
    file copy $log [file join $run run.log]
    close [open [file join $run run.err] w]
    return [bharal::spice::figures $run [file tail $log]]
}

# AC BENCH
# Resonance: each input current through 1.5 kOhm, then H = 1/(1 + s/(Q w0) + (s/w0)^2), f0 = 1 GHz, Q = 1.
# At 10 MHz, x = 0.01 and |H|^-2 = (1 - x^2)^2 + x^2 = 0.99990001, so |H| = 1.0000500.
test benches-ac-1.1 {resonance: differential transimpedance at 10 MHz} -body {
    benches_test::figure ac ac_resonance zt_kohm
} -match within -result {3.00015 1%}
# 2 x 1.5 kOhm x 1.0000500. A single-ended reading would be half.

test benches-ac-1.2 {resonance: single-ended transimpedance at 10 MHz} -body {
    benches_test::figure ac ac_resonance zt_se_kohm
} -match within -result {1.500075 1%}
# 1.5 kOhm x 1.0000500, the INN side carries no current.

test benches-ac-1.3 {resonance: bandwidth} -body {
    benches_test::figure ac ac_resonance bw_mhz
} -match within -result {1271.15 1%}
# With u = x^2, |H|^-2 = (1 - u)^2 + u = 10^0.3/1.0001 = 1.995063, so u = (1 + sqrt(4 x 1.995063 - 3))/2 = 1.615824
# and f = 1 GHz x sqrt(u) = 1271.15 MHz.

test benches-ac-1.4 {resonance: peaking is positive} -body {
    benches_test::figure ac ac_resonance peaking_db
} -match within -result {1.2490 0.05}
# |H|max = Q/sqrt(1 - 1/(4 Q^2)) = 1.1547005, over 1.0000500 at 10 MHz: 20 log10(1.1546428) = 1.2490 dB.

test benches-ac-1.5 {resonance: supply current from VDD is positive} -body {
    benches_test::figure ac ac_resonance idd_ma
} -match within -result {5.0 1%}
# 1.2 V across 240 Ohm.

test benches-ac-1.6 {resonance: output DC level is the mean of both outputs} -body {
    benches_test::figure ac ac_resonance out_dc_v
} -match within -result {0.85 0.1%}
# (0.9 V + 0.8 V)/2.

test benches-ac-1.7 {resonance: core DC level is the mean of XP and XN} -body {
    benches_test::figure ac ac_resonance x_dc_v
} -match within -result {0.78 0.1%}
# (0.7 + 0.6)/2 x 1.2 V. XP alone would read 0.84 V, XN alone 0.72 V.

test benches-ac-1.8 {resonance: tail drains, each on its own node} -body {
    list [benches_test::figure ac ac_resonance tail1_v] \
        [benches_test::figure ac ac_resonance tail2_v] \
        [benches_test::figure ac ac_resonance tail3_v]
} -match each_within -result {{0.3 0.001} {0.24 0.001} {0.36 0.001}}
# 0.25, 0.2 and 0.3 of 1.2 V. The nodes lie 60 mV apart or more, so 1 mV tells them apart.

test benches-ac-1.9 {resonance: the bench returns only its figures} -body {
    lsort [dict keys [benches_test::standin ac ac_resonance]]
} -result {bw_mhz idd_ma out_dc_v peaking_db tail1_v tail2_v tail3_v x_dc_v zt_kohm zt_se_kohm}

# Pole: each input current through 2 kOhm and one pole at 500 MHz.
test benches-ac-2.1 {pole: differential transimpedance at 10 MHz} -body {
    benches_test::figure ac ac_pole zt_kohm
} -match within -result {3.9992 1%}
# 4 kOhm/sqrt(1 + (10/500)^2) = 4 kOhm/1.0002 = 3.9992 kOhm.

test benches-ac-2.2 {pole: single-ended transimpedance at 10 MHz} -body {
    benches_test::figure ac ac_pole zt_se_kohm
} -match within -result {1.9996 1%}

test benches-ac-2.3 {pole: bandwidth} -body {
    benches_test::figure ac ac_pole bw_mhz
} -match within -result {499.014 1%}
# 1 + (f/fp)^2 = 10^0.3 x (1 + 0.02^2) = 1.996060, so f = 500 MHz x 0.998028 = 499.014 MHz.

test benches-ac-2.4 {pole: no peaking reads 0} -body {
    benches_test::figure ac ac_pole peaking_db
} -match within -result {0 0.01}
# The magnitude falls from 10 MHz on.

test benches-ac-2.5 {pole: supply current} -body {
    benches_test::figure ac ac_pole idd_ma
} -match within -result {2.0 1%}
# 1.2 V across 600 Ohm.

# Late bump: each input current through 1 kOhm into H = 1/(1 + jf/100 MHz) + 1.2 B, where B is a series RLC
# band-pass of 3 GHz and Q = 3, B = j(x/Q)/(1 - x^2 + jx/Q) with x = f/3 GHz. |H| falls through the -3 dB
# level at 98.24 MHz, rises through it again at 2424 MHz, peaks at 3.01 GHz and falls through it at 3810 MHz.
# We solved |H(f)|/|H(10 MHz)| = 10^(-3/20) and its maximum numerically from this expression.
test benches-ac-3.1 {late bump: transimpedance at 10 MHz} -body {
    benches_test::figure ac ac_late_bump zt_kohm
} -match within -result {1.98981 1%}
# 2 kOhm x |1/(1 + 0.1j) + 1.2 B(10 MHz)| = 2 kOhm x 0.994907.

test benches-ac-3.2 {late bump: bandwidth is the first fall, not the last} -body {
    benches_test::figure ac ac_late_bump bw_mhz
} -match within -result {98.238 1%}

test benches-ac-3.3 {late bump: peaking is the maximum over the whole sweep} -body {
    benches_test::figure ac ac_late_bump peaking_db
} -match within -result {1.6425 0.05}
# |H| = 1.2022 at 3.01 GHz, over 0.994907 at 10 MHz.

test benches-ac-4.1 {flat: a bandwidth beyond the sweep fails the run} -body {
    benches_test::figure ac ac_flat bw_mhz
} -returnCodes error -match glob -result {*ac.sp has a failed measure*bw_hz*}

# NOISE BENCH
# 1 kOhm from each input to VSS with the bench's 0.5 pF: fp = 1/(2 pi 1 kOhm 0.5 pF) = 318.31 MHz.
# Output noise: 2 x 4kTR x fp x (atan(2 GHz/fp) - atan(1 kHz/fp)) at 300.15 K = (122.109 uV)^2.
# Transimpedance: 2 kOhm/sqrt(1 + (10/318.31)^2) = 1999.01 Ohm. in = 122.109 uV/1999.01 Ohm = 61.084 nA.
test benches-noise-1.1 {resistors: input noise against the differential transimpedance} -body {
    benches_test::figure noise noise_resistors in_na
} -match within -result {61.084 1%}
# Referred to the single-ended transimpedance it would read 122 nA.

test benches-noise-1.2 {resistors: the bench returns only its figure} -body {
    dict keys [benches_test::standin noise noise_resistors]
} -result {in_na}

# STARTUP BENCH
# OUTP steps from 0 to 0.9 V and OUTN from 1.2 to 0.6 V on release, each through its own RC.
# A step of size A settles into 2 % of its final value F after tau ln(A/(0.02 F)) = tau ln 50 for both.
test benches-startup-1.1 {OUTN slower: settling counts from release, the later output sets it} -body {
    benches_test::figure startup startup_outn_slower settle_ns
} -match within -result {117.36 1%}
# 30 ns x ln 50 = 117.36 ns. Counted from t = 0 it would read 127.36, and OUTP alone gives 78.24.

test benches-startup-1.2 {OUTP slower: the later output sets it} -body {
    benches_test::figure startup startup_outp_slower settle_ns
} -match within -result {117.36 1%}
# 30 ns x ln 50 again, now on OUTP. OUTN alone gives 78.24.

test benches-startup-1.3 {OUTN slower: the bench returns only its figure} -body {
    dict keys [benches_test::standin startup startup_outn_slower]
} -result {settle_ns}

test benches-startup-2.1 {stuck: outputs that never leave the band fail the run} -body {
    benches_test::figure startup startup_stuck settle_ns
} -returnCodes error -match glob -result {*startup.sp has a failed measure*settled_s*}

# POWERDOWN BENCH
test benches-powerdown-1.1 {switch: only the leak is left, and it reads positive} -body {
    benches_test::figure powerdown powerdown_switch ipd_ua
} -match within -result {1.0 1%}
# 1.2 V across 1.2 MOhm. The 5 mA branch is off once PD is at VDD.

test benches-powerdown-1.2 {decay: the average is taken 1.9 to 2 us after PD rises} -body {
    benches_test::figure powerdown powerdown_decay ipd_ua
} -match within -result {1.7655 1%}
# 1 uA + 100 uA x (400 ns/100 ns) x (exp(-1.9/0.4) - exp(-2.0/0.4)) = 1 uA + 0.7655 uA.
# Taken 1.9 to 2 us after t = 0 it would read 2.262 uA.

test benches-powerdown-1.3 {switch: the bench returns only its figure} -body {
    dict keys [benches_test::standin powerdown powerdown_switch]
} -result {ipd_ua}

# RUNNER
test benches-runner-1.1 {a good deck returns its figures} -body {
    benches_test::run runner_good.sp
} -result {mid_v 0.6}

test benches-runner-1.2 {the header sets vdd} -body {
    benches_test::run runner_good.sp -vdd 1.0
} -result {mid_v 0.5}

test benches-runner-2.1 {a failed measure fails the run} -body {
    benches_test::run runner_failing_measure.sp
} -returnCodes error -match glob -result {*runner_failing_measure.sp has a failed measure*}

test benches-runner-2.2 {an error line fails the run} -body {
    benches_test::run runner_error_line.sp
} -returnCodes error -match glob -result {*runner_error_line.sp has an error*v(nowhere)*}

test benches-runner-2.3 {a figure that is not a number fails the run} -body {
    benches_test::run runner_not_a_number.sp
} -returnCodes error -match glob -result {*runner_not_a_number.sp has an unexpected line "mid_v = nan"*}

test benches-runner-2.4 {a non-zero exit code fails the run} -body {
    benches_test::run runner_exit_code.sp
} -returnCodes error -match glob -result {*runner_exit_code.sp exited with code 3*}

test benches-runner-2.5 {a figure printed twice fails the run} -body {
    benches_test::run runner_twice.sp
} -returnCodes error -match glob -result {*runner_twice.sp has mid_v printed twice*}

test benches-runner-2.6 {a deck with its own models fails} -body {
    benches_test::run runner_own_models.sp
} -returnCodes error -match glob -result {*runner_own_models.sp carries its own .lib*}

test benches-runner-2.7 {a missing deck fails} -body {
    benches_test::run runner_missing.sp
} -returnCodes error -match glob -result {*cannot read the deck*runner_missing.sp}

test benches-runner-2.8 {a missing netlist fails} -body {
    bharal::spice::run [file join $benches_test::cases runner_good.sp] [file join $benches_test::cases missing.spice]
} -returnCodes error -match glob -result {*cannot read the netlist*missing.spice*runner_good.sp*}

test benches-runner-2.9 {an unknown corner fails} -body {
    benches_test::run runner_good.sp -corner nocorner
} -returnCodes error -match glob -result {*unknown corner nocorner*runner_good.sp*}

test benches-runner-2.10 {a run past its time-out fails} -body {
    benches_test::run runner_endless.sp -timeout 2
} -returnCodes error -match glob -result {*runner_endless.sp timed out after 2 s*}

# RUNNER LOGS
# The fixture is a real run's log of the ac bench on the TIA at fs, 85 C, trimmed.
test benches-log-1.1 {the rppd vmax warnings of a real run are accepted} -body {
    benches_test::read_log [file join $benches_test::fixtures ac_tia_fs_85C.txt]
} -result {idd_ma 5.01172 out_dc_v 0.8021965 x_dc_v 0.8173446 tail1_v 0.3144127 tail2_v 0.3040887 tail3_v 0.3149653 zt_kohm 3.747255 bw_mhz 1173.97 peaking_db 0.0 zt_se_kohm 1.873627}

test benches-log-1.2 {a jmax warning of the same device fails the run} -body {
    benches_test::read_log [file join $benches_test::cases runner_jmax_warning.txt]
} -returnCodes error -match glob -result {*runner_jmax_warning.txt has an unexpected line "OSDI(debug) n.xdut.xrl2n.nr1: WARNING: Ip1 current density is greater than specified by jmax"*}

test benches-log-1.3 {a vmax warning of another device fails the run} -body {
    benches_test::read_log [file join $benches_test::cases runner_vmax_other_device.txt]
} -returnCodes error -match glob -result {*runner_vmax_other_device.txt has an unexpected line "OSDI(debug) n.xdut.xrl2n.nr2: WARNING: V(i2,c) voltage is greater than specified by vmax"*}

# A singular matrix that the gmin stepping after it resolves passes. One with the stepping only
# before it fails. Both logs join lines that an ac run of the sized TIA at fs, 85 C wrote to its
# run.err and run.log into one file, and the second moves the warning after the stepping.
test benches-log-1.4 {a singular matrix followed by a completed gmin stepping passes} -body {
    benches_test::read_log [file join $benches_test::cases runner_singular_recovered.txt]
} -result {idd_ma 0.8805682 zt_kohm 3.698028}

test benches-log-1.5 {a singular matrix without a completed gmin stepping after it fails the run} -body {
    benches_test::read_log [file join $benches_test::cases runner_singular_unrecovered.txt]
} -returnCodes error -match glob -result {*runner_singular_unrecovered.txt has an unexpected line "Warning: singular matrix:  check nodes n.xdut.xm2.nsg13_lv_nmos#GP and n.xdut.xm1.nsg13_lv_nmos#GP", without a completed gmin stepping after it*}

# TIA AT FS, 85 C
# The kit's rppd prints vmax warnings at this corner, which the runner must let through.
test benches-tia-1.1 {ac returns its figures} -body {
    lsort [dict keys [benches_test::tia ac]]
} -result {bw_mhz idd_ma out_dc_v peaking_db tail1_v tail2_v tail3_v x_dc_v zt_kohm zt_se_kohm}

test benches-tia-1.2 {ac: transimpedance near 3.8 kOhm} -body {
    dict get [benches_test::tia ac] zt_kohm
} -match within -result {3.8 5%}

test benches-tia-2.1 {noise returns its figure} -body {
    dict keys [benches_test::tia noise]
} -result {in_na}

test benches-tia-2.2 {noise: input noise between 50 and 300 nA} -body {
    dict get [benches_test::tia noise] in_na
} -match benches_between -result {50 300}

test benches-tia-3.1 {powerdown returns its figure} -body {
    dict keys [benches_test::tia powerdown]
} -result {ipd_ua}

test benches-tia-3.2 {powerdown: current positive and below 5 uA} -body {
    dict get [benches_test::tia powerdown] ipd_ua
} -match benches_between -result {0 5}

# HEADER
test benches-header-1.1 {ff pairs the fast devices with the least resistance} -body {
    lrange [bharal::spice::header x.spice {-corner ff -temp -40 -seed 7 -vdd 1.2}] 1 end
} -match glob -result {{.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff} {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs} {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs} {.temp -40} {.param vdd=1.2} {.option seed=7} {.include /*/x.spice}}

test benches-header-1.2 {ss pairs the slow devices with the most resistance} -body {
    lmap line [lrange [bharal::spice::header x.spice {-corner ss -temp 85 -seed 1 -vdd 1.2}] 1 3] {lindex $line end}
} -result {mos_ss res_wcs cap_wcs}

test benches-header-1.3 {fs and sf keep the typical passives} -body {
    lmap corner {fs sf} {
        lmap line [lrange [bharal::spice::header x.spice [list -corner $corner -temp 27 -seed 1 -vdd 1.2]] 1 3] {lindex $line end}
    }
} -result {{mos_fs res_typ cap_typ} {mos_sf res_typ cap_typ}}

file delete -force $benches_test::folder

cleanupTests
