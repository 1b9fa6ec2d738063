# ------------------------------------------------------------------------------
# datasheet.test              the datasheet's tables from a sign-off report
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root doc datasheet.tcl]

# A report and its figures, written into FOLDER: every row met unless CHANGES
# gives a row's text. The one input is README.md of the checkout.
proc fixture {folder {changes {}}} {
    set texts [dict create \
        sfdr "76.4 dB (at least 60) at fs_cold fin_bin=61; 22 values" \
        swing "0.7989 V (at least 0.78) at sf_hot fin_bin=13; 22 values" \
        pedestal_neg "0.5154 mV (at least -2, at most 2) at sf_hot, 3sigma of 40 samples; 22 values" \
        pedestal_zero "-0.3702 mV (at least -2, at most 2) at ff_hot, 3sigma of 40 samples; 22 values" \
        pedestal_pos "-0.9217 mV (at least -2, at most 2) at sf_hot, 3sigma of 40 samples; 22 values" \
        pedestal_corners "0.7574 mV (at most 2) at sf_hot; 11 values" \
        noise "98.04 uV (at most 120) at ss_hot; 11 values" \
        droop "0.3949 mV (at most 1) at sf_hot; 11 values" \
        settling "2.5e-07 mV (at most 0.2) at fs_cold; 11 values" \
        current "0.2314 uA (at most 1) at ff_hot; 11 values" \
        clkdrv_bias "0.2302 uA (at most 0.3) at ff_hot; 11 values" \
        clkdrv_edge "117.6 ns (at least 70, at most 130) at fs_hot; 11 values" \
        clkdrv_edge_dummy "114.0 ns (at least 70, at most 130) at fs_hot; 11 values"]
    set texts [dict merge $texts $changes]
    set items [lmap {name text} $texts {string cat "\{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"$text\"\}"}]
    set digest [sha2::sha256 -hex -file [file join $::root README.md]]
    set report "\{\"verdict\": \"OPEN\", \"inputs\": \{\"README.md\": \"$digest\"\}, \"checks\": \{\"spec\": \{\"status\": \"pass\",\
        \"items\": \[[join $items {, }]\], \"notes\": \[\"stretch row sfdr_stretch, met: 76.4 dB (at least 70) at fs_cold fin_bin=61\",\
        \"stretch row area, met: 3659 um2 (at most 10000) at the bounding box of gh_th_diff\"\]\}\}\}"
    file mkdir [file join $folder spec]
    set channel [open [file join $folder report.json] w]
    puts $channel $report
    close $channel
    set lines [list "row,where,value,unit,netlist"]
    set index 0
    foreach corner $datasheet::corners {
        incr index
        foreach bin {13 61} {
            lappend lines "sfdr,$corner fin_bin=$bin,[expr {80 + $index * 0.1 + $bin * 0.01}],dB,layout"
        }
        foreach {row base} {noise 90 droop 0.3 current 0.2 pedestal_corners 0.6} {
            lappend lines "$row,$corner,[expr {$base * (1 + $index * 0.01)}],x,layout"
        }
    }
    set channel [open [file join $folder spec values.csv] w]
    puts $channel [join $lines \n]
    close $channel
    return [file join $folder report.json]
}

# ---- reading -------------------------------------------------------------------

test datasheet-1.1 {a row's text gives its figure, unit, limits and corner} -body {
    set one [datasheet::item droop "0.3949465 mV (at most 1) at sf_hot; 11 values from 0.30671 to 0.39495"]
    set two [datasheet::item pedestal_neg "0.5154 mV (at least -2, at most 2) at sf_hot, 3sigma of 40 samples; 22 values"]
    list [dict get $one value] [dict get $one unit] [dict get $one min] [dict get $one max] [dict get $one where] \
        [dict get $two min] [dict get $two max] [dict get $two where]
} -result {0.3949465 mV {} 1 sf_hot -2 2 {sf_hot, 3sigma of 40 samples}}

