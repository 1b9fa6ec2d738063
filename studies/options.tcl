# ------------------------------------------------------------------------------
# options.tcl                 command-line options of the studies
# ------------------------------------------------------------------------------

namespace eval options {}

# ARGUMENTS as -NAME VALUE pairs over DEFAULTS, a dict from each NAME to its
# default; an unknown option or one without a value raises USAGE as the error
proc options::parse {arguments defaults usage} {
    set settings $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set name [string range $word 1 end]
        if {![string match -* $word] || ![dict exists $defaults $name] || ![llength $arguments]} {
            error $usage
        }
        set arguments [lassign $arguments value]
        dict set settings $name $value
    }
    return $settings
}
