# ------------------------------------------------------------------------------
# helpers.tcl                 shared procedures of the tcltest files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root benches run.tcl]
file mkdir [file join $::root build tests]
configure -tmpdir [file join $::root build tests] {*}$::argv

# Run one generator into a fresh folder; returns {exit-code output folder}
proc generate {cell {parameters {}} {kit ""}} {
    set folder [makeDirectory gen_[clock microseconds]]
    set settings [dict create GH_CELL $cell GH_BUILD $folder GH_PARAMS $parameters]
    if {$kit ne ""} {
        dict set settings PDK_ROOT $kit
    }
    set saved [array get ::env PDK_ROOT]
    dict for {key value} $settings {
        set ::env($key) $value
    }
    set code [catch {
        exec magic -dnull -noconsole -norcfile [file join $::root layout build.tcl] </dev/null 2>@1
    } output]
    foreach key {GH_CELL GH_BUILD GH_PARAMS} {
        unset ::env($key)
    }
    array set ::env $saved
    return [list $code $output $folder]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Instances of a subcircuit body as {name nets model {key value ...}}
proc instances {path} {
    set found {}
    set body 0
    foreach line [split [read_file $path] \n] {
        if {[string match -nocase .subckt* $line]} {
            set body 1
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set body 0
        }
        if {!$body || ![string match -nocase x* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        lappend found [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $values]
    }
    return $found
}

proc subckt_ports {path cell} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no .subckt $cell in $path"
}

# Files a generator left in its build folder
proc outputs {folder} {
    return [lsort [glob -nocomplain -directory $folder -tails */*]]
}

# Magic extraction of a built cell; returns the folder holding CELL.ext and CELL.spice
proc extract {magdir cell} {
    set folder [makeDirectory extract_[clock microseconds]]
    file copy [file join $magdir $cell.mag] $folder
    set script [makeFile [join [list \
        "load $cell" "extract do local" "extract all" "ext2spice lvs" \
        "ext2spice -o $cell.spice" "quit -noprompt"] \n] extract_[clock microseconds].tcl $folder]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' '$script' </dev/null" 2>@1
    foreach suffix {ext spice} {
        if {![file exists [file join $folder $cell.$suffix]]} {
            error "Magic wrote no $cell.$suffix in $folder"
        }
    }
    return $folder
}

# Nets of an extraction: the substrate record and every node record
proc extracted_nets {ext} {
    set nets {}
    foreach line [split [read_file $ext] \n] {
        if {[regexp {^(?:node|substrate) "([^"]+)"} $line -> name]} {
            lappend nets $name
        }
    }
    return $nets
}

# ---- layout queries ------------------------------------------------------------

# Catch a script run with some environment variables set, an empty value
# leaving the variable out; the others are restored afterwards
proc with_environment {settings script resultVar} {
    upvar 1 $resultVar result
    set saved {}
    dict for {key value} $settings {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        unset -nocomplain ::env($key)
        if {$value ne ""} {
            set ::env($key) $value
        }
    }
    set code [catch {uplevel 1 $script} result]
    dict for {key value} $settings {
        unset -nocomplain ::env($key)
    }
    dict for {key value} $saved {
        set ::env($key) $value
    }
    return $code
}

# A folder holding the built primitives and the case's gh_case.mag
proc build_case {case {settings {}}} {
    set folder [makeDirectory case_[clock microseconds]]
    set built [glob -nocomplain -directory [file join $::root build mag] *.mag]
    if {![llength $built]} {
        error "no built layout in build/mag: run make views first"
    }
    file copy {*}$built $folder
    set code [with_environment [dict merge $settings [dict create GH_CASE $case GH_FOLDER $folder]] {
        exec magic -dnull -noconsole -norcfile [file join $::root tests cases layouts.tcl] </dev/null 2>@1
    } output]
    if {$code} {
        error "case $case was not drawn: $output"
    }
    return $folder
}

# Run a query on a layout; returns its exit code and verdict line
proc query {name layout} {
    set code [with_environment [dict create GH_LAYOUT $layout] {
        exec magic -dnull -noconsole -norcfile [file join $::root checks $name.tcl] </dev/null 2>@1
    } output]
    set verdicts [regexp -all -inline -line "^$name: .*$" $output]
    if {[llength $verdicts] != 1} {
        return [list $code "no single verdict: $output"]
    }
    return [list $code [lindex $verdicts 0]]
}

proc case_layout {case {settings {}}} {
    return [file join [build_case $case $settings] gh_case.mag]
}

# ---- benches ---------------------------------------------------------------------

# Run SCRIPT in the caller's scope from the project's root
proc in_root {script} {
    set was [pwd]
    cd $::root
    try {
        uplevel 1 $script
    } finally {
        cd $was
    }
}

# Output of signoff sim of one bench at tt_27
proc signoff_sim {bench} {
    exec signoff sim [file join $::root signoff grainhold.toml] $bench --corner tt_27 2>@1
}


# A deck of benches/ with its parameters replaced, behind the models and the
# extracted netlist that signoff sim writes for BENCH at CORNER, run by ngspice
# with one thread in FOLDER (benches/run.tcl). An ngspice error line fails it.
# Returns FOLDER.
proc deck_run {bench corner deck folder parameters} {
    set header [bench::header $corner [makeDirectory header_${bench}_$corner] $bench]
    return [lindex [bench::run $deck $folder [lindex $header 0] \
        [list ".include [lindex $header 1]"] $parameters] 0]
}

