# The sizing equations against ngspice runs of linear decks that hold the same values.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval equations_simulation_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable tolerance 0.02
    variable timeout 60
    variable pi [expr {acos(-1)}]
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# DECK VALUES
# A number as ngspice reads it, with an optional scale and no unit after it.
proc equations_simulation_test::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa scale]} {
        error "not a number: $text"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# The named values of the .param lines of a deck's text. Every .param entry must read as a number.
proc equations_simulation_test::parameters {text names source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach entry [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $entry -> name text]
                    || [catch {equations_simulation_test::number $text} value]} {
                error "$source: cannot read the parameter $entry"
            }
            if {[dict exists $values $name]} {
                error "$source: the parameter $name is set twice"
            }
            dict set values $name $value
        }
    }
    set chosen [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: no parameter $name"
        }
        dict set chosen $name [dict get $values $name]
    }
    return $chosen
}

# The temperature of the deck's one .temp line, in kelvin.
proc equations_simulation_test::kelvin {text source} {
    set lines [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*\.temp\M}]
    if {[llength $lines] != 1} {
        error "$source: expected one .temp line, found [llength $lines]"
    }
    if {![regexp -nocase {^\s*\.temp\s+(\S+)\s*$} [lindex $lines 0] -> celsius]
            || [catch {equations_simulation_test::number $celsius} value]} {
        error "$source: cannot read [string trim [lindex $lines 0]]"
    }
    return [expr {$value + 273.15}]
}

proc equations_simulation_test::deck {name} {
    variable cases
    set path [file join $cases equations_$name.sp]
    if {![file readable $path]} {
        error "equations_simulation: cannot read the deck $path"
    }
    return [bharal::params::slurp $path]
}

# RUN A DECK
# Returns the figures the deck prints, and fails when one of those named is missing.
proc equations_simulation_test::run {name figures} {
    variable cases
    variable timeout
    set deck equations_$name.sp
    set folder [file join $bharal::root build runs equations-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases $deck] [file join $folder deck.sp]
    bharal::spice::write_init $folder $deck
    bharal::spice::simulate $folder $deck $timeout
    set printed [bharal::spice::figures $folder $deck]
    foreach figure $figures {
        if {![dict exists $printed $figure]} {
            error "equations_simulation: $deck printed no $figure, see [file join $folder run.log]"
        }
    }
    return $printed
}

# COMPARE
# Prints both figures and the error, and returns the label when the error is over the tolerance.
proc equations_simulation_test::compare {label equation simulated {names {equation ngspice}}} {
    variable tolerance
    set error [expr {($equation - $simulated) / $simulated}]
    puts [format "%s: %s %.5g, %s %.5g, %+.2f %%" $label [lindex $names 0] $equation [lindex $names 1] $simulated \
        [expr {100 * $error}]]
    if {!([string is double -strict $error] && abs($error) <= $tolerance)} {
        return [list $label]
    }
    return {}
}

# Each equation pole against the nearest ngspice pole not yet taken, the error relative to its magnitude.
proc equations_simulation_test::compare_poles {equation simulated} {
    variable tolerance
    if {[llength $equation] != [llength $simulated]} {
        return [list "[llength $equation] poles against [llength $simulated]"]
    }
    set misses {}
    set index 0
    foreach pole $equation {
        lassign $pole re im
        set best -1
        set distance Inf
        foreach found $simulated candidate [lsearch -all $simulated *] {
            lassign $found foundRe foundIm
            if {hypot($foundRe - $re, $foundIm - $im) < $distance} {
                set distance [expr {hypot($foundRe - $re, $foundIm - $im)}]
                set best $candidate
            }
        }
        lassign [lindex $simulated $best] foundRe foundIm
        set simulated [lreplace $simulated $best $best]
        set error [expr {$distance / hypot($re, $im)}]
        puts [format "pole %d: equation %.5g %+.5gj, ngspice %.5g %+.5gj rad/s, %.2f %% of its magnitude" \
            [incr index] $re $im $foundRe $foundIm [expr {100 * $error}]]
        if {$error > $tolerance} {
            lappend misses "pole $index"
        }
    }
    return $misses
}

