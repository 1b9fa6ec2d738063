# ------------------------------------------------------------------------------
# card.tcl                    reader of the kit's binned BSIM4 FET cards
# ------------------------------------------------------------------------------

namespace eval card {
    variable corners {tt ss ff sf fs}

    # constants as BSIM4 writes them
    variable kboq    8.617087e-5
    variable eps0    8.85418e-12
    variable epssi   1.03594e-10
    variable charge  1.60219e-19
    variable maxexp  5.834617425e14
    variable minexp  1.713908431e-15
    variable kelvin  273.15

    # ngspice takes a bin when W and L lie within its limits widened by 1 nm
    # on both sides, and of several such bins the one written last in the
    # card. Found with ngspice-45 on the kit's nfet_01v8: W = 1.0 um at
    # L = 0.15 um, where bin 32 starts and bin 40 ends, lands in bin 40,
    # W = 1.0015 um in bin 32, W = 0.4195 um in bin 48 and L = 0.1495 um in
    # bin 48. Cards of two bins in either order gave the later bin at W = 1 um.
    variable margin  1e-9

    # the kit writes one suffix, in its scale option (1.0u)
    variable suffixes {u 1e-6}

    # length and width terms that BSIM4 adds to these parameters
    variable binned {vth0 k1 k2 ndep u0 kt1 kt1l kt2 ute cf}

    # sized values of the threshold, mobility and series resistance,
    # kept under the key bsim
    variable sized {
        k3 k3b w0 lpe0 lpeb dvt0 dvt1 dvt2 dvt0w dvt1w dvt2w dvtp0 dvtp1
        eta0 etab dsub nsd phin vbm nfactor cdsc cdscb cdscd cit
        ua ub uc ud ua1 ub1 uc1 up lp rdsw prwg prwb wr prt dwg dwb
        voff minv tvoff xj a0 ags b0 b1 keta a1 a2 vsat at delta ud1
    }

    # values of the same procedures without length and width terms; version
    # 4.5 makes ngspice load its BSIM4v5
    variable models {version mobmod rdsmod tempmod toxm dtox rdswmin voffl}

    # BSIM4 defaults of sized values the kit may leave out
    variable defaults {ud1 0.0}

    # bin values every device needs
    variable required {
        lmin lmax wmin wmax binunit toxe epsrox ndep vth0 k1 k2 u0
        cgso cgdo cf cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs
        wint lint dlc dwc kt1 kt1l kt2 ute tnom
    }

    # drain junction parameters that BSIM4 copies from the source side
    variable drains {
        cjs cjd mjs mjd pbs pbd cjsws cjswd mjsws mjswd pbsws pbswd
        cjswgs cjswgd mjswgs mjswgd pbswgs pbswgd
    }

    # caches keyed by path, so that each file is read once a process
    variable texts
    variable reads
    variable blocks
    variable subckts
    variable files
    variable sections
    variable trees

    # scope of the expression being evaluated
    variable scope  {}
    variable memo   {}
    variable active {}
}

# ---- files ---------------------------------------------------------------------

proc card::Read {path what} {
    variable texts
    variable reads
    if {[info exists texts($path)]} {
        return $texts($path)
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set texts($path) $text
    incr reads($path)
    return $text
}

# SPICE lines with comments dropped and '+' continuations joined
proc card::Logical {text} {
    set lines {}
    set current ""
    foreach raw [split $text \n] {
        set raw [string trim $raw]
        set first [string index $raw 0]
        if {$first eq "*" || $raw eq ""} {
            continue
        }
        set semicolon [string first ";" $raw]
        if {$semicolon >= 0} {
            set raw [string trim [string range $raw 0 [expr {$semicolon - 1}]]]
        }
        if {$first eq "+"} {
            append current " " [string range $raw 1 end]
            continue
        }
        if {$current ne ""} {
            lappend lines $current
        }
        set current $raw
    }
    if {$current ne ""} {
        lappend lines $current
    }
    return $lines
}

# Leading words and name = value pairs of a line; returns {prefix pairs}.
# Text between two pairs that starts with an operator carries on the value
# before it, as in the kit's "{0.0+corner_factor*5.5e-09} + ...*AGAUSS(...)".
proc card::Assignments {line where} {
    set pattern {([^\s=]+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)}
    set pairs {}
    set prefix ""
    set last 0
    set name ""
    foreach {whole key value} [regexp -all -inline -indices $pattern $line] {
        set gap [string trim [string range $line $last [expr {[lindex $whole 0] - 1}]]]
        if {$name eq ""} {
            set prefix $gap
        } elseif {$gap ne ""} {
            if {![regexp {^[-+*/^]} $gap]} {
                error "unparsed text '$gap' in $where"
            }
            dict append pairs $name " $gap"
        }
        set name [string tolower [string range $line {*}$key]]
        dict set pairs $name [string range $line {*}$value]
        set last [expr {[lindex $whole 1] + 1}]
    }
    set tail [string trim [string range $line $last end]]
    if {$name eq ""} {
        set prefix $tail
    } elseif {$tail ne ""} {
        if {![regexp {^[-+*/^]} $tail] || [string first = $tail] >= 0} {
            error "unparsed text '$tail' in $where"
        }
        dict append pairs $name " $tail"
    }
    return [list $prefix $pairs]
}

proc card::Short {line} {
    if {[string length $line] > 72} {
        return "[string range $line 0 68]..."
    }
    return $line
}

# ---- model library -------------------------------------------------------------

# Parameters and scale option of a parameter file or of the global file
proc card::ParamFile {path} {
    variable files
    if {[info exists files($path)]} {
        return $files($path)
    }
    set params {}
    set scale {}
    foreach line [Logical [Read $path "parameter file"]] {
        set where "[Short $line] of $path"
        switch -regexp -- [string tolower $line] {
            {^\.param\M} {
                lassign [Assignments [string range $line 6 end] $where] prefix pairs
                if {$prefix ne ""} {
                    error "unparsed text '$prefix' in $where"
                }
                set params [dict merge $params $pairs]
            }
            {^\.options?\M} {
                lassign [Assignments [regsub {^\S+} $line ""] $where] prefix pairs
                if {[dict exists $pairs scale]} {
                    set scale [dict get $pairs scale]
                }
            }
            default {
                error "unparsed line '[Short $line]' in parameter file $path"
            }
        }
    }
    set files($path) [list $params $scale]
    return $files($path)
}

# Parameters, scale and card path of one corner section of the library. Only
# the parameter files, the global file and the FET card are read: the other
# includes define no parameter that the FET cards use.
proc card::Section {lib corner} {
    variable sections
    if {[info exists sections($lib,$corner)]} {
        return $sections($lib,$corner)
    }
    set lines [Logical [Read $lib "model library"]]
    set begin [lsearch -regexp $lines "(?i)^\\.lib\\s+$corner\\s*$"]
    set end [lsearch -regexp $lines "(?i)^\\.endl\\s+$corner\\s*$"]
    if {$begin < 0 || $end < $begin} {
        error "model library $lib has no section $corner"
    }

    set folder [file dirname $lib]
    set params {}
    set scale 1
    set card ""
    foreach line [lrange $lines $begin+1 $end-1] {
        set where "[Short $line] of $lib"
        switch -regexp -- [string tolower $line] {
            {^\.param\M} {
                lassign [Assignments [string range $line 6 end] $where] prefix pairs
                if {$prefix ne ""} {
                    error "unparsed text '$prefix' in $where"
                }
                set params [dict merge $params $pairs]
            }
            {^\.include\M} {
                set include [string trim [string range $line 8 end] " \"'"]
                set path [file join $folder $include]
                set tail [file tail $include]
                if {$tail eq "models_fet.spice"} {
                    set card $path
                } elseif {[string match parameters_*.spice $tail] || $tail eq "models_global.spice"} {
                    lassign [ParamFile $path] found option
                    set params [dict merge $params $found]
                    if {$option ne ""} {
                        set scale $option
                    }
                }
            }
            default {
                error "unparsed line '[Short $line]' in section $corner of $lib"
            }
        }
    }
    if {$card eq ""} {
        error "section $corner of $lib includes no models_fet.spice"
    }
    Read $card "model card"
    set sections($lib,$corner) [list $params $scale $card]
    return $sections($lib,$corner)
}

# ---- model card ----------------------------------------------------------------

# Logical lines of every subcircuit of a card, as {closed lines}
proc card::Blocks {path} {
    variable blocks
    if {[info exists blocks($path)]} {
        return $blocks($path)
    }
    set found {}
    set name ""
    foreach line [Logical [Read $path "model card"]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} {
            if {$name ne ""} {
                dict set found $name [list 0 $lines]
            }
            set name [string tolower $subckt]
            set lines [list $line]
            continue
        }
        if {$name eq ""} {
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            dict set found $name [list 1 $lines]
            set name ""
            continue
        }
        lappend lines $line
    }
    if {$name ne ""} {
        dict set found $name [list 0 $lines]
    }
    set blocks($path) $found
    return $found
}

