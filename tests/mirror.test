# ------------------------------------------------------------------------------
# mirror.test                 current mirror generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# {name drain gate source body W L} of every transistor in a netlist
proc transistors {path} {
    lmap entry [instances $path] {
        lassign $entry name nets model values
        list $name {*}$nets [dict get $values w] [dict get $values l]
    }
}

proc names {path} {
    lmap device [transistors $path] {lindex $device 0}
}

# Devices with drain and source in sorted order, as a sorted list, so that a
# drawn row and its netlist compare whatever the names and terminal order
proc device_set {path} {
    lsort [lmap entry [instances $path] {
        lassign $entry name nets model values
        lassign $nets drain gate source body
        list {*}[lsort [list $drain $source]] $gate $body $model \
            [expr {double([dict get $values w])}] [expr {double([dict get $values l])}]
    }]
}

# Layers of each pin's ports in a LEF view, as a dict
proc pin_layers {path} {
    set layers {}
    set pin ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*PIN (\S+)} $line -> name]} {
            set pin $name
        } elseif {[regexp {^\s*END (\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
            dict lappend layers $pin $layer
        }
    }
    return $layers
}

# ---- cells of the product ------------------------------------------------------

test mirror-1.1 {default pfet mirror writes every view and ports bias out1 vdd} -body {
    lassign [generate gh_pmirror] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_pmirror.spice gh_pmirror]
} -result {0 {cells/gh_pmirror.spice gds/gh_pmirror.gds lef/gh_pmirror.lef mag/gh_pmirror.mag} {bias out1 vdd}}

test mirror-1.2 {default nfet mirror writes every view and ports bias vss} -body {
    lassign [generate gh_nmirror] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_nmirror.spice gh_nmirror]
} -result {0 {cells/gh_nmirror.spice gds/gh_nmirror.gds lef/gh_nmirror.lef mag/gh_nmirror.mag} {bias vss}}

test mirror-1.3 {default pfet row: diode split around the output, end dummies on vdd} -body {
    lassign [generate gh_pmirror] code output folder
    set path $folder/cells/gh_pmirror.spice
    list $code [lsort -unique [lmap entry [instances $path] {lindex $entry 2}]] [transistors $path]
} -result {0 sky130_fd_pr__pfet_01v8 {{XE1 vdd vdd vdd vdd 0.5 1.0} {XD1 bias bias vdd vdd 0.5 1.0} {XO1_1 out1 bias vdd vdd 0.5 1.0} {XO1_2 out1 bias vdd vdd 0.5 1.0} {XD2 bias bias vdd vdd 0.5 1.0} {XE2 vdd vdd vdd vdd 0.5 1.0}}}

test mirror-1.4 {default nfet row: diode only, end dummies on vss} -body {
    lassign [generate gh_nmirror] code output folder
    set path $folder/cells/gh_nmirror.spice
    list $code [lsort -unique [lmap entry [instances $path] {lindex $entry 2}]] [transistors $path]
} -result {0 sky130_fd_pr__nfet_01v8 {{XE1 vss vss vss vss 0.5 1.0} {XD1 bias bias vss vss 0.5 1.0} {XD2 bias bias vss vss 0.5 1.0} {XD3 bias bias vss vss 0.5 1.0} {XE2 vss vss vss vss 0.5 1.0}}}

test mirror-1.5 {netlist follows W, L and finger counts, with junctions like the switch pair} -body {
    lassign [generate gh_nmirror {finger_w 0.6 finger_l 0.5 diode_fingers 4 outputs 1 output_fingers 2}] code output folder
    set path $folder/cells/gh_nmirror.spice
    set junctions [lsort -unique [lmap entry [instances $path] {
        dict remove [lindex $entry 3] w l
    }]]
    list $code [transistors $path] $junctions
} -result {0 {{XE1 vss vss vss vss 0.6 0.5} {XD1 bias bias vss vss 0.6 0.5} {XO1_1 out1 bias vss vss 0.6 0.5} {XD2 bias bias vss vss 0.6 0.5} {XD3 bias bias vss vss 0.6 0.5} {XO1_2 out1 bias vss vss 0.6 0.5} {XD4 bias bias vss vss 0.6 0.5} {XE2 vss vss vss vss 0.6 0.5}} {{ad 0.174 as 0.174 pd 1.78 ps 1.78}}}

