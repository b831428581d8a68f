# one corner loaded at a time, so no clock latency mixes the two
set results $::env(RESULTS)
set corner $::env(CORNER)

read_liberty $::env([string toupper $corner]_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
