# ------------------------------------------------------------------------------
# build.tcl                   draw one primitive inside Magic
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here gh.tcl]
foreach source [glob -directory $here gh_*.tcl] {
    source $source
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
