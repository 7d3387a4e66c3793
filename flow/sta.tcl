# sta.tcl: the flow bench's timing and antenna check of the routed ivr_cal (OpenROAD, run by
# scripts/flow.tcl with RESULTS set): the final database, its extracted parasitics (6_final.spef), the
# slow and fast Liberty of flow/ivr_cal/config.mk, the design's SDC (with its 5 % derate), propagated
# clocks. Prints one line a figure: setup and hold slack at each corner, and the antenna violations.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach c {slow fast} {
    puts [format "sta setup_%s %.4f" $c [worst_slack -corner $c -max]]
    puts [format "sta hold_%s %.4f" $c [worst_slack -corner $c -min]]
}
puts "sta antenna_nets [check_antennas]"
puts "sta cells [llength [get_cells *]]"
