# ------------------------------------------------------------------------------
# coupling.tcl                gate-net coupling onto the hold nodes
# ------------------------------------------------------------------------------

# Run with tclsh on an extracted netlist. The verdict is the last line; exit 0
# on PASS, 1 on FAIL, 2 when the netlist cannot be judged (ERROR).

namespace eval coupling {
    variable limit      0.25
    variable aggressors {gate gate_dummy phi phid}
    variable victims    {outp outn}
    variable block      gh_th_diff
    variable scales     {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc coupling::fail {message} {
    return -code error -errorcode {COUPLING} $message
}

proc coupling::usage {} {
    fail "usage: tclsh checks/coupling.tcl ?-limit FF? ?-aggressors NETS? ?-victims {P N}? ?-subckt NAME? NETLIST"
}

# ---- values --------------------------------------------------------------------

# A capacitance in farads. Only plain numbers and the suffixes f p n u m are
# taken, so "meg", "mil" or a trailing unit is refused instead of misread.
proc coupling::farads {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([fpnum]?)$} \
            $text -> number suffix]} {
        fail "'$text' is not a number"
    }
    set value [expr {[scan $number %g] * [dict get $scales [string tolower $suffix]]}]
    if {!(abs($value) < 1e300)} {
        fail "'$text' is out of range"
    }
    return $value
}

# ---- netlist -------------------------------------------------------------------

# A line without its end-of-line comment, cut as ngspice 45 cuts it: at a
# semicolon, at two slashes, or at a dollar sign that follows a blank or a
# comma. A dollar sign inside a word belongs to the word.
proc coupling::uncomment {line} {
    if {[regexp -indices {;|//|[ \t,]\$} $line where]} {
        lassign $where first
        if {[string index $line $first] ni {; /}} {
            incr first
        }
        set line [string range $line 0 [expr {$first - 1}]]
    }
    return [string trimright $line]
}

# Cards of a SPICE file as {line text}, comments removed and continuation
# lines joined to the card they continue. As in ngspice, blank lines and
# lines opened by *, $ or // lie between a card and its continuation without
# ending it, while a line opened by ; takes the continuation into the comment.
proc coupling::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the netlist $path"
    }
    if {[catch {open $path} channel]} {
        fail "cannot read the netlist $path: $channel"
    }
    set text [read $channel]
    close $channel

    set cards {}
    set open none
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $} || [string match //* $line]} {
            continue
        }
        if {[string index $line 0] eq ";"} {
            set open comment
            continue
        }
        set line [uncomment $line]
        if {[string index $line 0] eq "+"} {
            switch -- $open {
                none {
                    fail "$path line $number: continuation line follows no card"
                }
                comment {
                    fail "$path line $number: continuation line after a ; comment line, which ngspice joins to the comment"
                }
            }
            set card [lindex $cards end]
            lset cards end 1 "[lindex $card 1] [string trimleft [string range $line 1 end]]"
            continue
        }
        lappend cards [list $number $line]
        set open card
    }
    return $cards
}

# Subcircuit definitions of a list of cards, keyed by the folded name, each
# as {name line index} with the line and card index of its .subckt
proc coupling::definitions {path cards} {
    set definitions {}
    set open {}
    set index -1
    foreach card $cards {
        incr index
        lassign $card number text
        set words [regexp -all -inline {\S+} $text]
        set where "$path line $number"
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[llength $open]} {
                    fail "$where: .subckt inside subcircuit [lindex $open 0]; nested definitions are not read"
                }
                if {[llength $words] < 2} {
                    fail "$where: .subckt without a name"
                }
                set name [lindex $words 1]
                set folded [string tolower $name]
                if {[dict exists $definitions $folded]} {
                    fail "$where: a second subcircuit named $name, the first being at line\
                        [lindex [dict get $definitions $folded] 1]"
                }
                set open [list $name $number $index]
            }
            .ends {
                if {![llength $open]} {
                    fail "$where: .ends outside a subcircuit"
                }
                dict set definitions [string tolower [lindex $open 0]] $open
                set open {}
            }
        }
    }
    if {[llength $open]} {
        fail "$path: subcircuit [lindex $open 0] has no .ends"
    }
    return $definitions
}

