# The gm/ID tables against a second simulation of a single transistor.
namespace eval bharal::crosscheck {
    variable tolerance 0.05

    # The bias point of the check, at tt and 27 C.
    variable point {l 0.13 vds 0.6 vsb 0 gmid 12}

    # h21 falls at 20 dB per decade at this frequency, well below fT.
    variable extrapolation 1e9
}

# COMPARE ONE DEVICE
# Returns a dict of figure to {table simulated error}, with the error relative to the simulation.
proc bharal::crosscheck::device {table device} {
    variable point
    if {[dict get $table corner] ne "tt"} {
        error "crosscheck: the check runs on the tt table, not [dict get $table corner]"
    }
    set row [bharal::tables::lookup $table -device $device -temp 27 -l [dict get $point l] \
        -vds [dict get $point vds] -vsb [dict get $point vsb] -gmid [dict get $point gmid]]
    set simulated [bharal::crosscheck::simulate $device [dict get $row VGS] [dict get $row W] [dict get $row L] [dict get $row VDS]]

    set result [dict create vgs [dict get $row VGS] ft_direct_hz [dict get $simulated ft_direct_hz]]
    foreach figure [bharal::crosscheck::figures] {
        set ours [dict get $row $figure]
        set theirs [dict get $simulated $figure]
        dict set result $figure [list $ours $theirs [expr {($ours - $theirs) / $theirs}]]
    }
    return $result
}

proc bharal::crosscheck::figures {} {
    return {ID/W gm/ID gm/gds gmb fT cgg cgd cdd vth}
}

# AGREEMENT
# Returns the figures whose error is larger than the tolerance.
proc bharal::crosscheck::misses {result} {
    variable tolerance
    set misses {}
    foreach figure [bharal::crosscheck::figures] {
        if {![dict exists $result $figure]} {
            error "crosscheck: the result has no $figure"
        }
        lassign [dict get $result $figure] ours theirs error
        if {![bharal::tables::finite $error] || abs($error) > $tolerance} {
            lappend misses $figure
        }
    }
    return $misses
}

