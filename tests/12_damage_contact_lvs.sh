# Damage: the only contact of node A removed: the poly contact under the A pad (li stays, DRC-clean)
# (tests/cases/damage/contact.sed): LVS against the xschem schematic must fail.
source tests/lib/common.sh
damage_lvs contact "$1"
