# SITAD logic timing

# Read both corners and the block
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(SITAD_ODB)

# Take the wires from the extraction after routing, or estimate them from the placement
if {[info exists ::env(SITAD_SPEF)]} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    write_spef $::env(SITAD_SPEF)
    read_spef $::env(SITAD_SPEF)
}

# Constrain with the propagated tree and a 5% derate
read_sdc $::env(SITAD_SDC)
set_cmd_units -time ps -capacitance fF
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {![info exists ::env(SITAD_SPEF)]} {
    source $::env(SET_RC_TCL)
    estimate_parasitics -placement
}

# Print the worst slack of each check and corner
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts [format "sitad slack %s %s %s" $check $corner [sta::format_time $slack 3]]
    }
}

# Count the placed logic and its area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts [format "sitad cells %d" $cells]
puts [format "sitad area %.3f" $area]
