# Damage: Y's drain-to-drain li1 link cut between the NMOS drain and the Y mcon (gap 0.18 >= li.3)
# (tests/cases/damage/inner.sed): LVS against the xschem schematic must fail.
source tests/lib/common.sh
damage_lvs inner "$1"