test mirror-1.6 {two outputs nest inside the diode and take ports in order} -body {
    lassign [generate gh_nmirror {outputs 2 diode_fingers 2}] code output folder
    set path $folder/cells/gh_nmirror.spice
    list $code [subckt_ports $path gh_nmirror] [names $path] \
        [lsort -unique [lmap device [transistors $path] {lindex $device 1}]]
} -result {0 {bias out1 out2 vss} {XE1 XD1 XO1_1 XO2_1 XO2_2 XO1_2 XD2 XE2} {bias out1 out2 vss}}

test mirror-1.7 {no output leaves the diode and its dummies, ports bias and the rail} -body {
    lassign [generate gh_pmirror {outputs 0}] code output folder
    set path $folder/cells/gh_pmirror.spice
    list $code [subckt_ports $path gh_pmirror] [names $path]
} -result {0 {bias vdd} {XE1 XD1 XD2 XE2}}

test mirror-1.8 {odd counts put one finger of each device in the middle} -body {
    lassign [generate gh_pmirror {diode_fingers 3 outputs 2 output_fingers 1}] code output folder
    list $code [names $folder/cells/gh_pmirror.spice]
} -result {0 {XE1 XD1 XO1_1 XD2 XO2_1 XD3 XE2}}

test mirror-1.9 {signal pins on metal 2, the rail on metal 1} -body {
    lassign [generate gh_pmirror {outputs 2}] code output folder
    set layers [pin_layers $folder/lef/gh_pmirror.lef]
    list $code [lsort [dict keys $layers]] \
        [lmap pin {bias out1 out2 vdd} {expr {[dict exists $layers $pin] && ([string equal $pin vdd] ? "met1" : "met2") in [dict get $layers $pin]}}]
} -result {0 {bias out1 out2 vdd} {1 1 1 1}}

test mirror-1.10 {netlist header names its generator and parameters} -body {
    lassign [generate gh_nmirror {finger_l 0.5}] code output folder
    set text [read_file $folder/cells/gh_nmirror.spice]
    list $code [regexp {generated by gh_mirror\.tcl} $text] [regexp {device\s+nfet} $text] \
        [regexp {finger_l\s+0\.5} $text] [regexp {outputs\s+0} $text]
} -result {0 1 1 1 1}

test mirror-1.11 {a preset may be overridden: the pfet cell drawn with two outputs} -body {
    lassign [generate gh_pmirror {outputs 2 output_fingers 1}] code output folder
    set path $folder/cells/gh_pmirror.spice
    list $code [subckt_ports $path gh_pmirror] [names $path]
} -result {0 {bias out1 out2 vdd} {XE1 XD1 XO1_1 XO2_1 XD2 XE2}}

# ---- refused parameters --------------------------------------------------------

test mirror-2.1 {finger just below the kit minimum width is refused and leaves nothing} -body {
    lassign [generate gh_pmirror {finger_w 0.415}] code output folder
    list $code [regexp {gh_pmirror: parameter 'finger_w' = 0.415 is below 0.42} $output] [outputs $folder]
} -result {1 1 {}}

test mirror-2.2 {finger at the kit minimum width and length is drawn} -body {
    lassign [generate gh_nmirror {finger_w 0.42 finger_l 0.15}] code output folder
    list $code [lrange [lindex [transistors $folder/cells/gh_nmirror.spice] 1] 5 6]
} -result {0 {0.42 0.15}}

