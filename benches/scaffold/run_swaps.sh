#!/usr/bin/env bash
# Loop scaffold swaps
# Each run closes the loop with one block group on transistors and the rest behavioural.
set -euo pipefail
cd "$(dirname "$0")/../.."

groups=(
	"none:"
	"line:delay_line replica_bias"
	"detector:pfd"
	"pump:pump filter window_comparator"
	"paths:ref_rx tap_buffer selector"
	"correction:correction"
	"divider:divider"
)

# run every group in its own folder
for entry in "${groups[@]}"; do
	name=${entry%%:*}
	blocks=${entry#*:}
	folder=build/scaffold/$name
	mkdir -p "$folder"
	python3 benches/scaffold/make_swap.py "$folder/top.spice" $blocks
	sed -e "s#build/scaffold/top.spice#$folder/top.spice#" -e "s#^.param tstop=.*#.param tstop=320n#" \
		benches/scaffold/loop_scaffold.sp > "$folder/loop.sp"
	( cd "$folder" && ln -sfn ../../../blocks blocks && ln -sfn ../../../benches benches && ln -sfn ../../../build build \
		&& ngspice -b loop.sp > loop.log 2>&1 ) &
done
wait

# report lock for each group
for entry in "${groups[@]}"; do
	name=${entry%%:*}
	python3 benches/scaffold/lock_report.py "build/scaffold/$name/loop.wr" "$name"
done