# TOLERANCE
foreach {name equation result} {
    inside 1.019 {}
    past 1.021 label
    below 0.979 label
} {
    test equations-simulation-tolerance-$name "2 % between equation and ngspice, $name" -body {
        equations_simulation_test::compare label $equation 1.0 {equation given}
    } -result $result
}

test equations-simulation-tolerance-not-a-number {an equation that is not a number fails} -body {
    equations_simulation_test::compare label NaN 1.0 {equation given}
} -returnCodes error -match glob -result {*non-numeric*}

test equations-simulation-poles-order {poles match whatever order ngspice gives them in} -body {
    equations_simulation_test::compare_poles {{-1.0 0.0} {-2.0 -3.0} {-2.0 3.0}} {{-2.0 3.0} {-1.0 0.0} {-2.0 -3.0}}
} -result {}

test equations-simulation-poles-past {a pole 2.1 % of its magnitude away misses} -body {
    equations_simulation_test::compare_poles {{-1.0 0.0} {-2.0 -3.0} {-2.0 3.0}} {{-1.021 0.0} {-2.0 -3.0} {-2.0 3.0}}
} -result {{pole 1}}

test equations-simulation-poles-count {a missing pole misses} -body {
    equations_simulation_test::compare_poles {{-1.0 0.0} {-2.0 -3.0} {-2.0 3.0}} {{-1.0 0.0} {-2.0 -3.0}}
} -result {{3 poles against 2}}

# DECK READER
test equations-simulation-parameters-1 {scales read as ngspice reads them} -body {
    equations_simulation_test::parameters ".param a=1.3k b=20m c=1meg d=0.9p e=1.5g f=2e3 g=.5\n" {a b c d e f g} text
} -result {a 1300.0 b 0.02 c 1000000.0 d 9e-13 e 1500000000.0 f 2000.0 g 0.5}

test equations-simulation-parameters-2 {a missing parameter fails} -body {
    equations_simulation_test::parameters ".param a=1\n" {a b} text
} -returnCodes error -result {text: no parameter b}

foreach {name line} {
    unit {.param r=2kohm}
    expression {.param rn={gamma/gm}}
    spaced {.param r = 2k}
    empty {.param r=}
} {
    test equations-simulation-parameters-$name "a parameter that is not a plain number fails ($name)" -body {
        equations_simulation_test::parameters "$line\n" {r} text
    } -returnCodes error -match glob -result {text: cannot read the parameter *}
}

test equations-simulation-parameters-twice {a parameter set twice fails} -body {
    equations_simulation_test::parameters ".param r=1k\n.param r=2k\n" {r} text
} -returnCodes error -result {text: the parameter r is set twice}

test equations-simulation-temperature-1 {26.85 C is 300 K} -body {
    expr {abs([equations_simulation_test::kelvin ".temp 26.85\n" text] - 300) < 1e-9}
} -result 1

test equations-simulation-temperature-2 {a deck without .temp fails} -body {
    equations_simulation_test::kelvin ".param r=1k\n" text
} -returnCodes error -result {text: expected one .temp line, found 0}

# RESISTOR NOISE
test equations-simulation-resistor-noise {resistor_noise against ngspice's input noise within 2 %} -body {
    set text [equations_simulation_test::deck resistor_noise]
    set values [equations_simulation_test::parameters $text {r bw} resistor_noise]
    set equation [bharal::equations::resistor_noise -r [dict get $values r] -bandwidth [dict get $values bw] \
        -temp [equations_simulation_test::kelvin $text resistor_noise]]
    set figures [equations_simulation_test::run resistor_noise inoise_total]
    equations_simulation_test::compare "noise current (A rms)" $equation [dict get $figures inoise_total]
} -result {}

