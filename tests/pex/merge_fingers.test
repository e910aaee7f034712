# ==============================================================================
# merge_fingers.test : known answers for the finger merge of extracted netlists
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root tools merge_fingers.tcl]
source $script
namespace import ::awahold::merge::*

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

proc merged {text} {
    lindex [merge_netlist [split [string trim $text] "\n"]] 0
}

proc counts {text} {
    lindex [merge_netlist [split [string trim $text] "\n"]] 1
}

# The parameters of the one device line of a merged netlist, as a dict.
proc device {text} {
    set lines [lsearch -all -inline -regexp [merged $text] {^X}]
    if {[llength $lines] != 1} {
        error "expected one device, got [llength $lines]"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    set params [dict create terminals [lrange $words 1 4]]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set params $key $value
    }
    return $params
}


test parse-1 {scale suffixes, meg before m} -body {
    set result {}
    foreach {text value} {0.38p 3.8e-13 2.38u 2.38e-6 0.51398m 5.1398e-4 2meg 2e6 57f 5.7e-14 1e-6 1e-6} {
        lappend result [near [parse_value $text] $value]
    }
    set result
} -result {1 1 1 1 1 1}

test parse-2 {a garbled number fails} -body {
    parse_value 0.3x
} -returnCodes error -match glob -result {not a SPICE number*}

# Two fingers of one transistor with unequal geometry: one device of the
# finger's own W and L with m 2 and ng 1, each copy carrying the mean of the
# junctions. The lower net name, s, becomes the drain, so AD collects the
# fingers' AS.
set two_fingers {
.subckt t A B
X0 x g s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X1 x g s VSS sg13_lv_nmos ad=0.10p pd=1.00u as=0.20p ps=2.00u w=2u l=0.2u pre_layout=0
.ends t
}

test merge-1 {two fingers become one finger with m 2} -body {
    set d [device $two_fingers]
    list [dict get $d terminals] [near [dict get $d w] 2e-6] [near [dict get $d l] 0.2e-6] \
        [dict get $d ng] [dict get $d m] [near [dict get $d ad] 0.44e-12] \
        [near [dict get $d as] 0.24e-12] [near [dict get $d pd] 3.34e-6] \
        [near [dict get $d ps] 1.69e-6] [dict get $d pre_layout]
} -result {{s g x VSS} 1 1 1 2 1 1 1 1 0}

# The same two fingers, the second written source first: its AS/PS are the
# drain's. Both orders of the unequal fingers give the same merged device.
test merge-2 {a reversed finger brings its source geometry to the drain} -body {
    set forward [device {
.subckt t A B
X0 x g s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u
X1 s g x VSS sg13_lv_nmos ad=0.20p pd=2.00u as=0.10p ps=1.00u w=2u l=0.2u
.ends t
}]
    set backward [device {
.subckt t A B
X1 s g x VSS sg13_lv_nmos ad=0.20p pd=2.00u as=0.10p ps=1.00u w=2u l=0.2u
X0 x g s VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u
.ends t
}]
    set result {}
    foreach d [list $forward $backward] {
        # drain is s (the lower name): AD collects the source sides of x-first fingers
        lappend result [dict get $d terminals] [dict get $d m] \
            [near [dict get $d ad] 0.44e-12] [near [dict get $d as] 0.24e-12] \
            [near [dict get $d pd] 3.34e-6] [near [dict get $d ps] 1.69e-6]
    }
    set result
} -result {{s g x VSS} 2 1 1 1 1 {s g x VSS} 2 1 1 1 1}

test merge-3 {different gate, L, finger width or bulk stay apart} -body {
    llength [lsearch -all -regexp [merged {
.subckt t A B
X0 x g s VSS sg13_lv_nmos w=2u l=0.2u
X1 x h s VSS sg13_lv_nmos w=2u l=0.2u
X2 x g s VSS sg13_lv_nmos w=2u l=0.3u
X3 x g s VSS sg13_lv_nmos w=1u l=0.2u
X4 x g s VDD sg13_lv_pmos w=2u l=0.2u
X5 x g s VSS sg13_lv_nmos w=2u l=0.2u
.ends t
}] {^X}]
} -result 5

