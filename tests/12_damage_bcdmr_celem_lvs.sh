# Damage (tests/cases/damage/bcdmr_celem_out.sed): C-element CM0's output disconnected: the mcon from its output column (km0) to the
# LVS of the damaged bcdmr_1 against its xschem schematic must fail.
source tests/lib/common.sh
damage_lvs bcdmr_celem_out "$1"
