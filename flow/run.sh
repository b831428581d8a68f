#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# the stock platform sets only LIB_FILES, and read_liberty wants one list for each corner
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$SLOW_LIB_FILES" "$FAST_LIB_FILES"; do
  test -s "$file" || { echo "missing $file" >&2; exit 1; }
done

if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG=../../flow/config.mk NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  exit 1
fi

python3 flow/figures.py "$work"

# each corner on its own
for corner in slow fast; do
  (cd "$work" && CORNER=$corner RESULTS=results/sky130hd/ring/base \
    openroad -no_init -no_splash -exit ../../flow/corners.tcl) > "$work/sta_$corner.log" 2>&1 ||
    { tail -5 "$work/sta_$corner.log" >&2; exit 1; }
  grep "_slack_${corner}_ns = " "$work/sta_$corner.log"
done
