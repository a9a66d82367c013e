#!/bin/sh
# Runs chan at typical at the default reltol and again at reltol 1e-4, both with gear, and prints both sets of figures.
set -eu
signoff sim signoff/kaoflux.toml chan --corner typical > build/converge.sim.txt
run=build/signoff/kaoflux.sim.chan/spec/chan/typical
cp "$run"/command.log build/converge.default.txt
tight=build/converge
rm -rf "$tight"
mkdir -p "$tight"
# the packet charge and Cint of the default run scale both tight runs
cp -r "$run/chan_qc" "$tight/"
for part in chan_run; do
  cp -r "$run/$part" "$tight/"
  grep -q '^\.option method=gear rshunt=1e12 klu$' "$tight/$part/$part.cir" || { echo "converge: no gear option line in $part" >&2; exit 1; }
  sed -i 's/^\.option method=gear rshunt=1e12 klu$/.option method=gear rshunt=1e12 klu reltol=1e-4/' "$tight/$part/$part.cir"
  (cd "$tight/$part" && ngspice -b "$part.cir" > "$part.log" 2>&1) &
done
wait
python3 scripts/chan_bench.py --dir "$tight" chan --measure-only > build/converge.tight.txt
echo "gear, default reltol:"
grep -E '^(rate_error|rate_sign|count_error|wake_us)' build/converge.default.txt
echo "gear, reltol 1e-4:"
grep -E '^(rate_error|rate_sign|count_error|wake_us)' build/converge.tight.txt
