# ------------------------------------------------------------------------------
# xschemrc                    batch netlisting of the xschem tests
# ------------------------------------------------------------------------------

# GH_XSCHEM_SYMBOLS points a test at its own copy of the symbol
if {[info exists env(GH_XSCHEM_SYMBOLS)]} {
    set gh_symbols $env(GH_XSCHEM_SYMBOLS)
} else {
    set gh_symbols [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] xschem]
}
set XSCHEM_LIBRARY_PATH $gh_symbols:$XSCHEM_SHAREDIR/xschem_library/devices