# Parameters, device line and bins of one subcircuit
proc card::Subckt {path name} {
    variable subckts
    if {[info exists subckts($path,$name)]} {
        return $subckts($path,$name)
    }
    set found [Blocks $path]
    if {![dict exists $found $name]} {
        error "device $name is not in the model card $path"
    }
    lassign [dict get $found $name] closed lines
    if {!$closed} {
        error "subckt $name in $path ends without .ends"
    }

    set params {}
    set device {}
    set family ""
    set models {}
    foreach line $lines {
        set where "[Short $line] in subckt $name of $path"
        regexp {^(\S+)} [string tolower $line] -> first
        if {$first eq ".subckt"} {
            lassign [Assignments $line $where] prefix pairs
            set params [dict merge $params $pairs]
        } elseif {$first eq ".param"} {
            lassign [Assignments [string range $line 6 end] $where] prefix pairs
            if {$prefix ne ""} {
                error "unparsed text '$prefix' in $where"
            }
            set params [dict merge $params $pairs]
        } elseif {$first eq ".model"} {
            lassign [Assignments $line $where] prefix pairs
            set words [regexp -all -inline {\S+} $prefix]
            if {[llength $words] != 3 || [string tolower [lindex $words 2]] ni {nmos pmos}} {
                error "unparsed model header '$prefix' in subckt $name of $path"
            }
            lappend models [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] $pairs
        } elseif {[string match m* $first]} {
            if {$family ne ""} {
                error "subckt $name in $path holds more than one device line"
            }
            lassign [Assignments $line $where] prefix device
            set words [regexp -all -inline {\S+} $prefix]
            if {[llength $words] != 6} {
                error "device line '[Short $line]' of subckt $name in $path is not M d g s b model"
            }
            set family [string tolower [lindex $words 5]]
        } else {
            error "unparsed line '[Short $line]' in subckt $name of $path"
        }
    }
    if {$family eq ""} {
        error "subckt $name in $path has no device line"
    }
    foreach key {l w delvto} {
        if {![dict exists $device $key]} {
            error "device line of subckt $name in $path sets no $key"
        }
    }

    set bins {}
    set type ""
    foreach {model kind pairs} $models {
        if {![regexp "^[string map {. \\.} $family]\\.\\d+$" $model]} {
            continue
        }
        if {$type ne "" && $kind ne $type} {
            error "bins of $family in $path mix nmos and pmos"
        }
        set type $kind
        lappend bins $model $pairs
    }
    if {![llength $bins]} {
        error "subckt $name in $path has no bin $family.N"
    }
    set subckts($path,$name) [dict create params $params device $device type $type bins $bins]
    return $subckts($path,$name)
}

# ---- expressions ---------------------------------------------------------------

# A number, a name, a call, or an operator on its operands, as nested lists:
# {number V} {name N} {call F ARGUMENTS} {negate A} {OPERATOR A B}
proc card::Parse {text} {
    variable trees
    if {[info exists trees($text)]} {
        return $trees($text)
    }
    variable tokens [Tokens $text]
    variable at 0
    variable source $text
    if {![llength $tokens]} {
        error "empty expression '$text'"
    }
    set tree [Sum]
    if {$at < [llength $tokens]} {
        error "unparsable expression '$text' at '[lindex $tokens $at 1]'"
    }
    set trees($text) $tree
    return $tree
}

