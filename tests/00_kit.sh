# The kit is sky130A with every file the library reads; anything else says nokit.
source tests/lib/common.sh
for f in libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl libs.tech/xschem/xschemrc \
         libs.tech/klayout/drc/sky130A_mr.drc libs.tech/combined/sky130.lib.spice \
         libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef; do
  [ -f "$KIT/$f" ] || { echo "nokit: $KIT/$f missing"; exit 1; }
done
echo "kit $KIT present"
