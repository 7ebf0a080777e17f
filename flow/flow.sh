#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh             Sequencer through the sky130hd flow and its timing
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/timing"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

# ---------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ---------------------------------------------------------------------------
# With both corners in one session a propagated clock's latency mixes them,
# so each corner is timed in its own session on the final database.
cat > "$work/timing/timing.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
puts "liberty $::env(CORNER_LIB)"
foreach {section delay group} {
  setup    max clk
  recovery max asynchronous
  hold     min clk
  removal  min asynchronous
} {
  puts "section $section"
  report_checks -path_delay $delay -path_group $group -format full_clock_expanded -digits 3
}
if {$::env(CORNER) eq "slow"} {
  write_verilog -include_pwr_gnd $::env(WORK)/seq_powered.v
}
TCL

for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner CORNER_LIB=$lib RESULTS=$results WORK=$work SDC=$root/flow/seq.sdc \
    openroad -no_init -threads 1 -exit "$work/timing/timing.tcl" \
    > "$work/timing/$corner.rpt" 2>&1 || { tail -30 "$work/timing/$corner.rpt"; exit 1; }
done

echo "flow: $(( $(date +%s) - start )) s, reports in build/flow/timing"
