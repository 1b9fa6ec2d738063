# ------------------------------------------------------------------------------
# swpair.test                 switch pair generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# {name drain gate source body W L} of every transistor in a netlist
proc transistors {path} {
    lmap entry [instances $path] {
        lassign $entry name nets model values
        list $name {*}$nets [dict get $values w] [dict get $values l]
    }
}

test swpair-1.1 {default pair writes every view and the ports of the plan} -body {
    lassign [generate gh_swpair] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_swpair.spice gh_swpair]
} -result {0 {cells/gh_swpair.spice gds/gh_swpair.gds lef/gh_swpair.lef mag/gh_swpair.mag} {inp inn outp outn gate gate_dummy vss}}

test swpair-1.2 {two fingers a side in ABBA order, half-size dummies, end dummies} -body {
    lassign [generate gh_swpair] code output folder
    lmap device [transistors $folder/cells/gh_swpair.spice] {lindex $device 0}
} -result {XE1 XDP1 XA1 XB1 XB2 XA2 XDN1 XE2}

test swpair-1.3 {switch terminals, sizes and bodies} -body {
    lassign [generate gh_swpair] code output folder
    lsearch -all -inline -regexp [transistors $folder/cells/gh_swpair.spice] {^X[AB]}
} -result {{XA1 outp gate inp vss 0.5 0.15} {XB1 outn gate inn vss 0.5 0.15} {XB2 outn gate inn vss 0.5 0.15} {XA2 outp gate inp vss 0.5 0.15}}

test swpair-1.4 {each half-size dummy has both terminals on its own hold node} -body {
    lassign [generate gh_swpair] code output folder
    lsearch -all -inline -regexp [transistors $folder/cells/gh_swpair.spice] {^XD}
} -result {{XDP1 outp gate_dummy outp vss 0.5 0.15} {XDN1 outn gate_dummy outn vss 0.5 0.15}}

test swpair-1.5 {end dummies are shorted to vss} -body {
    lassign [generate gh_swpair] code output folder
    lsearch -all -inline -regexp [transistors $folder/cells/gh_swpair.spice] {^XE}
} -result {{XE1 vss vss vss vss 0.5 0.15} {XE2 vss vss vss vss 0.5 0.15}}

test swpair-1.6 {four fingers a side keep the centroid and a dummy of half the width} -body {
    lassign [generate gh_swpair {fingers 4 finger_w 0.6}] code output folder
    set devices [transistors $folder/cells/gh_swpair.spice]
    list $code [lmap device $devices {lindex $device 0}] \
        [llength [lsearch -all -regexp $devices {^XDP.* 0\.6 0\.15$}]]
} -result {0 {XE1 XDP1 XDP2 XA1 XB1 XB2 XA2 XA3 XB3 XB4 XA4 XDN1 XDN2 XE2} 2}

