# ------------------------------------------------------------------------------
# build.tcl                   draw one primitive inside Magic
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here gh.tcl]
foreach source [glob -directory $here gh_*.tcl] {
    source $source
}

# The kit's set-up is sourced here rather than by -rcfile, so that a missing
# kit stops the build with a message instead of a silent exit from the rc file.
if {[catch {source [gh::kit_file libs.tech/magic/sky130A.magicrc]} message]} {
    puts stderr "error: $message"
    exit 1
}
if {[catch {tech name} name] || $name ne "sky130A"} {
    puts stderr "error: the sky130A technology did not load"
    exit 1
}

set cell      $::env(GH_CELL)
set build     [expr {[info exists ::env(GH_BUILD)] ? $::env(GH_BUILD) : "build"}]
set overrides [expr {[info exists ::env(GH_PARAMS)] ? $::env(GH_PARAMS) : {}}]

if {[catch {gh::build $cell $overrides $build} message]} {
    puts stderr "error: $message"
    if {![string match {GH *} $::errorCode]} {puts stderr $::errorInfo}
    exit 1
}
exit 0
