# ==============================================================================
# sta.tcl : routed trim logic timed at one corner
# ==============================================================================
# Run by tools/trimflow_bench.tcl with TRIM_ODB, TRIM_LIB, TRIM_RULES,
# TRIM_RC_SCALE, TRIM_SDC and TRIM_OUT set, one corner to a session.

foreach name {TRIM_ODB TRIM_LIB TRIM_RULES TRIM_RC_SCALE TRIM_SDC TRIM_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
set out $::env(TRIM_OUT)

# design, one library, constraints
read_db $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIB)
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because a load set after it is timed
# without the wires until the SPEF is read again.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TRIM_RULES)
set scale $::env(TRIM_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $out.spef
read_spef $out.spef

# reports
check_setup -verbose > $out.check.rpt
write_sdc -no_timestamp $out.sdc
report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap fanout} > $out.setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap fanout} > $out.hold.rpt
exit
