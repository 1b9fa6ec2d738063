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

cleanupTests
