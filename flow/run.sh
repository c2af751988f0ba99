#!/bin/sh
# usage: flow/run.sh WORK_FOLDER
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
results=$work/results/ihp-sg13g2/puftick_ctrl/base
reports=$work/reports/ihp-sg13g2/puftick_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# the flow's make skips any stage whose result is on disk, so a stale netlist would survive a new RTL
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"

# synthesis, which the flow then reads in place of its own
PUFTICK_SYNTH_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib PUFTICK_RTL="$root/rtl/puftick_ctrl.sv" \
  PUFTICK_LATCH_MAP=$FLOW_HOME/platforms/ihp-sg13g2/cells_latch.v PUFTICK_SYNTH_STAT=$work/synth_stat.txt \
  PUFTICK_SYNTH_NETLIST=$work/puftick_ctrl_synth.v yosys -c "$root/flow/synth.tcl" > "$work/synth.log" 2>&1

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" finish

# slack and alignment at each corner
for corner in slow fast; do
  case $corner in
    slow) file=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) file=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results REPORTS_DIR=$reports PUFTICK_CORNER=$corner PUFTICK_LIB=$file \
    PUFTICK_SDC="$root/flow/puftick_ctrl.sdc" openroad -exit -no_init "$root/flow/corners.tcl" \
    > "$work/corner_$corner.log" 2>&1
done

# the RTL that this netlist comes from
sha256sum "$root/rtl/puftick_ctrl.sv" > "$results/rtl.sha256"
