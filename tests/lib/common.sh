# Shared by every test: kit check, paths, a fail helper. Source from repo root.
set -u
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
export PDK_ROOT PDK
REPO=$(pwd)
B=${B:-$REPO/build}
KIT=$PDK_ROOT/$PDK
need_kit() {
  if [ "$PDK" != sky130A ] || [ ! -f "$KIT/libs.tech/magic/sky130A.magicrc" ] \
     || [ ! -f "$KIT/libs.tech/combined/sky130.lib.spice" ]; then
    echo "nokit: PDK=$PDK under PDK_ROOT=$PDK_ROOT is missing or unknown"; exit 1
  fi
}
fail() { echo "FAIL: $*"; exit 1; }
need_kit
