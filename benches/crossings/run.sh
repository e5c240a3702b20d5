#!/usr/bin/env bash
# Shortest bench of each block at the crossings, outside CI; prints each run's figures
set -euo pipefail
cd "$(dirname "$0")/../.."

config=benches/crossings/crossings.toml
corners="${CORNERS:-ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs ss_hot ff_cold sf_hot fs_cold}"
benches="cell_read rowdec offset offset_nominal column_hold wwl_disturb column_read"

# the corner's own temperature, given with --at, since --corner alone also runs each row's 85 C point
temperature() {
  python3 -c 'import sys, tomllib; print(next(c["temp"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"] if c["name"] == sys.argv[2]))' "$config" "$1"
}

# one bench a worker, its corners in turn, since a bench keeps one run folder; nominal
# devices only, because the mismatch rows already run 30 samples at every locked corner
for bench in $benches; do
  (
    for corner in $corners; do
      signoff sim "$config" "$bench" --corner "$corner" --at temp="$(temperature "$corner")" --samples 0 -j 1 2>&1 \
        | grep -v '^row \|^Not a sign-off' || true
    done
  ) > "build/crossings.$bench.log" &
done
wait
cat $(printf 'build/crossings.%s.log ' $benches)