test datasheet-1.2 {a text it cannot read, a figure that is no number or no limit fails} -body {
    list [catch {datasheet::item droop "droop is fine"}] [catch {datasheet::item droop "x mV (at most 1) at tt_27"}] \
        [catch {datasheet::item droop "0.3 mV (below 1) at tt_27"}] [catch {datasheet::item droop "0.3 mV () at tt_27"}]
} -result {1 1 1 1}

test datasheet-1.3 {a garbled report, a report without a row and missing figures fail} -body {
    set folder [makeDirectory datasheet_garbled]
    set garbled [makeFile "\{\"verdict\": " garbled.json $folder]
    set short [fixture [makeDirectory datasheet_short]]
    set text [read_file $short]
    set channel [open $short w]
    puts $channel [string map {"\"name\": \"noise\"" "\"name\": \"noisy\""} $text]
    close $channel
    list [catch {datasheet::report $garbled}] \
        [catch {datasheet::table_rows [datasheet::report $short] {}} message] [string match "*no row noise*" $message] \
        [catch {datasheet::values [file join $folder spec values.csv]} message] [string match "*make signoff*" $message]
} -result {1 1 1 1 1}

test datasheet-1.4 {a garbled line of the figures fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nnoise,tt_27,lots,uV,layout\n" values.csv]
    list [catch {datasheet::values $path} message] [string match "*line 2*" $message]
} -result {1 1}

# ---- figures -------------------------------------------------------------------

test datasheet-2.1 {a row just past its limit is missed and one just inside is met} -body {
    list [datasheet::met 1.0001 "" 1] [datasheet::met 0.9999 "" 1] [datasheet::met 59.99 60 ""] \
        [datasheet::met 60.01 60 ""] [datasheet::met -2.001 -2 2] [datasheet::met 1.999 -2 2]
} -result {missed met missed met missed met}

test datasheet-2.2 {the worst corner is picked with unequal figures in both orders} -body {
    list [datasheet::worst {{a 0.3} {b 0.5}} "" 1] [datasheet::worst {{b 0.5} {a 0.3}} "" 1] \
        [datasheet::worst {{a 80} {b 76}} 60 ""] [datasheet::worst {{b 76} {a 80}} 60 ""] \
        [datasheet::worst {{x -1.9} {y 1.8}} -2 2] [datasheet::worst {{y 1.8} {x -1.9}} -2 2]
} -result {{b 0.5} {b 0.5} {b 76} {b 76} {x -1.9} {x -1.9}}

test datasheet-2.3 {an input of the report that differs from the checkout fails} -body {
    set report [datasheet::report [fixture [makeDirectory datasheet_inputs]]]
    set good [datasheet::commit $report $::root]
    dict set report inputs README.md [string repeat 0 64]
    list [string length [lindex $good 0]] [catch {datasheet::commit $report $::root} message] \
        [string match "*README.md differs*" $message]
} -result {7 1 1}

# ---- document ------------------------------------------------------------------

test datasheet-3.1 {the tables stand between the markers, name the run and print a row past its limit as missed} -body {
    set folder [makeDirectory datasheet_run]
    set report [fixture $folder {current "1.0001 uA (at most 1) at ff_hot; 11 values"}]
    set doc [makeFile "Datasheet\n=========\n\nbefore\n\n[doc_section::begin datasheet $datasheet::command]\nstale table\n[doc_section::end datasheet]\n\nafter\n" datasheet.rst]
    set data [file join $folder corners.dat]
    set code [datasheet::main [list -report $report -doc $doc -data $data]]
    set text [read_file $doc]
    list $code [string match "*before*signoff run signoff/grainhold.toml*on commit*after*" $text] \
        [string match "*stale table*" $text] [regexp -all {\n     - missed} $text] \
        [llength [split [string trim [read_file $data]] \n]]
} -result {0 1 0 1 13}

test datasheet-3.2 {a missing report fails the script with exit 1 and writes nothing} -body {
    set doc [makeFile "Datasheet\n" untouched.rst]
    list [datasheet::main [list -report [file join [temporaryDirectory] none.json] -doc $doc \
        -data [file join [temporaryDirectory] none.dat]]] [read_file $doc] [datasheet::main {-colour red}]
} -result [list 1 "Datasheet\n" 2]

cleanupTests