proc card::Tokens {text} {
    variable suffixes
    set text [string trim $text]
    if {[regexp {^'([^']*)'$} $text -> inner]} {
        set text $inner
    }
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        if {[regexp -start $at {\A\s+} $text space]} {
            incr at [string length $space]
        } elseif {[regexp -start $at -nocase {\A((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(\w*)} $text whole number suffix]} {
            set value [expr {double($number)}]
            if {$suffix ne ""} {
                set key [string tolower $suffix]
                if {![dict exists $suffixes $key]} {
                    error "number '$whole' in '$text' has a suffix the kit never uses"
                }
                set value [expr {$value * [dict get $suffixes $key]}]
            }
            lappend tokens [list number $value]
            incr at [string length $whole]
        } elseif {[regexp -start $at {\A[A-Za-z_]\w*} $text word]} {
            lappend tokens [list name [string tolower $word]]
            incr at [string length $word]
        } elseif {[regexp -start $at {\A(?:\*\*|[-+*/^(),{}])} $text symbol]} {
            lappend tokens [list symbol [string map {\{ ( \} )} $symbol]]
            incr at [string length $symbol]
        } else {
            error "unparsable expression '$text' at '[string range $text $at end]'"
        }
    }
    return $tokens
}

proc card::Peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc card::Expect {symbol} {
    variable tokens
    variable at
    variable source
    if {[lindex $tokens $at] ne [list symbol $symbol]} {
        set seen [expr {$at < [llength $tokens] ? "'[lindex $tokens $at 1]'" : "the end"}]
        error "unparsable expression '$source': '$symbol' expected before $seen"
    }
    incr at
}

# A left-associative chain of OPERATORS between operands parsed by NEXT
proc card::Chain {operators next} {
    variable at
    set tree [$next]
    while {[lindex [Peek] 0] eq "symbol" && [lindex [Peek] 1] in $operators} {
        set operator [lindex [Peek] 1]
        incr at
        set tree [list $operator $tree [$next]]
    }
    return $tree
}

proc card::Sum {} {
    return [Chain {+ -} Product]
}

proc card::Product {} {
    return [Chain {* /} Unary]
}

# Unary minus binds looser than the power, so -2**2 is -4
proc card::Unary {} {
    variable at
    if {[Peek] eq {symbol -}} {
        incr at
        return [list negate [Unary]]
    }
    if {[Peek] eq {symbol +}} {
        incr at
        return [Unary]
    }
    return [Power]
}

proc card::Power {} {
    variable at
    set tree [Primary]
    if {[Peek] in {{symbol **} {symbol ^}}} {
        incr at
        set tree [list ** $tree [Unary]]
    }
    return $tree
}

proc card::Primary {} {
    variable at
    variable source
    lassign [Peek] kind value
    if {$kind eq "number"} {
        incr at
        return [list number $value]
    }
    if {$kind eq "name"} {
        incr at
        if {[Peek] ne {symbol (}} {
            return [list name $value]
        }
        incr at
        set arguments {}
        if {[Peek] ne {symbol )}} {
            lappend arguments [Sum]
            while {[Peek] eq {symbol ,}} {
                incr at
                lappend arguments [Sum]
            }
        }
        Expect )
        return [list call $value $arguments]
    }
    if {[Peek] eq {symbol (}} {
        incr at
        set tree [Sum]
        Expect )
        return $tree
    }
    set seen [expr {$kind eq "" ? "the end" : "'$value'"}]
    error "unparsable expression '$source': operand expected before $seen"
}

# Functions: name, argument count and Tcl form. log is the natural log as in
# ngspice. agauss and gauss give their mean, because the kit multiplies them
# by MC_MM_SWITCH or MC_PR_SWITCH, which every corner section sets to 0.
namespace eval card {
    variable functions {
        sqrt    {1 {sqrt($a)}}
        exp     {1 {exp($a)}}
        log     {1 {log($a)}}
        ln      {1 {log($a)}}
        abs     {1 {abs($a)}}
        min     {2 {min($a, $b)}}
        max     {2 {max($a, $b)}}
        pow     {2 {pow($a, $b)}}
        agauss  {3 {$a}}
        gauss   {3 {$a}}
    }
}

proc card::Run {tree text} {
    variable functions
    set kind [lindex $tree 0]
    switch -- $kind {
        number {
            return [lindex $tree 1]
        }
        name {
            return [Lookup [lindex $tree 1] $text]
        }
        negate {
            return [expr {-[Run [lindex $tree 1] $text]}]
        }
        call {
            lassign $tree -> function arguments
            if {![dict exists $functions $function]} {
                error "unknown function '$function' in '$text'"
            }
            lassign [dict get $functions $function] count form
            if {[llength $arguments] != $count} {
                error "function '$function' takes $count arguments, not [llength $arguments], in '$text'"
            }
            set values [lmap argument $arguments {Run $argument $text}]
            lassign $values a b
        }
        default {
            set a [Run [lindex $tree 1] $text]
            set b [Run [lindex $tree 2] $text]
            set form "\$a $kind \$b"
        }
    }
    if {[catch {expr $form} value]} {
        error "cannot evaluate '$text': $value"
    }
    if {[regexp -nocase {nan|inf} $value]} {
        error "cannot evaluate '$text': result $value"
    }
    return [expr {double($value)}]
}

proc card::Lookup {name text} {
    variable scope
    variable memo
    variable active
    if {[dict exists $memo $name]} {
        return [dict get $memo $name]
    }
    if {![dict exists $scope $name]} {
        error "unknown name '$name' in '$text'"
    }
    if {$name in $active} {
        error "parameter '$name' refers to itself through '$text'"
    }
    lappend active $name
    set code [catch {Value [dict get $scope $name]} value]
    set active [lrange $active 0 end-1]
    if {$code} {
        return -code error $value
    }
    dict set memo $name $value
    return $value
}

proc card::Value {text} {
    return [Run [Parse $text] $text]
}

