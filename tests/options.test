# ------------------------------------------------------------------------------
# options.test                command-line options of the studies
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies options.tcl]

test options-1.1 {given options replace their defaults and the others stay} -body {
    options::parse {-doc a.rst} {doc x.rst data y.dat} usage
} -result {doc a.rst data y.dat}

test options-1.2 {an unknown option, a word that is no option and an option without a value fail with the usage} -body {
    list [catch {options::parse {-colour red} {doc x} "usage: here"} one] $one \
        [catch {options::parse {doc a} {doc x} "usage: here"}] \
        [catch {options::parse {-doc} {doc x} "usage: here"}]
} -result {1 {usage: here} 1 1}

cleanupTests
