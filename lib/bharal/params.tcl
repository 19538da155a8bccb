namespace eval bharal::params {}

# VARIABLES OF A PARAMETER FILE
# The file is evaluated in a safe interpreter, so it can only set variables. Returns a dict of
# those of the names that it sets.
proc bharal::params::variables {path names} {
    if {![file readable $path]} {
        error "params: cannot read $path"
    }
    set text [bharal::params::slurp $path]
    set safe [interp create -safe]
    set values [dict create]
    try {
        if {[catch {$safe eval $text} message]} {
            error "params: $path does not evaluate: $message"
        }
        foreach name $names {
            if {[$safe eval [list info exists $name]]} {
                dict set values $name [$safe eval [list set $name]]
            }
        }
    } finally {
        interp delete $safe
    }
    return $values
}

# READ A PARAMETER FILE
proc bharal::params::read {path} {
    set values [bharal::params::variables $path {block instances}]
    foreach name {block instances} {
        if {![dict exists $values $name]} {
            error "params: $path sets no $name"
        }
    }
    set block [dict get $values block]
    set instances [dict get $values instances]
    if {[catch {dict size $instances}] || [dict size $instances] == 0} {
        error "params: instances in $path is not a list of names and values"
    }
    dict for {name values} $instances {
        bharal::params::check $path $name $values
    }
    return [dict create block $block instances $instances]
}

proc bharal::params::slurp {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# CHECK ONE INSTANCE
proc bharal::params::check {path name values} {
    if {[catch {dict size $values}]} {
        error "params: $name in $path is not a list of keys and values"
    }
    if {![dict exists $values model]} {
        error "params: $name in $path has no model"
    }
    set model [dict get $values model]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos { set keys {w l ng} }
        rppd { set keys {w l b m} }
        cap_cmim { set keys {w l m} }
        default { error "params: $name in $path has model $model, which is not one of sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim" }
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "params: $name in $path has no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value < 0} {
            error "params: $name $key = $value in $path is not a number"
        }
    }
    foreach key {ng m} {
        if {[dict exists $values $key] && ![string is integer -strict [dict get $values $key]]} {
            error "params: $name $key in $path is not a whole number"
        }
    }
}

# READ THE PREDICTIONS
# The sizer's predicted figures, a dict of point to a dict of figure names and numbers. The
# file is evaluated in a safe interpreter as in read. A point or a figure written twice fails,
# because the dict would keep only the last.
proc bharal::params::predictions {path} {
    set values [bharal::params::variables $path predictions]
    if {![dict exists $values predictions]} {
        error "params: $path sets no predictions"
    }
    set predictions [dict get $values predictions]
    if {[catch {dict size $predictions} size] || $size == 0} {
        error "params: predictions in $path is not a list of points and figures"
    }
    if {2 * $size != [llength $predictions]} {
        error "params: predictions in $path names a point twice"
    }
    dict for {point figures} $predictions {
        if {[catch {dict size $figures} size] || $size == 0} {
            error "params: the predictions of $point in $path are not a list of figures and values"
        }
        if {2 * $size != [llength $figures]} {
            error "params: the predictions of $point in $path name a figure twice"
        }
        dict for {name value} $figures {
            if {![bharal::tables::finite $value]} {
                error "params: the prediction $name = $value of $point in $path is not a finite number"
            }
        }
    }
    return $predictions
}

# SOURCE CAPACITANCE
# The source capacitance per input in pF that the sizer sized for, or an empty string when the
# file does not set source_pf.
proc bharal::params::source {path} {
    set values [bharal::params::variables $path source_pf]
    if {![dict exists $values source_pf]} {
        return ""
    }
    set value [dict get $values source_pf]
    if {![bharal::tables::finite $value] || $value <= 0} {
        error "params: source_pf = $value in $path is not a capacitance"
    }
    return $value
}

# SPECIFICATION
# The limits file that the sizer sized for, as the file names it, or an empty string when the
# file does not set limits.
proc bharal::params::limits {path} {
    set values [bharal::params::variables $path limits]
    if {![dict exists $values limits]} {
        return ""
    }
    set value [dict get $values limits]
    if {[string trim $value] eq ""} {
        error "params: limits = \"$value\" in $path is not the path of a limits file"
    }
    return $value
}

# WIRING
# The layout's capacitors that the sizer wrote, each {capacitor name node node F}, or an empty
# list where the file writes none.
proc bharal::params::wiring {path} {
    set values [bharal::params::variables $path wiring]
    if {![dict exists $values wiring]} {
        return {}
    }
    set wiring [dict get $values wiring]
    foreach element $wiring {
        if {[llength $element] != 5 || [lindex $element 0] ne "capacitor" || ![string is double -strict [lindex $element 4]]} {
            error "params: the wiring in $path holds {$element}, not a capacitor {capacitor name node node F}"
        }
    }
    return $wiring
}
