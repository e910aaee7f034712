#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl : shortest bench of each block at the corner crossings
# ==============================================================================
# Runs `signoff sim` on tools/crossings.toml and records what it printed, run
# by run, in runs/crossings.txt. A run that fails is recorded as failed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# bench, the blocks it stands for
set benches {
    holdfail {awahold_cell}
    noise    {awahold_sa awahold_outlatch}
    access   {awahold_ctrl awahold_rowdec awahold_colperi awahold_header awahold_rcell awahold_cell}
}

# corner, temperature
set corners {
    slow_cold        0
    fast_hot_low     85
    ff_passives_wcs  85
    ss_passives_bcs  0
}

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set lines [list \
    "# made by: make crossings (tools/crossings.tcl), drawn blocks extracted as signoff/awahold.toml sets, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
    "# corners of tools/crossings.toml, each at its own temperature; lines as signoff sim printed them" \
    ""]
set failed 0
foreach {bench blocks} $benches {
    foreach {corner temp} $corners {
        set out [file join build crossings ${bench}_$corner]
        set command [list $signoff sim tools/crossings.toml $bench --corner $corner --at temp=$temp --out $out]
        set start [clock seconds]
        set status ok
        if {[catch {exec {*}$command 2>@1} output]} {
            set status failed
            incr failed
        }
        set minutes [format %.1f [expr {([clock seconds] - $start) / 60.0}]]
        lappend lines "== $bench at $corner, $temp C ($blocks): $status, $minutes min"
        foreach line [split $output "\n"] {
            if {[string match "Not a sign-off*" $line] || [string trim $line] eq ""} {
                continue
            }
            lappend lines $line
        }
        lappend lines ""
        puts "$bench $corner: $status"
    }
}

set channel [open [file join runs crossings.txt] w]
puts $channel [join $lines "\n"]
close $channel
exit [expr {$failed > 0}]
