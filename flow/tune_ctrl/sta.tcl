# ------------------------------------------------------------------------
# sta.tcl    worst slack of the routed tune_ctrl per corner
# ------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# ---------------------------------------------------------------- design
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# ---------------------------------------------------------------- slack
# Recovery and removal of the reset flops count with setup and hold.
foreach corner {slow fast} {
    puts "slack $corner setup [worst_slack -max -corner $corner]"
    puts "slack $corner hold [worst_slack -min -corner $corner]"
}
