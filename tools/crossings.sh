#!/usr/bin/env bash
# Crossings of the corner ranges
set -u
cd "$(dirname "$0")/.."

benches=${CROSSING_BENCHES:-"clockgen comparator keff ota1_loop ota2_loop switches trim"}
crossings=(
	"ss_hot_low|signoff/huitrim.toml|--corner ss_cold --at temp=85"
	"ff_cold_low|signoff/huitrim.toml|--corner ff_hot --at vdd=1.08 --at temp=-20"
	"tt_high|signoff/huitrim.toml|--corner tt --at vdd=1.32"
	"ss_bcs|tools/crossings.toml|--corner ss_bcs"
	"ff_wcs|tools/crossings.toml|--corner ff_wcs"
)
out=build/crossings
mkdir -p "$out"
status=0

# run every bench at every crossing
for bench in $benches; do
	for crossing in "${crossings[@]}"; do
		IFS='|' read -r name config flags <<<"$crossing"
		log="$out/${bench}_${name}.log"
		echo "== $bench at $name"
		# shellcheck disable=SC2086
		if signoff sim "$config" "$bench" $flags >"$log" 2>&1; then
			grep -E '^(row |'"$bench"' )' "$log" || { echo "no figures in $log"; status=1; }
		else
			echo "failed, see $log"
			tail -n 5 "$log"
			status=1
		fi
	done
done
exit $status
