# Routed logic with its extracted parasitics

# Check the inputs
# The caller sets prefix (its name in messages), corner (the extraction corner's
# name) and needed (its own environment variables).
foreach name [concat {LOGIC_ODB LOGIC_LIB LOGIC_RCX LOGIC_SDC LOGIC_REPORTS} $needed] {
    if {![info exists ::env($name)]} {
        puts "$prefix: $name is not set"
        exit 1
    }
}
set reports $::env(LOGIC_REPORTS)
file mkdir $reports

# Load the routed design with one Liberty alone
read_db $::env(LOGIC_ODB)
read_liberty $::env(LOGIC_LIB)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# Extract the routing
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(LOGIC_RCX)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef
