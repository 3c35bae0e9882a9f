# worst slack of the routed sequencer at one corner, with its extracted parasitics
set results $::env(RESULTS)
set corner $::env(CORNER)

read_db $results/6_final.odb
read_liberty $::env(LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "setup_${corner}_ns = [format %.4f [expr {$setup * 1e9}]]"
puts "hold_${corner}_ns = [format %.4f [expr {$hold * 1e9}]]"
