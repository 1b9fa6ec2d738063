# ------------------------------------------------------------------------------
# speed.tcl                   wall time of the model against the block
# ------------------------------------------------------------------------------

# Runs one FFT-length record of benches/fft.sp, noise off at fin_bin 61 and
# tt_27, on the extracted gh_th_diff and on the Verilog-A model, one after the
# other in one session, and prints each run's wall time and their ratio.
#
#   tclsh va/speed.tcl

source [file join [file dirname [file normalize [info script]]] run.tcl]

proc va::speed {} {
    variable root
    set folder [file join $root build va-speed]
    set header [bench::header tt_27 [file join $folder header]]
    set parameters {noise_on 0 fin_bin 61}
    lassign [run fft.sp [file join $folder block] $header [lindex $header 1] $parameters] - block
    lassign [run fft.sp [file join $folder model] $header model $parameters] - model
    return [list $block $model]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {va::speed} times]} {
        puts stderr "error: $times"
        exit 1
    }
    lassign $times block model
    puts [format "block %.2f s, model %.2f s, ratio %.1f" $block $model [expr {$block / $model}]]
}
