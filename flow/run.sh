#!/usr/bin/env bash
# trim_sar through the kit's stock OpenROAD flow, then timed at the slow and fast corners one at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/trim_sar/config.mk" LEYRA_ROOT="$root" \
	WORK_HOME="$work" NUM_CORES=1 finish

results=$work/results/ihp-sg13g2/trim_sar/base
for corner in slow fast; do
	case $corner in
		slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
		fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
	esac
	RESULTS=$results CORNER_LIB=$lib openroad -no_init -exit "$root/flow/slack.tcl" \
		> "$work/slack_$corner.log" 2>&1
done