proc card::Scope {params} {
    variable scope $params
    variable memo {}
    variable active {}
}

proc card::evaluate {expression params} {
    set names {}
    dict for {name value} $params {
        dict set names [string tolower $name] $value
    }
    Scope $names
    return [Value $expression]
}

# ---- device --------------------------------------------------------------------

proc card::Number {name value {positive 1}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name '$value' is not a number"
    }
    if {$positive && $value <= 0} {
        error "$name $value must be positive"
    }
    return [expr {double($value)}]
}

# BSIM4's intrinsic density in cm^-3 at KELVINS
proc card::Intrinsic {kelvins} {
    variable kboq
    set gap [expr {1.16 - 7.02e-4 * $kelvins * $kelvins / ($kelvins + 1108.0)}]
    return [expr {1.45e10 * pow($kelvins / 300.15, 1.5) * exp(21.5565981 - $gap / (2 * $kboq * $kelvins))}]
}

# BASE of KEY plus the bin's length and width terms of KEY
proc card::Sized {bin pairs key card base inverseL inverseW inverseLW} {
    set terms {}
    foreach prefix {l w p} {
        lappend terms [expr {[dict exists $pairs $prefix$key] ? [BinValue $bin $pairs $prefix$key $card] : 0.0}]
    }
    lassign $terms lterm wterm pterm
    return [expr {$base + $lterm * $inverseL + $wterm * $inverseW + $pterm * $inverseLW}]
}

# One value of the chosen bin, evaluated in the device's scope
proc card::BinValue {bin pairs key card} {
    if {![dict exists $pairs $key]} {
        error "bin $bin of $card has no $key"
    }
    if {[catch {Value [dict get $pairs $key]} value]} {
        error "cannot evaluate $key of bin $bin in $card: $value"
    }
    return $value
}

