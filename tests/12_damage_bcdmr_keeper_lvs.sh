# Damage (tests/cases/damage/bcdmr_keeper_contact.sed): the only contact of a keeper node's NMOS drain removed: the licons of KS's ks1 column
# LVS of the damaged bcdmr_1 against its xschem schematic must fail.
source tests/lib/common.sh
damage_lvs bcdmr_keeper_contact "$1"
