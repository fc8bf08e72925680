#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer.sh    Throw sequencer logic bench and reset test
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

BUILD=build/rtl
SEED=1
RTL=rtl/throw_sequencer.sv
TB=rtl/tb

mkdir -p "$BUILD"

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

# The benches carry a timescale and the RTL has none, so the warning that
# the RTL inherits it is left out.
iverilog -g2012 -Wall -Wno-timescale -o "$BUILD/throw_sequencer_tb.vvp" -s throw_sequencer_tb \
    "$TB/throw_sequencer_tb.sv" "$TB/throw_sequencer_ref.sv" "$RTL"
iverilog -g2012 -Wall -Wno-timescale -o "$BUILD/throw_sequencer_reset_tb.vvp" -s throw_sequencer_reset_tb \
    "$TB/throw_sequencer_reset_tb.sv" "$RTL"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

vvp -n "$BUILD/throw_sequencer_tb.vvp" "+seed=$SEED" > "$BUILD/throw_sequencer_tb.log"
vvp -n "$BUILD/throw_sequencer_reset_tb.vvp" > "$BUILD/throw_sequencer_reset_tb.log"
cat "$BUILD/throw_sequencer_tb.log" "$BUILD/throw_sequencer_reset_tb.log"

# ----------------------------------------------------------------------------
# Completion
# ----------------------------------------------------------------------------

# A bench that stops early prints no closing figures, and one that ran no
# check proves nothing, so both fail the command.
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { value = $3; found++ } END { if (found == 1) print value }' "$2"
}

checks=$(figure checks "$BUILD/throw_sequencer_tb.log")
errors=$(figure errors "$BUILD/throw_sequencer_tb.log")
reset_checks=$(figure reset_checks "$BUILD/throw_sequencer_reset_tb.log")
reset_unknowns=$(figure reset_unknowns "$BUILD/throw_sequencer_reset_tb.log")

for value in "$checks" "$errors" "$reset_checks" "$reset_unknowns"; do
    if ! [[ $value =~ ^[0-9]+$ ]]; then
        echo "sequencer: a bench did not finish; see $BUILD/*.log" >&2
        exit 1
    fi
done
if (( checks == 0 || reset_checks == 0 )); then
    echo "sequencer: a bench ran no checks" >&2
    exit 1
fi
