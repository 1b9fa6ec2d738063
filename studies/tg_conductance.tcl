# ------------------------------------------------------------------------------
# tg_conductance.tcl          pfet against nfet conductance of gh_th_tg's switch
# ------------------------------------------------------------------------------

# The switch of gh_th_tg is an nfet of two 0.5 um fingers and a pfet of two
# 1.0 um fingers, L = 0.15 um, with the nfet's gate at 1.8 V and the pfet's at
# 0 V while tracking. This study runs the kit's devices alone with 1 mV across
# them at inputs of 0.4, 0.6 and 0.8 V, at tt_27, ss_cold and ff_hot, and
# prints each device's conductance and their ratio.
#
#   tclsh studies/tg_conductance.tcl

namespace eval tg_conductance {
    variable corners {tt_27 {tt 27} ss_cold {ss -40} ff_hot {ff 85}}
    variable inputs  {0.4 0.6 0.8}
}

proc tg_conductance::deck {process temp} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list \
        "conductance of the transmission gate's devices" \
        ".lib \"$library\" $process" \
        ".temp $temp" \
        "vdd vdd 0 1.8" \
        "vg  g   0 1.8" \
        "vin a   0 0.6" \
        "vn  dn  a 1m" \
        "vp  dp  a 1m" \
        "xn1 dn g a 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15" \
        "xn2 dn g a 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15" \
        "xp1 dp 0 a vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15" \
        "xp2 dp 0 a vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15" \
        ".control" \
        "dc vin 0.4 0.8 0.2" \
        "let gn = abs(i(vn)) / 1m" \
        "let gp = abs(i(vp)) / 1m" \
        "print gn gp" \
        ".endc" \
        ".end"] \n]
}

# {input {gn gp}} from the printed table of one run
proc tg_conductance::parse {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([0-2])\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> index sweep gn gp]
                && [string is double -strict $gn] && [string is double -strict $gp]} {
            lappend rows [format %.1f $sweep] [list $gn $gp]
        }
    }
    if {[llength $rows] != 6} {
        error "the conductance run printed [expr {[llength $rows] / 2}] of 3 rows"
    }
    return $rows
}

proc tg_conductance::main {} {
    variable corners
    set folder [file join [file dirname [file dirname [file normalize [info script]]]] build study-tg-conductance]
    file mkdir $folder
    puts [format "%-8s %-6s %12s %12s %12s" corner vin_v gn_us gp_us gp_over_gn]
    dict for {corner setting} $corners {
        lassign $setting process temp
        set path [file join $folder $corner.sp]
        set channel [open $path w]
        puts $channel [deck $process $temp]
        close $channel
        if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1} output]} {
            puts stderr "error: ngspice at $corner: [lindex [split $output \n] end]"
            return 1
        }
        if {[catch {parse $output} rows]} {
            puts stderr "error: $corner: $rows"
            return 1
        }
        dict for {vin pair} $rows {
            lassign $pair gn gp
            puts [format "%-8s %-6s %12.4g %12.4g %12.3g" $corner $vin [expr {$gn * 1e6}] [expr {$gp * 1e6}] \
                [expr {$gp / $gn}]]
        }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tg_conductance::main]
}
