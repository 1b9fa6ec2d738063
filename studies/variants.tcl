# ------------------------------------------------------------------------------
# variants.tcl                the three samplers side by side
# ------------------------------------------------------------------------------

# Runs the benches of gh_th_diff, gh_th_se and gh_th_tg on their extracted
# netlists at tt_27, ss_cold and ff_hot with signoff sim, and writes two
# tables into doc/variants.rst between its study-variants markers: SFDR, HD2
# and HD3 at fin_bin 13 and 61 with a full-scale input, and the pedestal at the
# three inputs, noise from .noise against kT/C, mean supply current, settling
# error and area. Each row names the rows of the product's specification that
# the sampler would miss; a variant that misses one is not a fault.
#
#   tclsh studies/variants.tcl ?-doc FILE?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root studies doc_section.tcl]

namespace eval sidebyside {
    variable corners {tt_27 ss_cold ff_hot}

    # per sampler: cell, benches and the figure names they print
    variable samplers {
        gh_th_diff {fft fft noise noise pedestal pedestal supply supply settle settle
            ped {ped_neg_mv ped_zero_mv ped_pos_mv}}
        gh_th_se   {fft fft_se noise fft_se pedestal pedestal_se supply supply_se settle settle_se
            ped {ped_low_mv ped_mid_mv ped_high_mv}}
        gh_th_tg   {fft fft_tg noise fft_tg pedestal pedestal_tg supply supply_tg settle settle_tg
            ped {ped_low_mv ped_mid_mv ped_high_mv}}
    }

    # the product's limits, which the table holds every sampler to
    variable limits {sfdr_db {min 60} ped_mv {max 2} noise_uv {max 120} idd_ua {max 1} settle_mv {max 0.2}}
}

# Figures by corner and fin bin of the benches run in one signoff sim call
proc sidebyside::sim {folder benches args} {
    variable corners
    global root
    set output [clkdrv::sim $root [file join $root signoff grainhold.toml] {*}$benches \
        --corner [join $corners ,] --samples 0 --out $folder {*}$args]
    set figures {}
    foreach bench $benches {
        dict for {where values} [clkdrv::figures $output $bench] {
            set corner [lindex $where 0]
            set bin [expr {[regexp {fin_bin=([0-9.]+)} $where -> bin] ? int($bin) : 0}]
            dict set figures $bench $corner $bin $values
        }
    }
    return $figures
}

proc sidebyside::value {figures bench corner bin name} {
    if {![dict exists $figures $bench $corner $bin $name]} {
        error "no figure $name of $bench at $corner[expr {$bin ? " fin_bin=$bin" : ""}]"
    }
    return [dict get $figures $bench $corner $bin $name]
}

