# Damage (tests/cases/damage/bcdmr_inputs_swapped.sed): the two inputs swapped: the pin D drawn where CLK is and CLK where D is
# LVS of the damaged bcdmr_1 against its xschem schematic must fail.
source tests/lib/common.sh
damage_lvs bcdmr_inputs_swapped "$1"