test swpair-2.1 {finger just below the kit minimum width is refused and leaves nothing} -body {
    lassign [generate gh_swpair {finger_w 0.415}] code output folder
    list $code [regexp {finger_w' = 0.415 is below 0.42} $output] [outputs $folder]
} -result {1 1 {}}

test swpair-2.2 {finger at the kit minimum width is drawn} -body {
    lassign [generate gh_swpair {finger_w 0.42}] code output folder
    list $code [lindex [transistors $folder/cells/gh_swpair.spice] 2 5]
} -result {0 0.42}

test swpair-2.3 {zero fingers is refused} -body {
    lassign [generate gh_swpair {fingers 0}] code output folder
    list $code [regexp {fingers' = 0 is below 2} $output] [outputs $folder]
} -result {1 1 {}}

test swpair-2.4 {odd finger count and short channel are refused} -body {
    lassign [generate gh_swpair {fingers 3}] code output folder
    lassign [generate gh_swpair {finger_l 0.145}] code2 output2 folder2
    list $code [regexp {must be even} $output] $code2 [regexp {finger_l' = 0.145 is below 0.15} $output2]
} -result {1 1 1 1}

test swpair-2.5 {missing parameter is refused} -body {
    lassign [generate gh_swpair {finger_w {}}] code output folder
    list $code [regexp {parameter 'finger_w' is missing} $output] [outputs $folder]
} -result {1 1 {}}

test swpair-2.6 {missing kit stops the build} -body {
    set kit [makeDirectory nokit]
    lassign [generate gh_swpair {} $kit] code output folder
    list $code [regexp {kit file .* is missing} $output] [outputs $folder]
} -result {1 1 {}}

# ---- one-sided form ------------------------------------------------------------

namespace eval ::layout {variable library 1}
source [file join $::root checks dummies.tcl]

# Devices of an extraction from left to right as {x gate-and-terminals}
proc extracted_row {folder cell} {
    set devices [dummies::ext_devices [file join [extract [file join $folder mag] $cell] $cell.ext]]
    return [lmap device [lsort -integer -index 1 $devices] {
        list [lindex $device 1] [lindex $device 3]
    }]
}

test swpair-3.1 {one-sided form writes every view with the ports in out gate gate_dummy vss} -body {
    lassign [generate gh_swsingle] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_swsingle.spice gh_swsingle]
} -result {0 {cells/gh_swsingle.spice gds/gh_swsingle.gds lef/gh_swsingle.lef mag/gh_swsingle.mag} {in out gate gate_dummy vss}}

test swpair-3.2 {exactly one switch of two fingers, one dummy of half its width, end dummies at both ends} -body {
    lassign [generate gh_swsingle] code output folder
    set devices [transistors $folder/cells/gh_swsingle.spice]
    set switch [lsearch -all -inline -index 2 $devices gate]
    set dummy [lsearch -all -inline -index 2 $devices gate_dummy]
    set switch_width [tcl::mathop::+ {*}[lmap device $switch {lindex $device 5}]]
    set dummy_width [tcl::mathop::+ {*}[lmap device $dummy {lindex $device 5}]]
    list $code [llength $devices] $switch $dummy [expr {$dummy_width == $switch_width / 2.0}] \
        [lindex $devices 0] [lindex $devices end]
} -result {0 5 {{XS1 out gate in vss 0.5 0.15} {XS2 out gate in vss 0.5 0.15}} {{XD1 out gate_dummy out vss 0.5 0.15}} 1 {XE1 vss vss vss vss 0.5 0.15} {XE2 vss vss vss vss 0.5 0.15}}

test swpair-3.3 {the drawn row ends in a dummy tied to vss at each end, with the switch and dummy between} -body {
    lassign [generate gh_swsingle] code output folder
    set row [extracted_row $folder gh_swsingle]
    set inner [lmap device [lrange $row 1 end-1] {lsort [lindex $device 1]}]
    list $code [llength $row] [lindex $row 0 1] [lindex $row end 1] $inner
} -result {0 5 {vss vss vss} {vss vss vss} {{gate in out} {gate in out} {gate_dummy out out}}}

test swpair-3.4 {four fingers give two dummy fingers, half the switch width} -body {
    lassign [generate gh_swsingle {fingers 4 finger_w 0.6}] code output folder
    set devices [transistors $folder/cells/gh_swsingle.spice]
    list $code [lmap device $devices {lindex $device 0}] \
        [llength [lsearch -all -regexp $devices {^XD\d+ out gate_dummy out vss 0\.6 0\.15$}]]
} -result {0 {XE1 XS1 XS2 XS3 XS4 XD1 XD2 XE2} 2}

test swpair-3.5 {odd finger count, narrow finger and a third side are refused and leave nothing} -body {
    set found {}
    foreach {parameters pattern} {
        {fingers 3}     {gh_swsingle: fingers = 3 per side must be even}
        {finger_w 0.415} {gh_swsingle: parameter 'finger_w' = 0.415 is below 0.42}
        {sides 3}       {parameter 'sides' = '3' must be 1 \(gh_swsingle\) or 2}
        {sides 1.5}     {parameter 'sides' = '1.5' must be 1}
    } {
        lassign [generate gh_swsingle $parameters] code output folder
        lappend found $code [regexp $pattern $output] [outputs $folder]
    }
    set found
} -result {1 1 {} 1 1 {} 1 1 {} 1 1 {}}

test swpair-3.6 {the pair's netlist and LEF come out as committed, without a sides line} -body {
    lassign [generate gh_swpair] code output folder
    list $code [string equal [read_file $folder/cells/gh_swpair.spice] [read_file $::root/cells/gh_swpair.spice]] \
        [string equal [read_file $folder/lef/gh_swpair.lef] [read_file $::root/lef/gh_swpair.lef]] \
        [regexp {sides} [read_file $folder/cells/gh_swpair.spice]]
} -result {0 1 1 0}

test swpair-3.7 {a key that only the one-sided form knows is refused by the pair} -body {
    lassign [generate gh_swpair {sides 1}] code output folder
    list $code [regexp {unknown parameter 'sides'} $output] [outputs $folder]
} -result {1 1 {}}

cleanupTests