test merge-4 {a device with every terminal on one net is dropped, capacitors pass} -body {
    set out [merged {
.subckt t A B
X0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.2u
X1 A VSS A VSS sg13_lv_nmos w=2u l=0.2u
Cw0 A B 1e-15
.ends t
}]
    list [llength [lsearch -all -regexp $out {^X}]] [lsearch -inline -regexp $out {^Cw0}] \
        [counts {
.subckt t A B
X0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.2u
X1 A VSS A VSS sg13_lv_nmos w=2u l=0.2u
.ends t
}]
} -result {1 {Cw0 A B 1e-15} {2 1 1}}

test merge-5 {a device of several fingers fails} -body {
    merged {
.subckt t A B
X0 x g s VSS sg13_lv_nmos w=4u l=0.2u ng=2
.ends t
}
} -returnCodes error -match glob -result {device with several fingers*}

# Fingers written with AS of zero take the kit's junctions for their width
# (0.3 um: AS = AD = 0.102 pm2, PS = PD = 1.28 um), in either order, and a
# finger narrower than 0.15 um takes those of 0.15 um.
test merge-6 {fingers with AS 0 bring the kit's junctions to the mean} -body {
    set result {}
    foreach text [list {
.subckt t A B
X0 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=5.13p ps=66.5u w=0.3u l=0.4u
X1 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.4u
X2 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.4u
.ends t
} {
.subckt t A B
X1 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.4u
X2 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.4u
X0 c g c VSS sg13_lv_nmos ad=57f pd=0.68u as=5.13p ps=66.5u w=0.3u l=0.4u
.ends t
}] {
        set d [device $text]
        lappend result [dict get $d m] [near [dict get $d as] 1.778e-12] \
            [near [dict get $d ad] 0.087e-12] [near [dict get $d ps] 23.02e-6] \
            [near [dict get $d pd] 1.08e-6]
    }
    set narrow [device {
.subckt t A B
X0 c g d VSS sg13_lv_pmos as=0 ps=0 w=0.1u l=0.13u
.ends t
}]
    lappend result [near [dict get $narrow as] 0.051e-12] [near [dict get $narrow ps] 0.98e-6]
} -result {3 1 1 1 1 3 1 1 1 1 1 1}

test merge-7 {a finger of another model written with AS 0 fails} -body {
    merged {
.subckt t A B
X0 c g d VDD sg13_hv_pmos as=0 ps=0 w=1u l=0.45u
.ends t
}
} -returnCodes error -match glob -result {no kit junction geometry known*}

test garbled-1 {an unparsed parameter fails} -body {
    merged {
.subckt t A B
X0 x g s VSS sg13_lv_nmos w=2u l=0.2u junk
.ends t
}
} -returnCodes error -match glob -result {unparsed parameter*}

test garbled-2 {a device without W fails} -body {
    merged {
.subckt t A B
X0 x g s VSS sg13_lv_nmos l=0.2u
.ends t
}
} -returnCodes error -match glob -result {device without w*}

test garbled-3 {a device after the last .ends fails} -body {
    merged {
.subckt t A B
.ends t
X0 x g s VSS sg13_lv_nmos w=2u l=0.2u
}
} -returnCodes error -match glob -result {device lines after*}

test garbled-4 {a line that is no kit transistor fails} -body {
    merged {
.subckt t A B
X0 x g s VSS
.ends t
}
} -returnCodes error -match glob -result {device line with fewer*}

test file-1 {a missing input file fails} -body {
    set out [file join [temporaryDirectory] merged.spice]
    catch {exec [info nameofexecutable] $script [file join [temporaryDirectory] none.spice] $out} message
    list [file exists $out] [string match *none.spice* $message]
} -result {0 1}

test file-2 {an input with no devices fails} -body {
    set in [makeFile ".subckt t A B\n.ends t" empty.spice]
    set out [file join [temporaryDirectory] merged.spice]
    list [catch {exec [info nameofexecutable] $script $in $out} message] \
        [string match {*no devices*} $message]
} -result {1 1}

cleanupTests
