#!/usr/bin/env bash
# Crossings of the corner ranges
set -u
cd "$(dirname "$0")/.."

benches=${CROSSING_BENCHES:-"clockgen comparator keff ota1_loop ota2_loop switches trim"}
crossings=(
	"ss_hot_low|signoff/huitrim.toml|--corner ss_cold --at temp=85"
	"ff_cold_low|signoff/huitrim.toml|--corner ff_hot --at vdd=1.08 --at temp=-20"
	"ff_hot_low|signoff/huitrim.toml|--corner ff_hot --at vdd=1.08"
	"tt_high|signoff/huitrim.toml|--corner tt --at vdd=1.32"
	"ss_bcs|tools/crossings.toml|--corner ss_bcs"
	"ff_wcs|tools/crossings.toml|--corner ff_wcs"
)
modulator_crossings=(ss_hot_low ff_cold_low ff_hot_low tt_high)
modulator_inputs=(-0.16 0.16)
out=build/crossings
mkdir -p "$out"
status=0

# run one bench at one crossing
simulate() {
	local bench=$1 name=$2 config=$3 flags=$4 log=$5
	echo "== $bench at $name $flags"
	# shellcheck disable=SC2086
	if signoff sim "$config" "$bench" $flags >"$log" 2>&1; then
		grep -E '^(row |'"$bench"' )' "$log" || { echo "no figures in $log"; status=1; }
	else
		echo "failed, see $log"
		tail -n 5 "$log"
		status=1
	fi
}

# run every bench at every crossing
for bench in $benches; do
	for crossing in "${crossings[@]}"; do
		IFS='|' read -r name config flags <<<"$crossing"
		simulate "$bench" "$name" "$config" "$flags" "$out/${bench}_${name}.log"
	done
done

# run the modulator at both input ends of the supply and temperature crossings
for crossing in "${crossings[@]}"; do
	IFS='|' read -r name config flags <<<"$crossing"
	[[ " ${modulator_crossings[*]} " == *" $name "* ]] || continue
	for vin in "${modulator_inputs[@]}"; do
		simulate modulator "$name" "$config" "$flags --at vin=$vin" "$out/modulator_${name}_vin_${vin}.log"
	done
done
exit $status
