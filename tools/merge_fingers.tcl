# ==============================================================================
# merge_fingers.tcl : merges the parallel fingers of an extracted netlist
# ==============================================================================
# Magic writes each gate stripe of a drawn transistor as a device of its own,
# so a 24-finger input pair becomes 24 PSP instances. With capacitance-only
# extraction the fingers of one transistor share every net, and one instance
# of the finger itself with the multiplier m set to the finger count is the
# same circuit to the model, since PSP scales every current and charge of a
# single finger by m. ng must stay 1: the kit's model divides part of the gate
# fringe capacitance by ng, so a device of w summed and ng fingers carries
# about a third less input capacitance on the pair than the fingers as
# extracted. Each copy gets the mean of the fingers' junction areas and
# perimeters, so every diffusion keeps its total as drawn.
#
# Fingers are merged when model, gate, bulk, L, W and the source-drain pair
# agree; drain and source may come in either order, and a finger written the
# other way round brings its AS/PS as AD/PD. The kit's sg13_lv subcircuits
# replace both junctions of a finger written with AS of zero by their own
# geometry for its width (AS = AD = max(W, 0.15 um) x 0.34 um, PS = PD =
# 2 (max(W, 0.15 um) + 0.34 um) at ng 1), so such a finger brings that
# geometry to the sums. A device with all four terminals on one net carries
# no current and couples no two nets, and is dropped, as LVS drops it.
# Capacitors and every other line pass unchanged.
#
#   tclsh tools/merge_fingers.tcl IN.spice OUT.spice

namespace eval ::awahold::merge {
    namespace export parse_value merge_netlist
}

# A SPICE number with an optional scale suffix, as Magic writes them.
proc ::awahold::merge::parse_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $lower -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Merges the fingers of every subcircuit in a list of netlist lines; returns
# the new lines and a count {devices_in devices_out dropped}.
proc ::awahold::merge::merge_netlist {lines} {
    set out {}
    set groups [dict create]
    set order {}
    set count_in 0
    set dropped 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string match -nocase {.ends*} $trimmed]} {
            foreach key $order {
                lappend out [device_line [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            lappend out $line
            continue
        }
        if {![string match -nocase {x*} $trimmed]} {
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] < 6} {
            error "device line with fewer than four terminals: '$trimmed'"
        }
        lassign $words name drain gate source bulk model
        if {![string match sg13_* $model]} {
            error "not a kit transistor: '$trimmed'"
        }
        incr count_in
        set params [dict create ad 0 as 0 pd 0 ps 0]
        set others {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                error "unparsed parameter '$word' in '$trimmed'"
            }
            set key [string tolower $key]
            if {$key in {w l ad as pd ps ng m}} {
                dict set params $key [parse_value $value]
            } else {
                lappend others "$key=$value"
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "device without $key: '$trimmed'"
            }
        }
        if {[dict exists $params ng] && [dict get $params ng] != 1} {
            error "device with several fingers: '$trimmed'"
        }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "device with a multiplier: '$trimmed'"
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        if {[dict get $params as] <= 1e-50} {
            if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
                error "no kit junction geometry known for $model: '$trimmed'"
            }
            set width [expr {max([dict get $params w], 0.15e-6)}]
            foreach side {as ad} { dict set params $side [expr {$width * 0.34e-6}] }
            foreach side {ps pd} { dict set params $side [expr {2 * ($width + 0.34e-6)}] }
        }
        # One orientation for the pair: the lower net name is the drain.
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $params as] [dict get $params ad]] ad as
            lassign [list [dict get $params ps] [dict get $params pd]] pd ps
            dict set params ad $ad
            dict set params as $as
            dict set params pd $pd
            dict set params ps $ps
        }
        set w [format %.4g [dict get $params w]]
        set l [format %.4g [dict get $params l]]
        set key [list $model $drain $gate $source $bulk $l $w $others]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name model $model \
                terminals [list $drain $gate $source $bulk] l [dict get $params l] \
                w [dict get $params w] m 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 others $others]
            lappend order $key
        }
        set group [dict get $groups $key]
        dict incr group m
        foreach geometry {ad as pd ps} {
            dict set group $geometry [expr {[dict get $group $geometry] + [dict get $params $geometry]}]
        }
        dict set groups $key $group
    }
    if {[dict size $groups] > 0} {
        error "device lines after the last .ends"
    }
    set count_out [llength [lsearch -all -regexp $out {^\s*[Xx]}]]
    return [list $out [list $count_in $count_out $dropped]]
}

proc ::awahold::merge::device_line {group} {
    set copies [dict get $group m]
    set line "[dict get $group name] [join [dict get $group terminals]] [dict get $group model]"
    append line [format " w=%.6g l=%.6g ng=1 m=%d" [dict get $group w] [dict get $group l] $copies]
    foreach geometry {ad as pd ps} {
        append line [format " %s=%.6g" $geometry [expr {[dict get $group $geometry] / $copies}]]
    }
    foreach other [dict get $group others] {
        append line " $other"
    }
    return $line
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in_path out_path
    set handle [open $in_path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    lassign [::awahold::merge::merge_netlist $lines] out counts
    lassign $counts count_in count_out dropped
    if {$count_in == 0} {
        puts stderr "merge_fingers: no devices in $in_path"
        exit 1
    }
    set header [list \
        "* generated by tools/merge_fingers.tcl from $in_path: parallel fingers merged by m," \
        "* $count_in devices in, $count_out out, $dropped with every terminal on one net dropped"]
    file mkdir [file dirname $out_path]
    set handle [open $out_path w]
    puts $handle [join [concat $header $out] "\n"]
    close $handle
    puts "merge_fingers: $count_in devices in, $count_out out, $dropped dropped"
}
