# unleak routed block: parasitic extraction of one corner with the kit's OpenRCX rule file.
# UNLEAK_BLOCK_ODB: routed database; UNLEAK_RCX_RULES: rule file; UNLEAK_SPEF: output SPEF.
foreach v {UNLEAK_BLOCK_ODB UNLEAK_RCX_RULES UNLEAK_SPEF} {
  if {![info exists ::env($v)]} { error "unleak: $v is not set" }
}
if {![file isfile $::env(UNLEAK_RCX_RULES)]} { error "unleak: RC rule file missing: $::env(UNLEAK_RCX_RULES)" }
read_db $::env(UNLEAK_BLOCK_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(UNLEAK_RCX_RULES)
write_spef $::env(UNLEAK_SPEF)
puts "unleak: extraction done"
