#!/bin/sh
# Runs chan at typical at the default reltol and again at reltol 1e-4, both with gear, and prints both sets of figures.
set -eu
signoff sim signoff/kaoflux.toml chan --corner typical > build/converge.sim.txt
run=build/signoff/kaoflux.sim.chan/spec/chan/typical
cp "$run"/post.log build/converge.default.txt
tight=build/converge
rm -rf "$tight"
mkdir -p "$tight"
cp "$run"/run.sp "$run"/cells.spice "$tight"/
cp build/signoff/kaoflux.sim.chan/spice/.spiceinit "$tight"/
grep -q '^\.option method=gear$' "$tight"/run.sp || { echo "converge: no gear option line in chan" >&2; exit 1; }
sed -i 's/^\.option method=gear$/.option method=gear reltol=1e-4/' "$tight"/run.sp
(cd "$tight" && ngspice -b run.sp > run.log 2>&1)
python3 scripts/chanmeas.py chan --dir "$tight" > build/converge.tight.txt
echo "gear, default reltol:"
grep -E 'rate_error|count_error|wake_us' build/converge.default.txt
echo "gear, reltol 1e-4:"
grep -E 'rate_error|count_error|wake_us' build/converge.tight.txt
