# ------------------------------------------------------------------------------
# th_diff.test                layout of the differential track-and-hold
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root benches clkdrv.tcl]

# ---- drawing -------------------------------------------------------------------

test th_diff-1.1 {the block refuses to draw without its built primitives and leaves nothing} -body {
    lassign [generate gh_th_diff] code output folder
    list $code [regexp {the primitive gh_clkdrv is not built} $output] [outputs $folder]
} -result {1 1 {}}

# The size the block registers for gh_ringp, read from its generator in an
# interpreter of its own
proc ring_request {} {
    set generator [interp create]
    $generator eval [list source [file join $::root layout gh.tcl]]
    $generator eval [list source [file join $::root layout gh_th_diff.tcl]]
    set request [lindex [$generator eval {gh::generator_of gh_ringp}] 1]
    interp delete $generator
    return $request
}

test th_diff-1.2 {the guard ring is drawn to the size the block asks for} -body {
    set text [read_file [file join $::root cells gh_ringp.spice]]
    set request [ring_request]
    lmap name {inner_width inner_height ring_width} {
        expr {[regexp -line "^\\*\\s+$name\\s+(\\S+)$" $text -> value] && $value == [dict get $request $name]}
    }
} -result {1 1 1}

# ---- extraction ----------------------------------------------------------------

# The hold-node routes are mirror images, so the wiring on outp and on outn,
# and each input's coupling onto its own hold node, must come out alike.
proc extracted_th_diff {} {
    set here [pwd]
    cd $::root
    set code [catch {exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1} output]
    cd $here
    if {$code} {
        error "signoff extract failed: $output"
    }
    return [file join $::root build extracted gh_th_diff.spice]
}

proc coupling {path first second} {
    set total 0.0
    foreach line [split [read_file $path] \n] {
        lassign [regexp -all -inline {\S+} $line] name a b value
        if {[regexp -nocase {^c} $name] && [lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

test th_diff-2.1 {wiring capacitance of outp and outn agrees within 1 %} -body {
    set netlist [extracted_th_diff]
    set p [clkdrv::net_capacitance $netlist outp]
    set n [clkdrv::net_capacitance $netlist outn]
    puts [format "wiring on outp %.2f fF, on outn %.2f fF" [expr {$p * 1e15}] [expr {$n * 1e15}]]
    list [expr {$p > 10e-15}] [expr {abs($p - $n) <= 0.01 * max($p, $n)}]
} -result {1 1}

test th_diff-2.2 {each input couples onto its own hold node alike, within 5 %} -body {
    set netlist [extracted_th_diff]
    set p [coupling $netlist inp outp]
    set n [coupling $netlist inn outn]
    puts [format "inp to outp %.3f fF, inn to outn %.3f fF" [expr {$p * 1e15}] [expr {$n * 1e15}]]
    list [expr {$p > 0.1e-15}] [expr {abs($p - $n) <= 0.05 * max($p, $n)}]
} -result {1 1}

cleanupTests