test mirror-2.3 {channel just below the minimum length is refused and leaves nothing} -body {
    lassign [generate gh_nmirror {finger_l 0.145}] code output folder
    list $code [regexp {finger_l' = 0.145 is below 0.15} $output] [outputs $folder]
} -result {1 1 {}}

test mirror-2.4 {zero fingers of the diode or of an output are refused} -body {
    lassign [generate gh_pmirror {diode_fingers 0}] code output folder
    lassign [generate gh_pmirror {output_fingers 0}] code2 output2 folder2
    list $code [regexp {diode_fingers' = 0 is below 1} $output] [outputs $folder] \
        $code2 [regexp {output_fingers' = 0 is below 1} $output2] [outputs $folder2]
} -result {1 1 {} 1 1 {}}

test mirror-2.5 {fractional finger counts are refused} -body {
    lassign [generate gh_pmirror {diode_fingers 1.5}] code output folder
    lassign [generate gh_nmirror {output_fingers 2.0}] code2 output2 folder2
    list $code [regexp {diode_fingers' = '1.5' must be a whole number} $output] [outputs $folder] \
        $code2 [regexp {output_fingers' = '2.0' must be a whole number} $output2] [outputs $folder2]
} -result {1 1 {} 1 1 {}}

test mirror-2.6 {negative or fractional output count is refused} -body {
    lassign [generate gh_nmirror {outputs -1}] code output folder
    lassign [generate gh_nmirror {outputs 0.5}] code2 output2 folder2
    list $code [regexp {outputs' = -1 is below 0} $output] [outputs $folder] \
        $code2 [regexp {outputs' = '0.5' must be a whole number} $output2]
} -result {1 1 {} 1 1}

test mirror-2.7 {unknown device is refused} -body {
    lassign [generate gh_pmirror {device pfet_01v8}] code output folder
    list $code [regexp {device' = 'pfet_01v8' must be one of pfet nfet} $output] [outputs $folder]
} -result {1 1 {}}

test mirror-2.8 {values off the grid are refused} -body {
    lassign [generate gh_pmirror {finger_w 0.502}] code output folder
    lassign [generate gh_nmirror {finger_l 1.0001}] code2 output2 folder2
    list $code [regexp {finger_w' = 0.502 is off the 0.005 um grid} $output] [outputs $folder] \
        $code2 [regexp {finger_l' = 1.0001 is off the 0.005 um grid} $output2]
} -result {1 1 {} 1 1}

test mirror-2.9 {values on the grid but not on a 10 nm step are drawn} -body {
    lassign [generate gh_nmirror {finger_w 0.425 finger_l 0.155}] code output folder
    list $code [lrange [lindex [transistors $folder/cells/gh_nmirror.spice] 1] 5 6]
} -result {0 {0.425 0.155}}

test mirror-2.10 {garbled, unknown and missing parameters are refused} -body {
    lassign [generate gh_pmirror {finger_l long}] code output folder
    lassign [generate gh_pmirror {ratio 2}] code2 output2 folder2
    lassign [generate gh_nmirror {finger_w {}}] code3 output3 folder3
    list $code [regexp {finger_l' = 'long' is not a number} $output] \
        $code2 [regexp {unknown parameter 'ratio'} $output2] \
        $code3 [regexp {parameter 'finger_w' is missing} $output3] \
        [outputs $folder] [outputs $folder2] [outputs $folder3]
} -result {1 1 1 1 1 1 {} {} {}}

test mirror-2.11 {missing kit stops the build} -body {
    set kit [makeDirectory nokit]
    lassign [generate gh_pmirror {} $kit] code output folder
    list $code [regexp {kit file .*sky130A.magicrc is missing} $output] [outputs $folder]
} -result {1 1 {}}

# ---- extraction ----------------------------------------------------------------

test mirror-3.1 {extracted pfet row holds the devices of its netlist} -body {
    lassign [generate gh_pmirror {outputs 2}] code output folder
    set extracted [extract $folder/mag gh_pmirror]
    list $code [subckt_ports $extracted/gh_pmirror.spice gh_pmirror] \
        [expr {[device_set $extracted/gh_pmirror.spice] eq [device_set $folder/cells/gh_pmirror.spice]}]
} -result {0 {bias out1 out2 vdd} 1}

test mirror-3.2 {extracted nfet row holds the devices of its netlist, with vss its only other net} -body {
    lassign [generate gh_nmirror] code output folder
    set extracted [extract $folder/mag gh_nmirror]
    list $code [lsort [extracted_nets $extracted/gh_nmirror.ext]] [subckt_ports $extracted/gh_nmirror.spice gh_nmirror] \
        [expr {[device_set $extracted/gh_nmirror.spice] eq [device_set $folder/cells/gh_nmirror.spice]}]
} -result {0 {bias vss} {bias vss} 1}

test mirror-3.3 {the comparison sees a finger moved to another net} -body {
    lassign [generate gh_nmirror {outputs 1}] code output folder
    set path $folder/cells/gh_nmirror.spice
    set text [read_file $path]
    regsub {XO1_1   out1 } $text {XO1_1   bias } text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set extracted [extract $folder/mag gh_nmirror]
    expr {[device_set $extracted/gh_nmirror.spice] eq [device_set $path]}
} -result 0

# ---- current-source form -------------------------------------------------------

test mirror-4.1 {source form writes every view with ports bias out1 vdd} -body {
    lassign [generate gh_psource] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_psource.spice gh_psource]
} -result {0 {cells/gh_psource.spice gds/gh_psource.gds lef/gh_psource.lef mag/gh_psource.mag} {bias out1 vdd}}

test mirror-4.2 {four output fingers on the bias and no diode, between end dummies on vdd} -body {
    lassign [generate gh_psource] code output folder
    list $code {*}[lmap device [transistors $folder/cells/gh_psource.spice] {lrange $device 0 4}]
} -result {0 {XE1 vdd vdd vdd vdd} {XO1_1 out1 bias vdd vdd} {XO1_2 out1 bias vdd vdd} {XO1_3 out1 bias vdd vdd} {XO1_4 out1 bias vdd vdd} {XE2 vdd vdd vdd vdd}}

test mirror-4.3 {the drawn source joins its gates to the bias bus and holds the devices of its netlist} -body {
    lassign [generate gh_psource] code output folder
    set extracted [extract $folder/mag gh_psource]
    list $code [lsort [extracted_nets $extracted/gh_psource.ext]] \
        [expr {[device_set $extracted/gh_psource.spice] eq [device_set $folder/cells/gh_psource.spice]}]
} -result {0 {VSUBS bias out1 vdd} 1}

test mirror-4.4 {the mirrors come out as committed, without a source line, and refuse the key} -body {
    set found {}
    foreach cell {gh_pmirror gh_nmirror} {
        lassign [generate $cell] code output folder
        lappend found $code [string equal [read_file $folder/cells/$cell.spice] [read_file $::root/cells/$cell.spice]] \
            [string equal [read_file $folder/lef/$cell.lef] [read_file $::root/lef/$cell.lef]] \
            [regexp {source} [read_file $folder/cells/$cell.spice]]
    }
    lassign [generate gh_pmirror {source 1}] code output folder
    lappend found $code [regexp {unknown parameter 'source'} $output] [outputs $folder]
} -result {0 1 1 0 0 1 1 0 1 1 {}}

# The least length leaves 0.14 um between the gate's strap, over the middle
# of a finger, and the straps of the finger's contacts.
test mirror-4.5 {a source's finger at its least length is drawn, one grid shorter is refused} -body {
    lassign [generate gh_psource {finger_l 0.51}] code output folder
    lassign [generate gh_psource {finger_l 0.505}] code2 output2 folder2
    list $code [lindex [transistors $folder/cells/gh_psource.spice] 1 6] \
        $code2 [regexp {gh_psource: parameter 'finger_l' = 0.505 is below 0.510} $output2] [outputs $folder2]
} -result {0 0.51 1 1 {}}

test mirror-4.6 {a source with a diode, with no output, or with a garbled form is refused and leaves nothing} -body {
    set found {}
    foreach {parameters pattern} {
        {diode_fingers 1} {gh_psource: parameter 'diode_fingers' = 1 must be 0, since a source has no diode}
        {outputs 0}       {gh_psource: parameter 'outputs' = 0 is below 1}
        {source 2}        {parameter 'source' = '2' must be 1 \(a current source\) or 0}
        {source yes}      {parameter 'source' = 'yes' must be 1}
    } {
        lassign [generate gh_psource $parameters] code output folder
        lappend found $code [regexp $pattern $output] [outputs $folder]
    }
    set found
} -result {1 1 {} 1 1 {} 1 1 {} 1 1 {}}

cleanupTests