# The subcircuit to judge: the one named by the caller, else the only one,
# else the one named gh_th_diff
proc coupling::choose {path definitions wanted} {
    variable block
    if {$wanted ne ""} {
        if {![dict exists $definitions [string tolower $wanted]]} {
            fail "$path holds no subcircuit $wanted"
        }
        return [string tolower $wanted]
    }
    if {[dict size $definitions] == 1} {
        return [lindex [dict keys $definitions] 0]
    }
    if {![dict exists $definitions [string tolower $block]]} {
        fail "$path holds [dict size $definitions] subcircuits and none named $block;\
            name the one to judge with -subckt"
    }
    return [string tolower $block]
}

# One subcircuit of a netlist, the others ignored: its name, every net named
# in it (folded to lower case, as SPICE reads them) and its capacitors as
# {line a b farads}
proc coupling::read_netlist {path {wanted ""}} {
    set cards [cards $path]
    if {![llength [lsearch -all -nocase -regexp -index 1 $cards {^\.subckt(\s|$)}]]} {
        fail "$path holds no .subckt"
    }
    set definitions [definitions $path $cards]
    lassign [dict get $definitions [choose $path $definitions $wanted]] cell - first

    set nets {}
    set capacitors {}
    set index -1
    set inside ""
    foreach card $cards {
        incr index
        lassign $card number text
        set words [regexp -all -inline {\S+} [string tolower $text]]
        set where "$path line $number"
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {$index == $first ? "judged" : "other"}]
                if {$inside eq "judged"} {
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0} {
                            dict set nets $word 1
                        }
                    }
                }
            }
            .ends {
                set inside ""
            }
            .include - .inc - .lib {
                fail "$where: [lindex $words 0] cannot be followed by this check"
            }
            .* {}
            c* {
                if {$inside eq ""} {
                    fail "$where: capacitor outside a subcircuit: '$text'"
                }
                if {$inside ne "judged"} {
                    continue
                }
                if {[llength $words] != 4} {
                    fail "$where: capacitor with [llength $words] fields, not 4: '$text'"
                }
                lassign $words - a b value
                if {[catch {farads $value} farads]} {
                    fail "$where: value of '$text': $farads"
                }
                if {$farads < 0} {
                    fail "$where: negative capacitance '$text'"
                }
                lappend capacitors [list $number $a $b $farads]
                dict set nets $a 1
                dict set nets $b 1
            }
            default {
                if {$inside ne "judged"} {
                    continue
                }
                set named [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} continue
                    set word
                }]
                foreach word $named {
                    dict set nets $word 1
                }

                # A call into another subcircuit of the file hides its
                # capacitors from this sum, so it is refused, not skipped
                if {[string match x* [lindex $words 0]] && [llength $named]
                        && [dict exists $definitions [lindex $named end]]} {
                    fail "$where: [lindex [regexp -all -inline {\S+} $text] 0] calls subcircuit\
                        [lindex [dict get $definitions [lindex $named end]] 0] of this netlist,\
                        whose capacitors the check does not add in"
                }
            }
        }
    }
    return [dict create cell $cell nets $nets capacitors $capacitors]
}

# ---- judgement -----------------------------------------------------------------

# Coupling of each aggressor onto the two victims in fF, every capacitor
# between the same two nets summed, in either order
proc coupling::sums {capacitors aggressors victims} {
    set sums {}
    foreach aggressor $aggressors {
        dict set sums $aggressor [list 0.0 0.0]
    }
    foreach capacitor $capacitors {
        lassign $capacitor - a b farads
        foreach {aggressor victim} [list $a $b $b $a] {
            set side [lsearch -exact $victims $victim]
            if {[dict exists $sums $aggressor] && $side >= 0} {
                set pair [dict get $sums $aggressor]
                lset pair $side [expr {[lindex $pair $side] + $farads * 1e15}]
                dict set sums $aggressor $pair
            }
        }
    }
    return $sums
}

# Differences are compared after rounding to 1e-6 fF, far below the 0.01 aF
# that Magic writes, so a difference exactly at the limit passes whatever the
# binary rounding of the sums.
proc coupling::past {difference limit} {
    return [expr {round(abs($difference) * 1e6) > round($limit * 1e6)}]
}

proc coupling::judge {sums limit} {
    set total_p 0.0
    set total_n 0.0
    set worst ""
    set worst_difference 0.0
    set past {}
    dict for {net pair} $sums {
        lassign $pair onto_p onto_n
        set difference [expr {$onto_p - $onto_n}]
        set total_p [expr {$total_p + $onto_p}]
        set total_n [expr {$total_n + $onto_n}]
        if {$worst eq "" || abs($difference) > abs($worst_difference)} {
            set worst $net
            set worst_difference $difference
        }
        if {[past $difference $limit]} {
            lappend past [list $net [expr {abs($difference)}]]
        }
    }
    set total [expr {$total_p - $total_n}]
    set names [lmap item [lsort -real -decreasing -index 1 $past] {lindex $item 0}]
    if {[past $total $limit]} {
        set names [linsert $names 0 total]
    }
    return [dict create onto_p $total_p onto_n $total_n total $total \
        worst $worst worst_difference $worst_difference past $names]
}