# Values of one device at a corner and temperature. Those in the list binned
# carry BSIM4's length and width terms, as ngspice uses them, and the bin's own
# card values are kept under the key card. The key bsim holds the sized values
# of card::threshold and the channel procedures. Units are SI, but for ndep
# and nsd in cm^-3 and temp and tnom in C.
proc card::device {device w l corner temp {kit ""}} {
    variable corners
    variable margin
    variable binned
    variable sized
    variable models
    variable defaults
    variable required
    variable drains
    variable kboq
    variable eps0
    variable kelvin

    # arguments
    set w [Number W $w]
    set l [Number L $l]
    set temp [Number TEMP $temp 0]
    if {$temp <= -$kelvin} {
        error "TEMP $temp C is below absolute zero"
    }
    if {$corner ni $corners} {
        error "corner '$corner' is not one of $corners"
    }
    if {![regexp {^\w+$} $device]} {
        error "device '$device' is not a name such as nfet_01v8"
    }
    if {$kit eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set and no kit folder was given"
        }
        set kit [file join $::env(PDK_ROOT) sky130A]
    }
    if {![file isdirectory $kit]} {
        error "kit folder $kit does not exist"
    }
    set lib [file normalize [file join $kit libs.tech combined sky130.lib.spice]]

    # corner parameters and the subcircuit
    lassign [Section $lib $corner] globals scaleText card
    set name sky130_fd_pr__$device
    set subckt [Subckt $card $name]
    Scope $globals
    if {[catch {Value $scaleText} scale]} {
        error "cannot evaluate the scale option of $lib: $scale"
    }

    # The instance's W and L are in units of the scale option (um in the kit),
    # and the subcircuit's own expressions see them so.
    set instance [dict merge $globals [dict get $subckt params] \
        [dict create w [expr {$w / $scale}] l [expr {$l / $scale}]]]
    Scope $instance
    set line [dict get $subckt device]
    foreach key {l w delvto} {
        if {[catch {Value [dict get $line $key]} value]} {
            error "cannot evaluate $key of the device line of $name in $card: $value"
        }
        set drawn($key) $value
    }
    set length [expr {$drawn(l) * $scale}]
    set width [expr {$drawn(w) * $scale}]
    set delvto $drawn(delvto)

    # bin
    set chosen ""
    set lowest {}
    foreach {bin pairs} [dict get $subckt bins] {
        foreach key {lmin lmax wmin wmax} {
            set limit($key) [BinValue $bin $pairs $key $card]
        }
        lappend lowest $limit(lmin) $limit(lmax) $limit(wmin) $limit(wmax)
        if {$length >= $limit(lmin) - $margin && $length <= $limit(lmax) + $margin
                && $width >= $limit(wmin) - $margin && $width <= $limit(wmax) + $margin} {
            set chosen $bin
            set values $pairs
        }
    }
    if {$chosen eq ""} {
        set lmin [tcl::mathfunc::min {*}[lmap {a b c d} $lowest {set a}]]
        set lmax [tcl::mathfunc::max {*}[lmap {a b c d} $lowest {set b}]]
        set wmin [tcl::mathfunc::min {*}[lmap {a b c d} $lowest {set c}]]
        set wmax [tcl::mathfunc::max {*}[lmap {a b c d} $lowest {set d}]]
        error "W = $w m and L = $l m fall in no bin of $name (W $wmin to $wmax m, L $lmin to $lmax m)"
    }

    # values of the bin
    foreach key $required {
        set raw($key) [BinValue $chosen $values $key $card]
    }
    foreach {source drain} $drains {
        if {[dict exists $values $drain]} {
            set other [BinValue $chosen $values $drain $card]
            if {abs($other - $raw($source)) > 1e-12 * abs($raw($source))} {
                error "bin $chosen of $card has $drain = $other unlike $source = $raw($source)"
            }
        }
    }
    set geometry {xl 0 xw 0 ll 0 lw 0 lwl 0 lln 1 lwn 1 wl 0 ww 0 wwl 0 wln 1 wwn 1 wlc 0 wwc 0 wwlc 0}
    dict for {key default} $geometry {
        set shape($key) $default
        if {[dict exists $values $key]} {
            set shape($key) [BinValue $chosen $values $key $card]
        }
    }

    # effective length and width of BSIM4's binning, one finger
    set lnew [expr {$length + $shape(xl)}]
    set wnew [expr {$width + $shape(xw)}]
    set t0 [expr {pow($lnew, $shape(lln))}]
    set t1 [expr {pow($wnew, $shape(lwn))}]
    set dl [expr {$raw(lint) + $shape(ll) / $t0 + $shape(lw) / $t1 + $shape(lwl) / ($t0 * $t1)}]
    set t2 [expr {pow($lnew, $shape(wln))}]
    set t3 [expr {pow($wnew, $shape(wwn))}]
    set dw [expr {$raw(wint) + $shape(wl) / $t2 + $shape(ww) / $t3 + $shape(wwl) / ($t2 * $t3)}]
    set leff [expr {$lnew - 2 * $dl}]
    set weff [expr {$wnew - 2 * $dw}]
    if {$leff <= 0 || $weff <= 0} {
        error "bin $chosen of $card gives Leff = $leff m and Weff = $weff m"
    }

    # size-dependent values: P + PL / Leff + PW / Weff + PP / (Leff Weff),
    # with Leff and Weff in um when binunit is 1
    set unit [expr {$raw(binunit) == 1 ? 1e-6 : 1.0}]
    set inverseL [expr {$unit / $leff}]
    set inverseW [expr {$unit / $weff}]
    set inverseLW [expr {$unit * $unit / ($leff * $weff)}]
    foreach key $binned {
        set size($key) [Sized $chosen $values $key $card $raw($key) $inverseL $inverseW $inverseLW]
    }

    # Values that only card::threshold and the channel procedures use; one
    # the bin lacks is named under absent and fails there.
    set bsim [dict create bin $chosen card $card]
    set absent {}
    foreach key $sized {
        if {[dict exists $values $key]} {
            set base [BinValue $chosen $values $key $card]
        } elseif {[dict exists $defaults $key]} {
            set base [dict get $defaults $key]
        } else {
            lappend absent $key
            continue
        }
        dict set bsim $key [Sized $chosen $values $key $card $base $inverseL $inverseW $inverseLW]
    }
    foreach key $models {
        if {[dict exists $values $key]} {
            dict set bsim $key [BinValue $chosen $values $key $card]
        } else {
            lappend absent $key
        }
    }
    dict set bsim absent $absent

    # width of the junctions, which sets the series resistance; dwj is dwc
    # unless the card gives it
    set dwj [expr {[dict exists $values dwj] ? [BinValue $chosen $values dwj $card] : $raw(dwc)}]
    set weffcj [expr {$wnew - 2 * ($dwj + $shape(wlc) / $t2 + $shape(wwc) / $t3 + $shape(wwlc) / ($t2 * $t3))}]
    if {$weffcj <= 0} {
        error "bin $chosen of $card gives a junction width of $weffcj m"
    }
    dict set bsim weffcj $weffcj

    set type [dict get $subckt type]
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set vth0 [expr {$size(vth0) + $delvto}]
    set cox [expr {$raw(epsrox) * $eps0 / $raw(toxe)}]

    # BSIM4's intrinsic density, evaluated at TEMP where BSIM4 itself takes
    # it at tnom only: ni = 1.45e10 (T / 300.15)^1.5 exp(21.5565981 - Eg / 2Vt)
    # cm^-3, Eg = 1.16 - 7.02e-4 T^2 / (T + 1108) eV
    set kelvins [expr {$temp + $kelvin}]
    set thermal [expr {$kboq * $kelvins}]
    set phi [expr {$thermal * log($size(ndep) / [Intrinsic $kelvins])}]

    # tempmod 0 at zero body bias: Vth(T) = Vth(tnom) + (kt1 + kt1l / Leff)
    # (T / tnom - 1) in BSIM4's type-signed threshold, so a pfet's card value
    # moves by the opposite sign; kt2 multiplies Vbseff and drops out
    set ratio [expr {$kelvins / ($raw(tnom) + $kelvin) - 1}]
    set vtht [expr {$vth0 + $sign * ($size(kt1) + $size(kt1l) / $leff) * $ratio}]

    set result [dict create \
        device  $device      w       $w           l       $l \
        corner  $corner      temp    $temp        bin     $chosen \
        type    $type        leff    $leff        weff    $weff \
        vth0    $vth0        delvto  $delvto      vth_t   $vtht \
        k1      $size(k1)    k2      $size(k2)    ndep    $size(ndep) \
        u0      $size(u0)    kt1     $size(kt1)   kt1l    $size(kt1l) \
        kt2     $size(kt2)   ute     $size(ute)   cf      $size(cf) \
        toxe    $raw(toxe)   epsrox  $raw(epsrox) cox     $cox \
        phi_f   $phi         tnom    $raw(tnom)   bsim    $bsim]
    foreach key {cgso cgdo cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs wint lint dlc dwc} {
        dict set result $key $raw($key)
    }
    dict set result card [dict create {*}[concat {*}[lmap key $binned {list $key $raw($key)}]]]
    return $result
}

# ---- threshold -----------------------------------------------------------------

# Long-channel body effect of the sample-and-hold thesis, Eq. 4.3. For a pfet
# VSB is the body's rise above the source and the result is |Vth|; k1 and k2
# keep their card signs, because BSIM4 applies them to type-signed voltages.
proc card::vth {settings vsb} {
    set vsb [Number VSB $vsb 0]
    foreach key {type vth_t k1 k2 phi_f} {
        if {![dict exists $settings $key]} {
            error "settings hold no $key: they must come from card::device"
        }
    }
    set sign [expr {[dict get $settings type] eq "pmos" ? -1 : 1}]
    set surface [expr {2 * [dict get $settings phi_f]}]
    if {$surface + $vsb < 0} {
        error "VSB $vsb V forward-biases the junction past 2 phi_f = $surface V"
    }
    return [expr {$sign * [dict get $settings vth_t]
        + [dict get $settings k1] * (sqrt($surface + $vsb) - sqrt($surface))
        + [dict get $settings k2] * $vsb}]
}

# ---- BSIM4 threshold and channel -----------------------------------------------

