# ------------------------------------------------------------------------------
# edge.test                   SFDR of the samplers against the gate edge
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies edge.tcl]

# Figures of a finished run, as edge::point returns them, with CHANGES
proc result {changes} {
    set result [dict create cell gh_th_se corner tt_27 target 1e-6 ibias 1.2e-8 fall_ns 1000 \
        opening_ns 1050 gate_read_v 0.001 faults {} sfdr_db 48 hd2_db -48 hd3_db -90 floor_db -110 \
        model_sfdr_db 47.9 model_hd2_db -47.9 model_hd3_db -92.5]
    return [dict merge $result $changes]
}

# ---- timing --------------------------------------------------------------------

test edge-1.1 {gh_th_diff turns its dummy on 1 us after the fall and reads 1 us before phid falls} -body {
    list [lmap value [edge::timing gh_th_diff 5e-6] {format %.4g $value}] \
        [lmap value [edge::timing gh_th_se 5e-6] {format %.4g $value}] \
        [lmap value [edge::timing gh_th_diff 50e-9] {format %.4g $value}]
} -result {{6.5e-06 4.25e-05} {7.5e-06 4.1e-05} {1.055e-06 4.795e-05}}

# t_no = 6.5 us and t_read = 42.5 us; each edge in turn 1 ns inside its
# margin and 1 ns past it
test edge-1.2 {every reading 1 us from every edge passes, and 1 ns past any margin fails} -body {
    set inside {gate_off_s 41.499e-6 dummy_on_s 41.499e-6 dummy_off_s 43.501e-6}
    set results [list [llength [edge::timing_faults $inside 6.5e-6 42.5e-6]]]
    foreach {name value} {gate_off_s 41.501e-6 dummy_on_s 41.501e-6 dummy_off_s 43.499e-6} {
        lappend results [llength [edge::timing_faults [dict replace $inside $name $value] 6.5e-6 42.5e-6]]
    }
    lappend results [llength [edge::timing_faults $inside 11.001e-6 42.5e-6]] \
        [llength [edge::timing_faults $inside 10.999e-6 42.5e-6]]
} -result {0 1 1 1 1 0}

test edge-1.3 {a timing figure that is missing or garbled fails} -body {
    list [catch {edge::timing_faults {gate_off_s 1e-6 dummy_on_s 2e-6} 6.5e-6 42.5e-6}] \
        [catch {edge::timing_faults {gate_off_s 1e-6 dummy_on_s x dummy_off_s 4e-5} 6.5e-6 42.5e-6}]
} -result {1 1}

test edge-1.4 {a failed run, or one that printed no edge, fails its point} -body {
    set folder [makeDirectory edge_empty]
    list [catch {edge::point gh_th_se tt_27 1e-6 $folder 1 "ngspice failed"} message] \
        [string match "*failed*" $message] \
        [catch {edge::point gh_th_se tt_27 1e-6 $folder 0 "model_se tt_27 amp=0.2: fall_gate_ns=1000"} message] \
        [string match "*no number for*" $message]
} -result {1 1 1 1}

# ---- trend ---------------------------------------------------------------------

test edge-2.1 {the slope a decade by hand, and a garbled, single or repeated edge fails} -body {
    list [edge::decade_slope {1e-7 1e-6 1e-5} {60 40 20}] \
        [format %.4f [edge::decade_slope {1e-7 1e-6 1e-5} {60 45 20}]] \
        [catch {edge::decade_slope {1e-7 -1e-6} {60 40}}] [catch {edge::decade_slope {1e-7} {60}}] \
        [catch {edge::decade_slope {1e-7 1e-7} {60 40}}] [catch {edge::decade_slope {1e-7 1e-6} {60 x}}]
} -result {-20.0 -20.0000 1 1 1 1}

test edge-2.2 {the direction runs from the shorter edge to the longer in either order} -body {
    list [edge::direction {75 70.0} {125 71.0}] [edge::direction {125 71.0} {75 70.0}] \
        [edge::direction {75 71.0} {125 70.0}] [edge::direction {125 70.0} {75 71.0}] \
        [edge::direction {75 70.0} {125 70.09}]
} -result {rises rises falls falls holds}

test edge-2.3 {the ff_hot end is the longest edge within 50 mV of vss, with unequal points in both orders} -body {
    set points [list \
        [result {corner ff_hot target 2e-6 gate_read_v 0.0501}] \
        [result {corner ff_hot target 1e-6 gate_read_v 0.0499}] \
        [result {corner ff_hot target 5e-7 gate_read_v 0.0}] \
        [result {corner tt_27 target 5e-6 gate_read_v 0.0}]]
    list [edge::ff_end gh_th_se $points] [edge::ff_end gh_th_se [lreverse $points]] \
        [edge::ff_end gh_th_tg $points]
} -result {1e-6 1e-6 {}}