# ---- command line --------------------------------------------------------------

proc coupling::options {arguments} {
    variable limit
    variable aggressors
    variable victims
    set path ""
    set subckt ""
    set named 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -limit - -aggressors - -victims - -subckt {
                if {![llength $arguments]} {
                    usage
                }
                set arguments [lassign $arguments value]
                set [string range $word 1 end] $value
                if {$word eq "-subckt"} {
                    set named 1
                }
            }
            default {
                if {[string match -* $word] || $path ne ""} {
                    usage
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        usage
    }

    if {![regexp {^\+?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $limit]
            || !([scan $limit %g] < 1e300)} {
        fail "-limit '$limit' is not a plain number of fF, zero or more"
    }
    set value [scan $limit %g]
    if {[catch {llength $victims} count] || $count != 2
            || [string tolower [lindex $victims 0]] eq [string tolower [lindex $victims 1]]} {
        fail "-victims '$victims' must name two different nets"
    }
    if {[catch {llength $aggressors} count] || !$count} {
        fail "-aggressors '$aggressors' names no net"
    }
    if {$named && ![regexp {^\S+$} $subckt]} {
        fail "-subckt '$subckt' is not one subcircuit name"
    }
    set seen {}
    foreach net $aggressors {
        set folded [string tolower $net]
        if {$folded in [string tolower $victims]} {
            fail "-aggressors names the victim net $net"
        }
        if {$folded in $seen} {
            fail "-aggressors names $net twice"
        }
        lappend seen $folded
    }
    return [list $path $value $aggressors $victims $subckt]
}

proc coupling::run {arguments} {
    lassign [options $arguments] path limit aggressors victims subckt
    set netlist [read_netlist $path $subckt]

    foreach net [list {*}$victims {*}$aggressors] {
        if {![dict exists [dict get $netlist nets] [string tolower $net]]} {
            fail "net $net appears nowhere in subcircuit [dict get $netlist cell] of $path"
        }
    }
    set sums [sums [dict get $netlist capacitors] \
        [string tolower $aggressors] [string tolower $victims]]
    set verdict [judge $sums $limit]

    # Figures
    lassign $victims victim_p victim_n
    set width [tcl::mathfunc::max 5 {*}[lmap net $aggressors {string length $net}]]
    puts "netlist $path, subcircuit [dict get $netlist cell],\
        [llength [dict get $netlist capacitors]] capacitors, limit $limit fF"
    puts [format "  %-*s  %10s  %10s  %10s" $width net "$victim_p fF" "$victim_n fF" "diff fF"]
    foreach net $aggressors {
        lassign [dict get $sums [string tolower $net]] onto_p onto_n
        puts [format "  %-*s  %10.5f  %10.5f  %+10.5f" $width $net $onto_p $onto_n [expr {$onto_p - $onto_n}]]
    }
    puts [format "  %-*s  %10.5f  %10.5f  %+10.5f" $width total \
        [dict get $verdict onto_p] [dict get $verdict onto_n] [dict get $verdict total]]

    set worst [lindex $aggressors [lsearch -exact [string tolower $aggressors] [dict get $verdict worst]]]
    set figures [format "total difference %+.5f fF, worst net %s %+.5f fF, limit %s fF" \
        [dict get $verdict total] $worst [dict get $verdict worst_difference] $limit]
    set past [lmap net [dict get $verdict past] {
        expr {$net eq "total" ? $net : [lindex $aggressors [lsearch -exact [string tolower $aggressors] $net]]}
    }]
    if {[llength $past]} {
        return [list 1 "FAIL $figures (past the limit: [join $past {, }])"]
    }
    return [list 0 "PASS $figures"]
}

proc coupling::main {arguments} {
    if {[catch {run $arguments} result]} {
        if {$::errorCode ne "COUPLING"} {
            puts stderr $::errorInfo
        }
        flush stdout
        puts "coupling: ERROR $result"
        exit 2
    }
    lassign $result code line
    puts "coupling: $line"
    exit $code
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    coupling::main $::argv
}
