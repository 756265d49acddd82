# CONSTRAINTS WITH THE TREE
set ::clock_tree_built 1
read_sdc $::env(SIECAR_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper

set failed [catch {detailed_placement} message]
if {$failed} {
    error "detailed placement after the repair failed: $message"
}
check_placement -verbose