# Values of card::device that these procedures read, in the settings and
# under their key bsim
namespace eval card {
    variable inputs {type temp tnom leff weff vth0 k1 k2 kt1 kt1l kt2 ute u0 ndep toxe epsrox cox bsim}
}

# The values KEYS of the settings' bsim as a list; one the bin lacked fails
proc card::Values {settings keys} {
    if {![dict exists $settings bsim]} {
        error "settings hold no bsim: they must come from card::device"
    }
    set bsim [dict get $settings bsim]
    return [lmap key $keys {
        if {![dict exists $bsim $key]} {
            if {[dict exists $bsim absent] && $key in [dict get $bsim absent]} {
                error "bin [dict get $bsim bin] of [dict get $bsim card] has no $key"
            }
            error "settings hold no bsim $key: they must come from card::device"
        }
        dict get $bsim $key
    }]
}

# 1 + X, bent to stay above 1/4 for X below -1/2
proc card::Soft {x} {
    if {$x >= -0.5} {
        return [expr {1.0 + $x}]
    }
    return [expr {(1.0 + 3.0 * $x) / (3.0 + 8.0 * $x)}]
}

# exp(X) / (exp(X) - 1)^2, limited as BSIM4 does for large X
proc card::Rolloff {x} {
    variable maxexp
    variable minexp
    if {$x >= 34.0} {
        return [expr {1.0 / ($maxexp - 2.0)}]
    }
    set rise [expr {exp($x)}]
    return [expr {$rise / (($rise - 1.0) ** 2 + 2.0 * $rise * $minexp)}]
}

# Threshold of BSIM4 4.5 as ngspice's BSIM4v5 loads it, in the type-signed
# frame: a pfet's VSB is the body's rise above the source and its VDS the
# source's rise above the drain. Returns a dict of vth and the values that
# the mobility and the conductance take from it.
proc card::Channel {settings vsb vds} {
    variable inputs
    variable epssi
    variable charge
    variable eps0
    variable kboq
    variable kelvin
    variable minexp
    foreach key $inputs {
        if {![dict exists $settings $key]} {
            error "settings hold no $key: they must come from card::device"
        }
        set $key [dict get $settings $key]
    }
    set vsb [Number VSB $vsb 0]
    set vds [Number VDS $vds 0]
    if {$vds < 0} {
        error "VDS $vds V is negative: swap the source and the drain"
    }
    set keys {version tempmod toxm phin nsd k3 k3b w0 lpe0 lpeb dvt0 dvt1 dvt2
        dvt0w dvt1w dvt2w dvtp0 dvtp1 eta0 etab dsub vbm nfactor cdsc cdscb cdscd cit}
    foreach key $keys value [Values $settings $keys] {
        set $key $value
    }
    if {$version != 4.5} {
        error "the card's version $version is not BSIM4 4.5, the only one followed here"
    }
    if {$tempmod != 0} {
        error "the card's tempmod $tempmod is not 0, the only one followed here"
    }

    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set kelvins [expr {$temp + $kelvin}]
    set ratio [expr {$kelvins / ($tnom + $kelvin) - 1}]
    set thermal [expr {$kboq * $kelvins}]
    set vbs [expr {-$vsb}]
    set k1ox [expr {$k1 * $toxe / $toxm}]
    set k2ox [expr {$k2 * $toxe / $toxm}]

    # surface and built-in potentials, which BSIM4 takes at tnom
    set cool [expr {$tnom + $kelvin}]
    set intrinsic [Intrinsic $cool]
    set phi [expr {$kboq * $cool * log($ndep / $intrinsic) + $phin + 0.4}]
    set vbi [expr {$kboq * $cool * log($nsd * $ndep / ($intrinsic * $intrinsic))}]
    set sqrtphi [expr {sqrt($phi)}]

    # Vbseff, bounded below near vbsc and in forward bias by 0.95 phi
    set vbsc -30.0
    if {$k2 < 0} {
        set vbsc [expr {max(-30.0, min(-3.0, 0.9 * ($phi - (0.5 * $k1 / $k2) ** 2)))}]
    }
    set vbsc [expr {min($vbsc, $vbm)}]
    set t0 [expr {$vbs - $vbsc - 0.001}]
    set t1 [expr {sqrt($t0 * $t0 - 0.004 * $vbsc)}]
    if {$t0 >= 0} {
        set vbseff [expr {$vbsc + 0.5 * ($t0 + $t1)}]
    } else {
        set vbseff [expr {$vbsc * (1.0 - 0.002 / ($t1 - $t0))}]
    }
    set limit [expr {0.95 * $phi}]
    set t0 [expr {$limit - $vbseff - 0.001}]
    set vbseff [expr {$limit - 0.5 * ($t0 + sqrt($t0 * $t0 + 0.004 * $limit))}]
    set phis [expr {$phi - $vbseff}]

    # depletion depth and characteristic lengths
    set depth [expr {sqrt(2.0 * $epssi / ($charge * $ndep * 1e6))}]
    set xdep0 [expr {$depth * $sqrtphi}]
    set xdep [expr {$depth * sqrt($phis)}]
    set factor [expr {sqrt($epssi / ($epsrox * $eps0) * $toxe)}]
    set lt1 [expr {$factor * sqrt($xdep) * [Soft [expr {$dvt2 * $vbseff}]]}]
    set ltw [expr {$factor * sqrt($xdep) * [Soft [expr {$dvt2w * $vbseff}]]}]
    set barrier [expr {$vbi - $phi}]

    # body effect, K1OX and K2OX, scaled by the lateral doping LPEB
    set scaling [expr {sqrt(1.0 + $lpeb / $leff)}]
    set body [expr {($k1ox * sqrt($phis) - $k1 * $sqrtphi) * $scaling - $k2ox * $vbseff}]

    # short-channel roll-off, DVT0, DVT1 and DVT2
    set theta0 [Rolloff [expr {$dvt1 * $leff / $lt1}]]
    set short [expr {$dvt0 * $theta0 * $barrier}]

    # narrow-channel roll-off, DVT0W, DVT1W and DVT2W
    set narrow [expr {$dvt0w * [Rolloff [expr {$dvt1w * $weff * $leff / $ltw}]] * $barrier}]

    # narrow-width term, K3, K3B and W0
    set narrowing [expr {$toxe * $phi / ($weff + $w0)}]
    set width [expr {($k3 + $k3b * $vbseff) * $narrowing}]

    # lateral doping at zero bias, LPE0
    set lateral [expr {$k1ox * (sqrt(1.0 + $lpe0 / $leff) - 1.0) * $sqrtphi}]

    # temperature, KT1, KT1L and KT2 of tempmod 0
    set warming [expr {($kt1 + $kt1l / $leff + $kt2 * $vbseff) * $ratio}]

    # DIBL, ETA0, ETAB and DSUB, with ETA0 + ETAB Vbseff kept above zero
    set eta [expr {$eta0 + $etab * $vbseff}]
    if {$eta < 1e-4} {
        set eta [expr {(2e-4 - $eta) / (3.0 - 2e4 * $eta)}]
    }
    set dibl [expr {$eta * [Rolloff [expr {$dsub * $leff / ($factor * sqrt($xdep0))}]] * $vds}]

    set vth [expr {$sign * $vth0 + $body - $short - $narrow + $width + $lateral + $warming - $dibl}]

    # subthreshold swing, NFACTOR, CDSC, CDSCB, CDSCD and CIT
    set n [Soft [expr {($nfactor * $epssi / $xdep + ($cdsc + $cdscb * $vbseff + $cdscd * $vds) * $theta0
        + $cit) / $cox}]]

    # drain-induced threshold shift of the pocket implant, DVTP0 and DVTP1
    if {$dvtp0 > 0} {
        set decay [expr {-$dvtp1 * $vds < -34.0 ? $minexp : exp(-$dvtp1 * $vds)}]
        set vth [expr {$vth - $n * $thermal * log($leff / ($leff + $dvtp0 * (1.0 + $decay)))}]
    }
    return [dict create vth $vth vbseff $vbseff phi $phi phis $phis xdep $xdep n $n \
        thermal $thermal ratio $ratio narrowing $narrowing scaling $scaling k1ox $k1ox k2ox $k2ox]
}

