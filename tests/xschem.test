# ------------------------------------------------------------------------------
# xschem.test                 pin order of the gh_th_diff xschem symbol
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::symbol [file join $::root xschem gh_th_diff.sym]
set ::cases  [file join $::root tests cases xschem]
set ::ports  [subckt_ports [file join $::root cells gh_th_diff.spice] gh_th_diff]

# ---- procedures ----------------------------------------------------------------

# Netlist place.sch in batch mode with the gh_th_diff.sym of SYMBOLS, or of
# xschem/ when SYMBOLS is empty. HOME is a fresh folder and --rcfile keeps out
# every user and local xschemrc. Returns {exit-code netlist}.
proc netlist {{symbols ""}} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set folder [makeDirectory xschem_[clock microseconds]]
    set home [file join $folder home]
    file mkdir $home
    set code [with_environment [dict create HOME $home GH_XSCHEM_SYMBOLS $symbols] {
        exec xschem -n -s -q -x -r --rcfile [file join $::cases xschemrc] -o $folder \
            [file join $::cases place.sch] </dev/null 2>@1
    } output]
    set path [file join $folder place.spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist: $output"
    }
    return [list $code [read_file $path]]
}

# Nets of the one instance line of gh_th_diff
proc instance {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] gh_th_diff]} {
            lappend found [lrange $words 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instance lines of gh_th_diff in the netlist"
    }
    return [lindex $found 0]
}

# Every pin of x1 in place.sch is wired to a pin named net_ and the port, so a
# net out of place is reported as {position port net}.
proc misplaced {nets} {
    if {[llength $nets] != [llength $::ports]} {
        return [list "[llength $nets] nets for [llength $::ports] ports"]
    }
    set wrong {}
    set position 0
    foreach port $::ports net $nets {
        incr position
        if {$net ne "net_$port"} {
            lappend wrong [list $position $port $net]
        }
    }
    return $wrong
}

# Pin names in the order of the pin boxes, which is the order of @pinlist
proc pin_names {path} {
    set names {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^B 5 [^\{]*\{(.*)\}\s*$} $line -> attributes]
            && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            lappend names $name
        }
    }
    return $names
}

# A copy of the symbol, changed by SCRIPT on its list of LINES, in a folder of its own
proc symbol_copy {script} {
    set lines [split [read_file $::symbol] \n]
    eval $script
    set folder [makeDirectory symbol_[clock microseconds]]
    set channel [open [file join $folder gh_th_diff.sym] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

proc pin_line {lines port} {
    set index [lsearch -regexp $lines "^B 5 .*\[\{ \]name=$port\[ \}\]"]
    if {$index < 0} {
        error "no pin $port in the symbol"
    }
    return $index
}

# ---- symbol --------------------------------------------------------------------

test xschem-1.1 {the pins of the symbol are named as the ports of the .subckt line, in its order} -body {
    pin_names $::symbol
} -result $::ports

test xschem-1.2 {the project's symbol netlists with the nets in the .subckt order of gh_th_diff} -body {
    lassign [netlist] code text
    list $code [misplaced [instance $text]]
} -result {0 {}}

# ---- cases that must fail ------------------------------------------------------

test xschem-2.1 {a copy with the pins inp and inn in each other's place netlists out of order} -body {
    set folder [symbol_copy {
        set first [pin_line $lines inp]
        set second [pin_line $lines inn]
        set saved [lindex $lines $first]
        lset lines $first [lindex $lines $second]
        lset lines $second $saved
    }]
    misplaced [instance [lindex [netlist $folder] 1]]
} -result {{1 inp net_inn} {2 inn net_inp}}

# The netlist cannot see this one, because each pin keeps its place in the
# file and on the drawing, so only the names tell.
test xschem-2.2 {a copy with the names of outp and outn exchanged is refused by the name check} -body {
    set folder [symbol_copy {
        set first [pin_line $lines outp]
        set second [pin_line $lines outn]
        lset lines $first [string map {name=outp name=outn} [lindex $lines $first]]
        lset lines $second [string map {name=outn name=outp} [lindex $lines $second]]
    }]
    set names [pin_names [file join $folder gh_th_diff.sym]]
    list [misplaced [instance [lindex [netlist $folder] 1]]] [expr {$names eq $::ports}] [lrange $names 2 3]
} -result {{} 0 {outn outp}}

test xschem-2.3 {a copy without pin boxes gives an instance line that is refused} -body {
    set folder [symbol_copy {
        set lines [lsearch -all -inline -not -regexp $lines {^B 5 }]
    }]
    misplaced [instance [lindex [netlist $folder] 1]]
} -result {{0 nets for 9 ports}}

test xschem-2.4 {a missing symbol leaves no instance line in the netlist} -body {
    set folder [makeDirectory empty_[clock microseconds]]
    set text [lindex [netlist $folder] 1]
    list [catch {instance $text} message] $message
} -result {1 {0 instance lines of gh_th_diff in the netlist}}

cleanupTests
