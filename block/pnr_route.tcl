# unleak routed block, phase 2: the placement made gap-free by block/legalize.py, then routing.
# Run as `openroad -no_init -exit block/pnr_route.tcl` with UNLEAK_BLOCK_CFG as for phase 1 and
# UNLEAK_BLOCK_LEGAL naming the Tcl file of placements that block/pnr.py writes.
source $::env(UNLEAK_BLOCK_CFG)
set_thread_count $cfg(threads)
read_db $cfg(out_dir)/placed.odb
foreach f $cfg(liberty) { read_liberty $f }
read_sdc $cfg(sdc)
set block [ord::get_db_block]
set db [ord::get_db]
set tap_master [$db findMaster $cfg(tap_cell)]
source $::env(UNLEAK_BLOCK_LEGAL)
global_connect
check_placement -verbose

# ---- routing ----
set_routing_layers -signal $cfg(route_layers)
global_route -verbose
detailed_route -output_drc $cfg(out_dir)/route_drc.rpt -or_seed $cfg(seed) -verbose 1 \
  -droute_end_iter $cfg(droute_end_iter)
puts "unleak: detailed_route_num_drvs [detailed_route_num_drvs]"

write_def $cfg(out_dir)/$cfg(top).def
write_verilog $cfg(out_dir)/$cfg(top).routed.v
write_verilog -include_pwr_gnd $cfg(out_dir)/$cfg(top).routed_pg.v
write_db $cfg(out_dir)/$cfg(top).odb
puts "unleak: pnr done"
