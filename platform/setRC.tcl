# Wire RC per layer: same metal stack as sky130hd, so use that platform's values
# (copied at run time by scripts/block_platform.sh as sky130hd_setRC.tcl).
source $::env(PLATFORM_DIR)/sky130hd_setRC.tcl
