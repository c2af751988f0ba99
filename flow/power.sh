#!/bin/sh
# usage: flow/power.sh FLOW_FOLDER WORK_FOLDER
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
flow=$(cd "$1" && pwd)
work=$(mkdir -p "$2" && cd "$2" && pwd)
results=$flow/results/ihp-sg13g2/puftick_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# typical delays of the routed netlist, so the activity carries its glitches
RESULTS_DIR=$results PUFTICK_LIB=$lib PUFTICK_SDC="$root/flow/puftick_ctrl.sdc" PUFTICK_SDF=$work/6_final_typ.sdf \
  openroad -exit -no_init "$root/flow/sdf.tcl" > "$work/sdf.log" 2>&1

# Icarus takes no ifnone on an edge path, so a copy of the cell models drops those defaults.
sed '/^\s*ifnone\s*$/{N;d}' "$cells/sg13g2_stdcell.v" > "$work/sg13g2_stdcell.v"
python3 "$root/flow/icarus_sdf.py" sdf "$work/6_final_typ.sdf" "$work/6_final_icarus.sdf"
python3 "$root/flow/icarus_sdf.py" netlist "$results/6_final.v" "$work/6_final_icarus.v"
iverilog -g2012 -gspecify -ginterconnect -o "$work/tb_activity.vvp" "$work/6_final_icarus.v" "$work/sg13g2_stdcell.v" \
  "$cells/sg13g2_udp.v" "$root/flow/tb_activity.sv" > "$work/iverilog.log" 2>&1
(cd "$work" && vvp -n tb_activity.vvp +dump=activity_icarus.vcd +sdf=6_final_icarus.sdf) > "$work/activity.log" 2>&1
python3 "$root/flow/icarus_sdf.py" vcd "$work/activity_icarus.vcd" "$work/activity.vcd" "$results/6_final.v"

RESULTS_DIR=$results PUFTICK_LIB=$lib PUFTICK_SDC="$root/flow/puftick_ctrl.sdc" PUFTICK_VCD=$work/activity.vcd \
  PUFTICK_SCOPE=tb_activity/dut PUFTICK_DATA="${PUFTICK_DATA:-start_time* stop_stamp* start_stamp* difference* code* over* age_for_stop*}" \
  openroad -exit -no_init "$root/flow/power.tcl" > "$work/power.log" 2>&1
grep -E '^(group|Total)' "$work/power.log"
