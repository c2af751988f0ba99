read_liberty $::env(PUFTICK_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(PUFTICK_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
write_sdf -include_typ $::env(PUFTICK_SDF)