# INPUT-REFERRED NOISE
test equations-simulation-input-noise {input_noise against ngspice's input noise, each term within 2 %} -body {
    set text [equations_simulation_test::deck input_noise]
    set values [equations_simulation_test::parameters $text {rf gm gamma ct bw} input_noise]
    dict with values {
        set equation [bharal::equations::input_noise -rf $rf -gm $gm -gamma $gamma -ct $ct -b1 $bw -b2 $bw \
            -temp [equations_simulation_test::kelvin $text input_noise]]
    }
    set figures [equations_simulation_test::run input_noise \
        {inoise_total inoise_total_rfp inoise_total_rfn inoise_total_rchannelp inoise_total_rchanneln}]
    dict with figures {
        concat \
            [equations_simulation_test::compare "total (A rms)" [dict get $equation total_a] $inoise_total] \
            [equations_simulation_test::compare "feedback resistors (A rms)" [dict get $equation resistor_a] \
                [expr {hypot($inoise_total_rfp, $inoise_total_rfn)}]] \
            [equations_simulation_test::compare "input devices (A rms)" [dict get $equation channel_a] \
                [expr {hypot($inoise_total_rchannelp, $inoise_total_rchanneln)}]]
    }
} -result {}

# CHERRY-HOOPER CORE
test equations-simulation-cherry-hooper {cherry_hooper against an ac run within 2 %} -body {
    set values [equations_simulation_test::parameters [equations_simulation_test::deck cherry_hooper] \
        {gm1 gm2 gmf r1 c1 r2 c2} cherry_hooper]
    set equation [bharal::equations::cherry_hooper {*}[concat {*}[lmap {name value} $values {list -$name $value}]]]
    set figures [equations_simulation_test::run cherry_hooper {gain f_n_hz zeta}]
    concat \
        [equations_simulation_test::compare "low-frequency gain" [dict get $equation gain] [dict get $figures gain]] \
        [equations_simulation_test::compare "natural frequency (Hz)" [dict get $equation f_n_hz] [dict get $figures f_n_hz]] \
        [equations_simulation_test::compare "damping" [dict get $equation zeta] [dict get $figures zeta]]
} -result {}

# CLOSED-LOOP POLES
test equations-simulation-tia-poles {tia_poles against ngspice's pole-zero analysis within 2 %} -body {
    set values [equations_simulation_test::parameters [equations_simulation_test::deck tia_poles] \
        {gm1 gm2 gmf r1 c1 r2 c2 rf ct} tia_poles]
    set core [bharal::equations::cherry_hooper {*}[concat {*}[lmap name {gm1 gm2 gmf r1 c1 r2 c2} {
        list -$name [dict get $values $name]
    }]]]
    set equation [bharal::equations::tia_poles -gain [dict get $core gain] -omega_n [dict get $core omega_n] \
        -zeta [dict get $core zeta] -rf [dict get $values rf] -ct [dict get $values ct]]
    set figures [equations_simulation_test::run tia_poles \
        {pole_1_re pole_1_im pole_2_re pole_2_im pole_3_re pole_3_im}]
    set simulated [lmap index {1 2 3} {
        list [dict get $figures pole_${index}_re] [dict get $figures pole_${index}_im]
    }]
    equations_simulation_test::compare_poles $equation $simulated
} -result {}

test equations-simulation-tia-poles-complex {the closed loop of the deck has a complex pair} -body {
    set values [equations_simulation_test::parameters [equations_simulation_test::deck tia_poles] \
        {gm1 gm2 gmf r1 c1 r2 c2 rf ct} tia_poles]
    set core [bharal::equations::cherry_hooper {*}[concat {*}[lmap name {gm1 gm2 gmf r1 c1 r2 c2} {
        list -$name [dict get $values $name]
    }]]]
    set poles [bharal::equations::tia_poles -gain [dict get $core gain] -omega_n [dict get $core omega_n] \
        -zeta [dict get $core zeta] -rf [dict get $values rf] -ct [dict get $values ct]]
    lmap pole $poles {expr {[lindex $pole 1] != 0}}
} -result {0 1 1}

