# ------------------------------------------------------------------------------
# plots.test                  the documents' plots from their committed data
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# Runs a gnuplot script on DATA into a PNG under the test folder; returns
# {exit-code output png}. A warning counts as a failure, because gnuplot only
# warns about a block it cannot read and draws the rest.
proc plot {script data name} {
    set png [file join [makeDirectory plots] $name.png]
    file delete $png
    set code [catch {
        exec gnuplot -e "data='$data'; out='$png'" [file join $::root $script] 2>@1
    } output]
    if {$code == 0 && [string match -nocase *warning* $output]} {
        set code 1
    }
    return [list $code $output $png]
}

proc png {path} {
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $path] > 1000}]
}

test plots-1.1 {the HD2 and HD3 plot draws from the table of make study-model} -body {
    lassign [plot studies/model_hd.gp [file join $::root doc plots model_points.dat] model_hd] code output png
    list $code [png $png]
} -result {0 1}

test plots-1.3 {the SFDR plot draws from the table of make study-edge} -body {
    lassign [plot studies/edge_sfdr.gp [file join $::root doc plots edge_points.dat] edge_sfdr] code output png
    list $code [png $png]
} -result {0 1}

test plots-1.4 {the pedestal plot draws from the points of make study-pedestal} -body {
    lassign [plot doc/pedestal.gp [file join $::root doc plots pedestal_points.dat] pedestal] code output png
    list $code [png $png]
} -result {0 1}

test plots-1.5 {the corner plot draws from the figures that doc/datasheet.tcl takes from the sign-off} -body {
    lassign [plot doc/corners.gp [file join $::root doc plots corners.dat] corners] code output png
    list $code [png $png]
} -result {0 1}

test plots-1.2 {a missing or garbled data file fails the plot} -body {
    set garbled [makeFile "# amp_v fall_us\nnot a number\n" garbled.dat]
    set results {}
    foreach script {studies/model_hd.gp studies/edge_sfdr.gp doc/pedestal.gp doc/corners.gp} {
        lassign [plot $script [file join [temporaryDirectory] missing.dat] missing] one
        lassign [plot $script $garbled garbled] two
        lappend results [expr {$one != 0}] [expr {$two != 0}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

cleanupTests
