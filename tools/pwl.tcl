# ==============================================================================
# pwl.tcl : PWL source lines for the stimulus generators
# ==============================================================================

# A PWL source on node, its points wrapped at 76 characters.
proc wrap_pwl {name node points} {
    set lines {}
    set line "$name $node 0 pwl("
    foreach {time level} $points {
        set pair "$time $level"
        if {[string length "$line $pair"] > 76} {
            lappend lines $line
            set line "+"
        }
        append line " $pair"
    }
    append line ")"
    lappend lines $line
    return [join $lines "\n"]
}
