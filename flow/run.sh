#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$ROOT/build/flow
STAGES="synth floorplan place cts route finish"
PLATFORM=ihp-sg13g2
REPORTS=$WORK/reports/$PLATFORM/noa_seq/base
RESULTS=$WORK/results/$PLATFORM/noa_seq/base
LIBS=$FLOW_HOME/platforms/$PLATFORM/lib
export FLOW_HOME

# Give the tools a home and a runtime folder in the work folder
# Set both even when the caller has them, so that no user setting enters the run.
export HOME=$WORK/home
export XDG_RUNTIME_DIR=$WORK/runtime

# Start from source
echo "flow: clearing $WORK"
rm -rf "$WORK"
mkdir -p "$WORK/home" "$WORK/runtime"
chmod 700 "$WORK/runtime"
touch "$WORK/started"
start=$(date +%s)

# Run each stage from the work folder
# Keep every output in the work folder, because the final extraction writes a scratch file in the current folder.
# Drop a calling make's flags, so that its jobs and variables stay out of the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL
for stage in $STAGES; do
  echo "flow: $stage"
  if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" "$stage") >"$WORK/$stage.log" 2>&1; then
    tail -n 40 "$WORK/$stage.log"
    echo "flow: $stage failed, log in build/flow/$stage.log" >&2
    exit 1
  fi
done
echo "flow: stages took $(( $(date +%s) - start )) s"

# Time each Liberty corner alone
# Load one Liberty at a time, because the flow's own report takes the worst over both corners.
for corner in slow fast; do
  case $corner in
    slow) lib=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at $corner"
  if ! CORNER_NAME=$corner CORNER_LIB=$lib SDC=$ROOT/flow/noa_seq.sdc RESULTS=$RESULTS \
       REPORT=$REPORTS/6_sta_$corner \
       openroad -exit -no_init -threads 2 "$ROOT/flow/corner_sta.tcl" >"$WORK/sta_$corner.log" 2>&1; then
    tail -n 40 "$WORK/sta_$corner.log"
    echo "flow: timing at $corner failed, log in build/flow/sta_$corner.log" >&2
    exit 1
  fi
done

# Model the final netlist from the Liberty functions
# Read the typical Liberty's functions, as tools/synth_seq.tcl does for the mapped gates, and stop on a cell without one.
# Expect no fill, decap or antenna cell in 6_final.v, because the flow leaves its physical-only cells out; flow_report.py counts them in 6_final.def.
FINAL=$WORK/final
MODEL=$FINAL/noa_seq_final_gates.v
mkdir -p "$FINAL"
echo "flow: gate model of 6_final.v"
if ! yosys -l "$FINAL/yosys.log" -p "
    read_liberty -ignore_miss_func $LIBS/sg13g2_stdcell_typ_1p20V_25C.lib
    read_verilog $RESULTS/6_final.v
    hierarchy -check -top noa_seq
    select -assert-none t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_antennanp t:sg13g2_sighold
    flatten
    opt_clean
    select -assert-none t:sg13g2_*
    check -assert
    write_verilog -noattr $MODEL" >/dev/null 2>&1; then
  tail -n 20 "$FINAL/yosys.log"
  echo "flow: gate model of 6_final.v failed, log in build/flow/final/yosys.log" >&2
  exit 1
fi

# Run both sequencer testbenches on the final netlist
for bench in sequencer_bench sequencer_reset; do
  echo "flow: $bench on the final netlist"
  if ! (cd "$ROOT" && python3 "benches/$bench.py" --final "$MODEL") >"$FINAL/$bench.log" 2>&1; then
    tail -n 40 "$FINAL/$bench.log"
    echo "flow: $bench on the final netlist failed, log in build/flow/final/$bench.log" >&2
    exit 1
  fi
  grep -v ' | ' "$FINAL/$bench.log"
done

# Refuse any write under the kit's flow
written=$(find "$FLOW_HOME" -newer "$WORK/started" -print -quit)
if [ -n "$written" ]; then
  echo "flow: the run wrote under $FLOW_HOME, for example $written" >&2
  exit 1
fi
echo "flow: took $(( $(date +%s) - start )) s"

# Read the figures
cd "$ROOT"
python3 -m noa_design.flow_report "$WORK"
