# ------------------------------------------------------------------------------
# predict.tcl                 harmonic distortion predicted by the model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sampler.tcl]

namespace eval predict {
    variable required {corner temp amp edge fin_bin w l}
    variable optional {fingers 2 passives nom dummy "" cload "" wiring ""}
}

proc predict::usage {} {
    return "usage: tclsh model/predict.tcl -corner tt|ss|ff|sf|fs -temp CELSIUS -amp VOLTS\
        -edge SECONDS -fin_bin BIN -w METRES -l METRES ?-fingers N? ?-passives nom|high|low?\
        ?-dummy METRES? ?-cload FARADS? ?-wiring {cwg FARADS cwd FARADS}?"
}

# ---- options -------------------------------------------------------------------

proc predict::options {arguments} {
    variable required
    variable optional

    set settings [dict create {*}$optional]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        set key [string range $name 1 end]
        if {![string match -* $name] || ($key ni $required && ![dict exists $optional $key])} {
            error "unknown option '$name'"
        }
        if {![llength $arguments]} {
            error "option '$name' has no value"
        }
        set arguments [lassign $arguments value]
        dict set settings $key $value
    }
    foreach key $required {
        if {![dict exists $settings $key]} {
            error "option '-$key' is missing"
        }
    }
    foreach key {temp amp edge w l} {
        set value [dict get $settings $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "option '-$key' = '$value' is not a number"
        }
    }
    foreach key {amp edge w l} {
        if {[dict get $settings $key] <= 0} {
            error "option '-$key' must be above 0"
        }
    }
    if {[dict get $settings corner] ni $card::corners} {
        error "option '-corner' = '[dict get $settings corner]' is not one of [join $card::corners {, }]"
    }
    if {[dict get $settings passives] ni {nom high low}} {
        error "option '-passives' = '[dict get $settings passives]' is not one of nom, high, low"
    }
    set wiring [dict get $settings wiring]
    if {[catch {dict keys $wiring} keys] || [llength [lsort -unique $keys]] != [llength $keys]
            || [llength [lsearch -all -inline -not -regexp $keys {^(cwg|cwd)$}]]} {
        error "option '-wiring' = '$wiring' is not a list of cwg and cwd with their farads"
    }
    sampler::omega [dict get $settings fin_bin]
    return $settings
}

# ---- prediction ----------------------------------------------------------------

proc predict::figures {settings} {
    dict with settings {}
    lassign [sampler::parameters $corner $temp $passives $w $l $fingers $edge $dummy $cload] \
        parameters device
    set parameters [dict merge $parameters $wiring]
    set omega [sampler::omega $fin_bin]

    set thesis   [terms::charge_thesis $amp $parameters]
    set charge   [terms::charge $amp $parameters]
    set sampling [terms::sampling $amp $omega $parameters]
    set tau      [terms::tau $amp $omega $parameters]
    set terms    [dict create charge $charge sampling $sampling tau $tau]
    set single   [terms::combine $terms]
    set double   [terms::combine $terms -differential]
    set vcm      [dict get $parameters vcm]

    set figures [dict create]
    dict set figures hd2_dbc          [dbc [dict get $single hd2]]
    dict set figures hd3_dbc          [dbc [dict get $single hd3]]
    dict set figures sfdr_db          [format %.2f [dict get $single sfdr_db]]
    dict set figures dt_peak_s        [format %.4e [dict get $sampling dt_peak_s]]
    foreach order {2 3} {
        foreach name {charge sampling tau} {
            dict set figures hd${order}_${name}_dbc [dbc [dict get [set $name] hd$order]]
        }
    }
    dict set figures hd3_diff_dbc     [dbc [dict get $double hd3]]
    dict set figures sfdr_diff_db     [format %.2f [dict get $double sfdr_db]]

    # thesis forms, printed beside the model's own
    dict set figures hd2_charge_thesis_dbc   [dbc [dict get $thesis hd2]]
    dict set figures hd3_charge_thesis_dbc   [dbc [dict get $thesis hd3]]
    dict set figures hd2_charge_thesis_v     [format %.4e [dict get $thesis hd2_v]]
    dict set figures hd3_charge_thesis_v     [format %.4e [dict get $thesis hd3_v]]
    dict set figures hd2_sampling_thesis_dbc [dbc [dict get $sampling hd2_thesis]]
    dict set figures hd3_sampling_thesis_dbc [dbc [dict get $sampling hd3_thesis]]
    dict set figures dt_peak_thesis_s        [format %.4e [dict get $sampling dt_peak_thesis]]

    # device and hold node at the common mode
    dict set figures vth_cm_v    [format %.4f [terms::threshold $vcm $parameters]]
    dict set figures pedestal_mv [format %.4f [expr {[dict get [terms::pedestal $vcm $parameters] total] * 1e3}]]
    dict set figures partition   [format %.4f [dict get [terms::pedestal $vcm $parameters] fraction]]
    dict set figures c_load_f    [format %.4e [dict get $parameters c_load]]
    dict set figures bin         [dict get $device bin]
    return $figures
}

proc predict::dbc {ratio} {
    set value [terms::dbc $ratio]
    if {$value eq "-inf"} {
        return $value
    }
    return [format %.2f $value]
}

proc predict::main {arguments} {
    if {[catch {options $arguments} settings]} {
        puts stderr "error: $settings"
        puts stderr [usage]
        return 2
    }
    if {[catch {figures $settings} figures]} {
        puts stderr "error: $figures"
        return 1
    }
    dict for {name value} $figures {
        puts [format "%-24s = %s" $name $value]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [predict::main $::argv]
}
