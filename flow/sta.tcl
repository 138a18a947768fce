# worst slacks of the routed register, one corner loaded at a time
set results $::env(RESULTS_DIR)
set corner $::env(STA_CORNER)
set libs $::env([string toupper $corner]_LIB_FILES)

read_db $results/6_final.odb
foreach lib $libs {
    read_liberty $lib
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
