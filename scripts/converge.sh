#!/bin/sh
# Runs chan at typical twice, at default tolerances and with gear and reltol 1e-4, and prints both sets of figures.
set -eu
signoff sim signoff/kaoflux.toml chan --corner typical > build/converge.default.txt
run=build/signoff/kaoflux.sim.chan/spec/chan/typical
tight=build/converge
rm -rf "$tight"
mkdir -p "$tight"
cp "$run"/* "$tight"/
cp build/signoff/kaoflux.sim.chan/spice/.spiceinit "$tight"/
sed -i 's/^\.temp /.options method=gear reltol=1e-4\n.temp /' "$tight"/run.sp
(cd "$tight" && ngspice -b run.sp > run.log 2>&1)
python3 scripts/chanmeas.py chan --dir "$tight" > build/converge.tight.txt
echo "default tolerances:"
grep -E 'rate_error|count_error|wake_us' build/converge.default.txt
echo "gear, reltol 1e-4:"
cat build/converge.tight.txt