# BSIM4's threshold at VSB and VDS, ngspice's vth of the instance. A pfet's
# VSB is the body's rise above the source, its VDS the source's rise above the
# drain, and its threshold the magnitude as card::vth gives it.
proc card::threshold {settings vsb {vds 0}} {
    return [dict get [Channel $settings $vsb $vds] vth]
}

# BSIM4's Vgsteff at VGS and VSB with Vds near 0, added to the values of
# card::Channel. BSIM4's smooth form is kept, because near the threshold
# Vgs - Vth falls well below it (16 mV against 42 mV at ss, -40 C, VGS 1.0 V,
# VSB 0.8 V). Below the threshold the same form gives the weak-inversion
# channel, as BSIM4 does (gds 18 uS at fs, -40 C, 38 mV below). Poly depletion
# is left out, because at ngate = 1e23 cm^-3 it takes under 0.1 mV.
proc card::Overdrive {settings vgs vsb} {
    variable epssi
    variable charge
    variable maxexp
    variable minexp
    set vgs [Number VGS $vgs 0]
    set channel [Channel $settings $vsb 0]
    dict with channel {}
    if {$vgs <= 0} {
        error "VGS $vgs V is not above 0 V, so the channel is off"
    }
    set keys {voff voffl minv tvoff}
    foreach key $keys value [Values $settings $keys] {
        set $key $value
    }
    set leff [dict get $settings leff]
    set warming [expr {[dict get $settings temp] - [dict get $settings tnom]}]

    # n Vt ln(1 + exp(m* Vgst / n Vt)) over m* + n Cox / Cdep0 exp(...)
    set excess [expr {$vgs - $vth}]
    set swing [expr {$n * $thermal}]
    set weight [expr {0.5 + atan($minv) / 3.141592654}]
    set offset [expr {$voff * (1.0 + $tvoff * $warming) + $voffl / $leff}]
    set rise [expr {$weight * $excess / $swing}]
    if {$rise > 34.0} {
        set numerator [expr {$weight * $excess}]
    } else {
        set numerator [expr {$swing * log(1.0 + exp($rise))}]
    }
    set fall [expr {($offset - (1.0 - $weight) * $excess) / $swing}]
    set growth [expr {$fall < -34.0 ? $minexp : ($fall > 34.0 ? $maxexp : exp($fall))}]
    set depletion [expr {sqrt($charge * $epssi * [dict get $settings ndep] * 1e6 / 2.0 / $phi)}]
    set denominator [expr {$weight + $n * [dict get $settings cox] / $depletion * $growth}]
    dict set channel vgsteff [expr {$numerator / $denominator}]
    return $channel
}

# Effective mobility of mobmod 0 in m^2/Vs from the values of card::Overdrive:
# u0 (T / tnom)^ute / (1 + (ua + uc Vbseff) E + ub E^2 + ud (Vth / E)^2) with
# E = (Vgsteff + 2 Vth) / toxe, and ua, ub, uc and ud moved by ua1, ub1, uc1
# and ud1 times (T / tnom - 1). eu belongs to mobmod 2 only.
proc card::Mobility {settings channel} {
    set keys {mobmod ua ub uc ud ua1 ub1 uc1 ud1 up lp}
    foreach key $keys value [Values $settings $keys] {
        set $key $value
    }
    if {$mobmod != 0} {
        error "the card's mobmod $mobmod is not 0, the only one followed here"
    }
    dict with channel {}
    set ua [expr {$ua + $ua1 * $ratio}]
    set ub [expr {$ub + $ub1 * $ratio}]
    set uc [expr {$uc + $uc1 * $ratio}]
    set ud [expr {$ud + $ud1 * $ratio}]
    set u0 [dict get $settings u0]
    if {$u0 > 1} {
        set u0 [expr {$u0 / 1e4}]
    }
    set u0 [expr {$u0 * (1.0 - $up * exp(-[dict get $settings leff] / $lp))
        * pow($ratio + 1.0, [dict get $settings ute])}]

    set field [expr {($vgsteff + 2.0 * $vth) / [dict get $settings toxe]}]
    set degradation [expr {$field * ($ua + $uc * $vbseff + $ub * $field) + $ud * ($vth / $field) ** 2}]
    if {$degradation >= -0.8} {
        set denominator [expr {1.0 + $degradation}]
    } else {
        set denominator [expr {(0.6 + $degradation) / (7.0 + 10.0 * $degradation)}]
    }
    return [expr {$u0 / $denominator}]
}