# SINGLE-TRANSISTOR DECK
# XM gives ID, gm and vth from the operating point, gds and gmb from 20 mV steps of VDS and VSB,
# and fT from h21 with its gate fed by an ac current through a 1 H choke and its drain shorted
# by its source. vth is the model's own value in both, so it checks only the table's bookkeeping.
# XG and XD give the capacitances the plain way, one with its gate driven and one with its
# drain driven, each at 10 MHz with every other terminal held by its source.
proc bharal::crosscheck::deck {device vgs width length vds} {
    variable extrapolation
    set kit $::bharal::spice::kit
    set sign [dict get {sg13_lv_nmos "" sg13_lv_pmos -} $device]
    set bulkSign [dict get {sg13_lv_nmos - sg13_lv_pmos ""} $device]
    set high [bharal::tables::number [expr {$vds + 0.01}]]
    set low [bharal::tables::number [expr {$vds - 0.01}]]
    set lines [list \
        "Single $device at one bias point" \
        ".lib \$PDK_ROOT/$kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "VG gate_bias 0 dc $sign$vgs" \
        "LG gate_bias gate 1" \
        "IG 0 gate dc 0 ac 1" \
        "VD drain 0 dc $sign$vds" \
        "VB bulk 0 dc 0" \
        "XM drain gate 0 bulk $device w=${width}u l=${length}u ng=1" \
        "VGG gate_g 0 dc $sign$vgs ac 1" \
        "VDG drain_g 0 dc $sign$vds" \
        "XG drain_g gate_g 0 0 $device w=${width}u l=${length}u ng=1" \
        "VGD gate_d 0 dc $sign$vgs" \
        "VDD drain_d 0 dc $sign$vds ac 1" \
        "XD drain_d gate_d 0 0 $device w=${width}u l=${length}u ng=1" \
        "" \
        ".control" \
        "* OPERATING POINT" \
        "op" \
        "let id_a = abs(i(VD))" \
        "let gm_s = @n.xm.n$device\[gm\]" \
        "let vth_v = @n.xm.n$device\[vth\]" \
        "print id_a gm_s vth_v" \
        "" \
        "* VDS STEP" \
        "alter VD dc = $sign$high" \
        "op" \
        "let id_high_a = abs(i(VD))" \
        "print id_high_a" \
        "alter VD dc = $sign$low" \
        "op" \
        "let id_low_a = abs(i(VD))" \
        "print id_low_a" \
        "alter VD dc = $sign$vds" \
        "" \
        "* VSB STEP" \
        "alter VB dc = ${bulkSign}0.01" \
        "op" \
        "let id_reverse_a = abs(i(VD))" \
        "print id_reverse_a" \
        "alter VB dc = [expr {$bulkSign eq "-" ? "" : "-"}]0.01" \
        "op" \
        "let id_forward_a = abs(i(VD))" \
        "print id_forward_a" \
        "alter VB dc = 0" \
        "" \
        "* CURRENT GAIN" \
        "* The measures write their lines to measures.txt, and only the figures below are printed." \
        "ac dec 100 100meg 1t" \
        "let h21 = mag(i(VD))" \
        "meas ac ft_direct when h21=1 >> measures.txt" \
        "meas ac h21_low find h21 at=$extrapolation >> measures.txt" \
        "let ft_direct_hz = ft_direct" \
        "let ft_extrapolated_hz = h21_low*$extrapolation" \
        "print ft_direct_hz ft_extrapolated_hz" \
        "" \
        "* CAPACITANCES AT 10 MHZ" \
        "* The sources' currents flow out of the devices, hence the signs." \
        "ac lin 1 10meg 10meg" \
        "let cgg_f = -imag(i(VGG))/(2*pi*10e6)" \
        "let cgd_f = imag(i(VGD))/(2*pi*10e6)" \
        "let cdd_f = -imag(i(VDD))/(2*pi*10e6)" \
        "print cgg_f cgd_f cdd_f" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# SIMULATION
proc bharal::crosscheck::simulate {device vgs width length vds} {
    set name crosscheck-$device.sp
    set folder [file join $::bharal::root build runs crosscheck-$device-[pid]]
    file delete -force $folder
    file mkdir $folder
    bharal::spice::write_init $folder $name
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [bharal::crosscheck::deck $device $vgs $width $length $vds]
    close $channel
    bharal::spice::simulate $folder $name 300
    set figures [bharal::spice::figures $folder $name]
    foreach name {id_a gm_s vth_v id_high_a id_low_a id_reverse_a id_forward_a ft_direct_hz ft_extrapolated_hz cgg_f cgd_f cdd_f} {
        if {![dict exists $figures $name]} {
            error "crosscheck: the $device run printed no $name, see [file join $folder run.log]"
        }
    }

    set id [dict get $figures id_a]
    set gm [dict get $figures gm_s]
    set gds [expr {([dict get $figures id_high_a] - [dict get $figures id_low_a]) / 0.02}]
    set gmb [expr {([dict get $figures id_forward_a] - [dict get $figures id_reverse_a]) / 0.02}]
    return [dict create ID/W [expr {$id / $width}] gm/ID [expr {$gm / $id}] gm/gds [expr {$gm / $gds}] \
        gmb $gmb vth [dict get $figures vth_v] \
        fT [dict get $figures ft_extrapolated_hz] ft_direct_hz [dict get $figures ft_direct_hz] \
        cgg [dict get $figures cgg_f] cgd [dict get $figures cgd_f] cdd [dict get $figures cdd_f]]
}

# COMMAND
# Prints the comparison as a table and fails on a miss.
proc bharal::crosscheck::main {args} {
    variable tolerance
    variable point
    set usage "usage: bharal crosscheck ?--table FILE?"
    set path [file join $::bharal::root build tables tt.tsv]
    if {[llength $args] == 2 && [lindex $args 0] eq "--table"} {
        set path [lindex $args 1]
    } elseif {[llength $args] != 0} {
        error $usage
    }
    set table [bharal::tables::load $path]
    puts "Second simulation of $path at tt, 27 C, L [dict get $point l] um, VDS [dict get $point vds] V,\
        VSB [dict get $point vsb] V and gm/ID [dict get $point gmid] /V."
    puts ""
    puts "| device | VGS (V) | figure | table | single transistor | error |"
    puts "|---|---|---|---|---|---|"
    set failed {}
    foreach device $bharal::tables::devices {
        set result [bharal::crosscheck::device $table $device]
        foreach figure [bharal::crosscheck::figures] {
            lassign [dict get $result $figure] ours theirs error
            puts [format "| %s | %.4f | %s | %.5g | %.5g | %+.2f %% |" $device [dict get $result vgs] $figure $ours $theirs [expr {100 * $error}]]
        }
        puts [format "| %s | %.4f | fT where h21 crosses 1 | | %.5g | |" $device [dict get $result vgs] [dict get $result ft_direct_hz]]
        foreach figure [bharal::crosscheck::misses $result] {
            lappend failed "$device $figure"
        }
    }
    if {[llength $failed] > 0} {
        error "crosscheck: outside [expr {100 * $tolerance}] %: [join $failed {, }]"
    }
}