test edge-2.4 {the window from 75 ns to 125 ns reads ngspice and the model} -body {
    set points [list [result {target 75e-9 fall_ns 76 opening_ns 80 sfdr_db 70 model_sfdr_db 72}] \
        [result {target 125e-9 fall_ns 126 opening_ns 130 sfdr_db 68 model_sfdr_db 71}]]
    set window [edge::window gh_th_se $points]
    list [dict get $window runs] [dict get $window model] [dict get $window change_runs] \
        [dict size [edge::window gh_th_tg $points]]
} -result {falls falls -2 0}

# ---- report --------------------------------------------------------------------

test edge-3.1 {the tables stand between the markers, name the command and mark a timing fault} -body {
    set results [list [result {target 75e-9 fall_ns 76 opening_ns 80}] \
        [result {target 125e-9 fall_ns 126 opening_ns 130}] \
        [result {cell gh_th_diff target 7e-6 fall_ns 7000 opening_ns 7200 faults {{phid is high for 2 us}}}] \
        [result {cell gh_th_diff target 5e-6 fall_ns 5000 opening_ns 5200}] \
        [result {cell gh_th_diff target 3e-6 fall_ns 3000 opening_ns 3100}]]
    set path [makeFile "Title\n=====\n\nbefore\n\n$edge::begin\nstale table\n$edge::end\n\nafter\n" studies.rst]
    doc_section::write $path edge [edge::table $results {gh_th_se 1e-6 gh_th_diff {}}] "Title"
    set text [read_file $path]
    list [string match "*before*make study-edge*after*" $text] [string match "*stale table*" $text] \
        [regexp -all {\n     - fails} $text] [string match "*long end of gh_th_se is the 1 us target*" $text] \
        [string match "*no edge tried for gh_th_diff*" $text]
} -result {1 0 1 1 1}

test edge-3.2 {the plot's data holds one block a sampler and leaves out a point whose timing fails} -body {
    set results [list [result {target 75e-9 fall_ns 76 opening_ns 80}] \
        [result {cell gh_th_diff target 7e-6 fall_ns 7000 opening_ns 7200 faults {{phid is high for 2 us}}}] \
        [result {cell gh_th_diff target 5e-6 fall_ns 5000 opening_ns 5200}]]
    set lines [split [string trimright [edge::data $results]] \n]
    list [llength [lsearch -all -regexp $lines {^[0-9]}]] [llength [lsearch -all -exact $lines ""]] \
        [string match "# generated by studies/edge.tcl*" [lindex $lines 0]]
} -result {2 4 1}

test edge-3.2a {a blank line breaks the differential line between the thesis's window and its sweep} -body {
    set results [list [result {cell gh_th_diff target 125e-9 fall_ns 130 opening_ns 140}] \
        [result {cell gh_th_diff target 75e-9 fall_ns 80 opening_ns 88}] \
        [result {cell gh_th_diff target 2e-6 fall_ns 2050 opening_ns 2150}]]
    set lines [split [string trimright [edge::data $results]] \n]
    set first [lsearch -regexp $lines {^[0-9]}]
    lmap line [lrange $lines $first end] {if {$line eq ""} {string cat -} else {lindex $line 0}}
} -result {0.08000 0.13000 - 2.05000}

test edge-3.3 {an unknown option or cell stops the study before any run} -body {
    list [edge::main {-colour red}] [edge::main {-cells gh_th_xx}] [edge::main {-doc}]
} -result {2 2 2}

# ---- one edge of gh_th_se on the extracted netlist -------------------------------

test edge-4.1 {gh_th_se at 125 ns and tt_27: SFDR, HD2 and HD3 agree with the model within a factor of 2} -body {
    set folder [makeDirectory edge_point]
    set point [list gh_th_se tt_27 125e-9]
    set result [dict get [edge::run [list $point] $folder] $point]
    list [expr {abs([dict get $result sfdr_db] - [dict get $result model_sfdr_db]) <= 20 * log10(2) ? "agree" : "miss"}] \
        [compare::harmonic [dict get $result model_hd2_db] [dict get $result hd2_db] [dict get $result floor_db]] \
        [compare::harmonic [dict get $result model_hd3_db] [dict get $result hd3_db] [dict get $result floor_db]]
} -result {agree agree agree}

cleanupTests