# START-UP
test equations-simulation-startup {startup_time against a transient run within 2 %} -body {
    set values [equations_simulation_test::parameters [equations_simulation_test::deck startup] \
        {cbias dv ibias r_slow c_slow r_fast c_fast} startup]
    dict with values {
        set arguments [list -cbias $cbias -dv $dv -ibias $ibias]
        set slow [expr {$r_slow * $c_slow}]
        set fast [expr {$r_fast * $c_fast}]
    }
    set both [bharal::equations::startup_time {*}$arguments -nodes [list fast $fast slow $slow]]
    set alone [bharal::equations::startup_time {*}$arguments -nodes [list fast $fast]]
    set figures [equations_simulation_test::run startup {ramp_s slow_s fast_s}]
    puts "slowest node: [dict get $both node]"
    concat \
        [expr {[dict get $both node] eq "slow" ? {} : {slowest node}}] \
        [equations_simulation_test::compare "bias ramp (s)" [dict get $both ramp_s] [dict get $figures ramp_s]] \
        [equations_simulation_test::compare "start-up, slow node at 98 % (s)" [dict get $both total_s] [dict get $figures slow_s]] \
        [equations_simulation_test::compare "fast node alone at 98 % (s)" [dict get $alone total_s] [dict get $figures fast_s]]
} -result {}

# TRANSIMPEDANCE LIMIT
# The deck's core: A0 = gm ra and fA = 1 / (2 pi ra ca).
proc equations_simulation_test::limit_values {} {
    variable pi
    set values [equations_simulation_test::parameters [equations_simulation_test::deck transimpedance_limit] \
        {gm ra ca rf ct} transimpedance_limit]
    dict with values {
        set a0 [expr {$gm * $ra}]
        set fa [expr {1 / (2 * $pi * $ra * $ca)}]
        set x [expr {2 * $pi * $fa * $rf * $ct}]
        dict set values a0 $a0
        dict set values fa $fa
        dict set values q [expr {sqrt($x * (1 + $a0)) / (1 + $x)}]
    }
    return $values
}

test equations-simulation-transimpedance-butterworth {the deck's RF gives Q = 1/sqrt(2) within 1e-3} -body {
    set q [dict get [equations_simulation_test::limit_values] q]
    puts [format "Q of the deck: %.5f" $q]
    expr {abs($q - sqrt(0.5)) < 1e-3}
} -result 1

test equations-simulation-transimpedance-limit {transimpedance_limit at ngspice's bandwidth against RF A0 / (1 + A0) within 2 %} -body {
    set values [equations_simulation_test::limit_values]
    dict with values {
        set transimpedance [expr {$rf * $a0 / (1 + $a0)}]
        set gbw [expr {$a0 * $fa}]
    }
    set figures [equations_simulation_test::run transimpedance_limit {rt_ohm f3db_hz}]
    set bandwidth [dict get $figures f3db_hz]
    set limit [bharal::equations::transimpedance_limit -gbw $gbw -ct [dict get $values ct] -bandwidth $bandwidth]
    set widest [bharal::equations::bandwidth_limit -gbw $gbw -ct [dict get $values ct] -rt $transimpedance]
    concat \
        [equations_simulation_test::compare "transimpedance (Ohm)" $transimpedance [dict get $figures rt_ohm] \
            {{RF A0 / (1 + A0)} ngspice}] \
        [equations_simulation_test::compare "transimpedance limit (Ohm)" $limit $transimpedance \
            {{equation at ngspice's f3dB} {RF A0 / (1 + A0)}}] \
        [equations_simulation_test::compare "bandwidth limit (Hz)" $widest $bandwidth \
            {{equation at RF A0 / (1 + A0)} {ngspice's f3dB}}]
} -result {}

cleanupTests
