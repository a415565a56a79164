#!/usr/bin/env bash
# Encoder flow on ihp-sg13g2
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/encoder/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
models=("$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v")
cores=${NUM_CORES:-$(nproc)}

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

# Keep the flags of a parallel outer make away from ORFS, whose steps must run in order
unset MAKEFLAGS MFLAGS MAKELEVEL

# Place and route from a clean folder
echo "flow: ORFS on $cores cores in $work"
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores"

# Run both testbenches on the routed netlist, without delays
# Icarus answers the kit models' ifnone paths with a "sorry" and leaves them out, which a zero-delay run never uses.
for bench in encoder_tb encoder_reset_tb; do
    echo "flow: $bench on the routed netlist"
    iverilog -g2012 -I benches -o "$work/${bench}_routed.vvp" -s $bench benches/$bench.sv "$results/6_final.v" "${models[@]}"
    vvp -n "$work/${bench}_routed.vvp" +table=tests/cases/encoder_slots.csv | tee "$work/${bench}_routed.log"
    grep -q "summary: [0-9]* checks, 0 failures, 0 unknowns" "$work/${bench}_routed.log"
done

# Record the routed netlist's activity at full scale
echo "flow: activity of the routed netlist at code 18"
iverilog -g2012 -o "$work/power_tb.vvp" -s power_tb flow/power_tb.sv "$results/6_final.v" "${models[@]}"
vvp -n "$work/power_tb.vvp" +vcd="$work/encoder_power.vcd"

# Time the routed design and take its power at each Liberty corner
echo "lib_corner,liberty,power_mw,activity" > "$work/encoder_power.tmp"
for pair in typ:typ_1p20V_25C slow:slow_1p08V_125C fast:fast_1p32V_m40C; do
    corner=${pair%%:*}
    liberty=sg13g2_stdcell_${pair#*:}.lib
    echo "flow: timing and power with $liberty"
    ENCODER_CORNER=$corner ENCODER_LIBERTY=$cells/lib/$liberty ENCODER_RESULTS=$results \
        ENCODER_SDC=$root/flow/encoder.sdc ENCODER_RETIME=$root/benches/retime_flop.csv \
        ENCODER_VCD=$work/encoder_power.vcd ENCODER_VCD_SCOPE=power_tb/dut \
        openroad -exit -no_init flow/report.tcl 2>&1 | tee "$work/encoder_$corner.rpt"
    power=$(awk '/^power mW / {print $3}' "$work/encoder_$corner.rpt")
    [ -n "$power" ] || { echo "flow: no power in $work/encoder_$corner.rpt" >&2; exit 1; }
    echo "$corner,$liberty,$power,routed netlist VCD at code 18 (flow/power_tb.sv)" >> "$work/encoder_power.tmp"
done
mv "$work/encoder_power.tmp" "$work/encoder_power.csv"
cat "$work/encoder_power.csv"
