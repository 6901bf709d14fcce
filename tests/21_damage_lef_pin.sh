# Damage: a copy of the LEF with inv_1's A pin moved 0.5 um off its shape; the LEF-vs-layout check must fail.
source tests/lib/common.sh
d=$1
awk '/^MACRO sky130_ufsar_rh__inv_1/{m=1} /^  PIN A$/{p=m} p&&$1=="LAYER"{l=$2} p&&l=="met1"&&$1=="RECT"&&!done{ $2=sprintf("%.3f",$2+0.5); $4=sprintf("%.3f",$4+0.5); $0="        "$0; done=1 } /^  END A$/{p=0} {print}' \
  lef/sky130_ufsar_rh.lef > "$d/moved.lef"
cmp -s lef/sky130_ufsar_rh.lef "$d/moved.lef" && fail "the damage changed nothing"
if "${PYTHON_EXE:-python3}" scripts/lef_check.py "$d/moved.lef" "$B" > "$d/check.txt"; then cat "$d/check.txt"; fail "the moved pin passed"; fi
grep -q "inv_1 A: met1 RECT" "$d/check.txt" || { cat "$d/check.txt"; fail "the check failed for another reason"; }
echo "caught: $(grep 'inv_1 A:' "$d/check.txt" | head -1)"