# Width times height of a cell's committed LEF, in um2
proc sidebyside::area {cell} {
    global root
    set text [clkdrv::read_text [file join $root lef $cell.lef]]
    if {![regexp -line "^\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "lef/$cell.lef holds no SIZE"
    }
    return [expr {$width * $height}]
}

# Product rows that a set of figures misses
proc sidebyside::misses {row} {
    variable limits
    set missed {}
    dict for {name limit} $limits {
        lassign $limit kind bound
        foreach value [dict get $row $name] {
            set value [expr {$name eq "ped_mv" ? abs($value) : $value}]
            if {($kind eq "min" && $value < $bound) || ($kind eq "max" && $value > $bound)} {
                lappend missed [string map {_db "" _mv "" _uv "" _ua ""} $name]
                break
            }
        }
    }
    return [expr {[llength $missed] ? [join $missed ", "] : "none"}]
}

# One row of figures of a sampler at a corner
proc sidebyside::row {figures cell corner} {
    variable samplers
    set names [dict get $samplers $cell]
    set fft [dict get $names fft]
    set row [dict create]
    set sfdr {}
    foreach bin {13 61} {
        lappend sfdr [value $figures $fft $corner $bin sfdr_db]
        foreach name {hd2_db hd3_db} {
            dict set row ${name}_$bin [value $figures $fft $corner $bin $name]
        }
    }
    dict set row sfdr_db $sfdr
    dict set row ped_mv [lmap name [dict get $names ped] {value $figures [dict get $names pedestal] $corner 0 $name}]
    if {$cell eq "gh_th_diff"} {
        dict set row noise_uv [value $figures noise $corner 0 noise_uv]
        dict set row ktc_uv [value $figures noise $corner 0 ktc_uv]
    } else {
        dict set row noise_uv [value $figures $fft $corner 61 fft_noise_uv]
        dict set row ktc_uv [value $figures $fft $corner 61 fft_ktc_uv]
    }
    dict set row idd_ua [value $figures [dict get $names supply] $corner 0 idd_ua]
    dict set row settle_mv [value $figures [dict get $names settle] $corner 0 settle_mv]
    dict set row area_um2 [area $cell]
    dict set row misses [misses $row]
    return $row
}

proc sidebyside::tables {rows} {
    set distortion {}
    set others {}
    foreach {key row} $rows {
        lassign $key cell corner
        set sfdr [dict get $row sfdr_db]
        lappend distortion [list $cell $corner \
            [format %.1f [lindex $sfdr 0]] [format %.1f [dict get $row hd2_db_13]] [format %.1f [dict get $row hd3_db_13]] \
            [format %.1f [lindex $sfdr 1]] [format %.1f [dict get $row hd2_db_61]] [format %.1f [dict get $row hd3_db_61]]]
        lappend others [list $cell $corner \
            [join [lmap value [dict get $row ped_mv] {format %.3f $value}] " / "] \
            [format %.1f [dict get $row noise_uv]] [format %.1f [dict get $row ktc_uv]] \
            [format %.4f [dict get $row idd_ua]] [format %.3g [dict get $row settle_mv]] \
            [format %.0f [dict get $row area_um2]] [dict get $row misses]]
    }
    return [join [list \
        [doc_section::list_table "SFDR (dB), HD2 and HD3 (dBc) at full scale (make study-variants)" \
            {Sampler Corner "SFDR, bin 13" "HD2, bin 13" "HD3, bin 13" "SFDR, bin 61" "HD2, bin 61" "HD3, bin 61"} \
            $distortion] \
        "" \
        [doc_section::list_table "Pedestal, noise, supply, settling and area (make study-variants)" \
            {Sampler Corner "Pedestal at the three inputs (mV)" "noise_uv" "kT/C (uV)" "idd_ua" "settle_mv" \
                "Area (um2)" "Product rows missed"} \
            $others]] \n]
}

proc sidebyside::main {arguments} {
    variable samplers
    variable corners
    global root
    set doc [file join $root doc variants.rst]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-doc"} {
        set doc [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        puts stderr "usage: tclsh studies/variants.tcl ?-doc FILE?"
        return 2
    }
    set folder [file join $root build study-variants]
    if {[catch {
        set figures [dict merge \
            [sim [file join $folder diff] {fft noise pedestal supply settle}] \
            [sim [file join $folder se_fft] fft_se --at fin_bin=13,61] \
            [sim [file join $folder se] {pedestal_se supply_se settle_se}] \
            [sim [file join $folder tg_fft] fft_tg --at fin_bin=13,61] \
            [sim [file join $folder tg] {pedestal_tg supply_tg settle_tg}]]
        set rows {}
        foreach cell [dict keys $samplers] {
            foreach corner $corners {
                lappend rows [list $cell $corner] [row $figures $cell $corner]
            }
        }
    } message]} {
        puts stderr "error: $message"
        return 1
    }
    set text "[doc_section::begin variants]\n\n[tables $rows]\n\n[doc_section::end variants]"
    puts [tables $rows]
    doc_section::write $doc variants $text "grainhold Sampler Variants"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sidebyside::main $::argv]
}
