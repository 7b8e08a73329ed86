# unleak routed block, phase 2: routing of the placement that phase 1 filled (block/pnr_place.tcl) and
# block/rows.py found gap-free. Run as `openroad -no_init -exit block/pnr_route.tcl` with
# UNLEAK_BLOCK_CFG as for phase 1.
source $::env(UNLEAK_BLOCK_CFG)
set_thread_count $cfg(threads)
read_db $cfg(out_dir)/placed.odb
foreach f $cfg(liberty) { read_liberty $f }
read_sdc $cfg(sdc)
global_connect
check_placement -verbose

# ---- routing ----
set_routing_layers -signal $cfg(route_layers)
global_route -verbose -congestion_iterations $cfg(groute_congestion_iterations)
detailed_route -output_drc $cfg(out_dir)/route_drc.rpt -or_seed $cfg(seed) -verbose 1 \
  -droute_end_iter $cfg(droute_end_iter)
puts "unleak: detailed_route_num_drvs [detailed_route_num_drvs]"

write_def $cfg(out_dir)/$cfg(top).def
write_verilog $cfg(out_dir)/$cfg(top).routed.v
write_verilog -include_pwr_gnd $cfg(out_dir)/$cfg(top).routed_pg.v
write_db $cfg(out_dir)/$cfg(top).odb
puts "unleak: pnr done"