# Effective mobility at VGS and VSB with Vds near 0, in m^2/Vs. A pfet's VGS
# is the source's rise above the gate.
proc card::mobility {settings vgs vsb} {
    return [Mobility $settings [Overdrive $settings $vgs $vsb]]
}

# Channel conductance dIds/dVds at Vds -> 0, in S: ueff Coxeff Weff / Leff
# Vgsteff in series with the internal source and drain resistance of rdsmod 0,
# times dVdseff/dVds = Vdsat / (Vdsat + delta) of BSIM4's smoothing. Coxeff is
# the oxide capacitance less the inversion charge centroid. The diffusion
# resistance rsh nrs and rsh nrd of the subcircuit lies outside.
proc card::conductance {settings vgs vsb} {
    variable epssi
    variable eps0
    set channel [Overdrive $settings $vgs $vsb]
    set mobility [Mobility $settings $channel]
    dict with channel {}
    set keys {rdsmod rdsw rdswmin prwg prwb wr prt dwg dwb weffcj dtox k3b
        xj a0 ags b0 b1 keta a1 a2 vsat at delta}
    foreach key $keys value [Values $settings $keys] {
        set $key $value
    }
    if {$rdsmod != 0} {
        error "the card's rdsmod $rdsmod is not 0, the only one followed here"
    }
    foreach key {toxe epsrox cox k1 leff weff} {
        set $key [dict get $settings $key]
    }
    set sqrtphi [expr {sqrt($phi)}]
    set body [expr {sqrt($phis) - $sqrtphi}]

    # width narrowed by gate and body bias, DWG and DWB
    set width [expr {$weff - 2.0 * ($dwg * $vgsteff + $dwb * $body)}]
    if {$width < 2e-8} {
        set width [expr {2e-8 * (4e-8 - $width) / (6e-8 - 2.0 * $width)}]
    }

    # charge centroid with toxp = toxe - dtox; vth0 - vfb - phi is
    # k1 sqrt(phi), as the kit gives vth0 and no vfb
    set toxp [expr {$toxe - $dtox}]
    set coxp [expr {$epsrox * $eps0 / $toxp}]
    set bias [expr {max(0.0, 4.0 * $k1 * $sqrtphi)}]
    set centroid [expr {1.9e-9 / (1.0 + pow(($vgsteff + $bias) / (2e8 * $toxp), 0.7))}]
    set coxeff [expr {$epssi * $coxp / ($epssi + $coxp * $centroid)}]

    # series resistance, RDSW in ohm um^WR over the junction width in um
    # to the power WR, with PRWG, PRWB and PRT
    set scale [expr {pow($weffcj * 1e6, $wr)}]
    set shift [expr {1.0 / (1.0 + $prwg * $vgsteff) + $prwb * $body}]
    set resistance [expr {($rdswmin + $prt * $ratio) / $scale
        + 0.5 * ($rdsw + $prt * $ratio) / $scale * ($shift + sqrt($shift * $shift + 0.01))}]

    set intrinsic [expr {$mobility * $coxeff * $width / $leff * $vgsteff}]
    set series [expr {$intrinsic / (1.0 + $intrinsic * $resistance)}]

    # bulk charge factor, A0, AGS, B0, B1 and KETA
    set slope [expr {0.5 * $k1ox * $scaling / sqrt($phis) + $k2ox - $k3b * $narrowing}]
    set spread [expr {$leff / ($leff + 2.0 * sqrt($xj * $xdep))}]
    set bulk [expr {1.0 + $slope * ($a0 * $spread + $b0 / ($weff + $b1))
        - $slope * $ags * $a0 * $spread ** 3 * $vgsteff}]
    if {$bulk < 0.1} {
        set bulk [expr {(0.2 - $bulk) / (3.0 - 20.0 * $bulk)}]
    }
    set tilt [expr {$keta * $vbseff}]
    set bulk [expr {$bulk * ($tilt >= -0.9 ? 1.0 / (1.0 + $tilt) : (17.0 + 20.0 * $tilt) / (0.8 + $tilt))}]

    # saturation voltage with VSAT, AT, A1 and A2, the lower root of
    # a/2 Vdsat^2 - b Vdsat + c = 0 when a series resistance is present
    set velocity [expr {$vsat - $at * $ratio}]
    set field [expr {2.0 * $velocity / $mobility * $leff}]
    if {$a1 == 0} {
        set lambda $a2
    } elseif {$a1 > 0} {
        set rest [expr {1.0 - $a2}]
        set dip [expr {$rest - $a1 * $vgsteff - 0.0001}]
        set lambda [expr {$a2 + $rest - 0.5 * ($dip + sqrt($dip * $dip + 0.0004 * $rest))}]
    } else {
        set dip [expr {$a2 + $a1 * $vgsteff - 0.0001}]
        set lambda [expr {0.5 * ($dip + sqrt($dip * $dip + 0.0004 * $a2))}]
    }
    set drive [expr {$vgsteff + 2.0 * $thermal}]
    set load [expr {$width * $velocity * $cox * $resistance}]
    if {$resistance == 0 && $lambda == 1} {
        set vdsat [expr {$field * $drive / ($bulk * $field + $drive)}]
    } else {
        set a [expr {2.0 * $bulk * ($bulk * $load - 1.0 + 1.0 / $lambda)}]
        set b [expr {$drive * (2.0 / $lambda - 1.0) + $bulk * $field + 3.0 * $drive * $bulk * $load}]
        set c [expr {$drive * ($field + 2.0 * $drive * $load)}]
        set vdsat [expr {($b - sqrt($b * $b - 2.0 * $a * $c)) / $a}]
    }
    return [expr {$series * $vdsat / ($vdsat + $delta)}]
}
