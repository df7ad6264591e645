#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"

# DECK
# ngspice substitutes nothing in included files, so the top cell and the harness are copied with
# the project's path written in, and the deck includes those copies.
sed "s|\$ROOT|$root|g" spice/cumbodytrim.spice > "$run/cumbodytrim.spice"
sed "s|\$ROOT|$root|g" benches/harness.inc > "$run/harness.inc"
{
    echo "cumbodytrim tone sweep for the model at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".option reltol=1e-3 method=gear"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' \
        -e "s|^\.include \$ROOT/spice/cumbodytrim.spice|.include $run/cumbodytrim.spice|" \
        -e "s|^\.include \$ROOT/benches/harness.inc|.include $run/harness.inc|" \
        benches/compression.sp
} > "$run/tone.sp"
if grep -q '\$ROOT' "$run/tone.sp" "$run/cumbodytrim.spice" "$run/harness.inc"; then
    echo "model: a \$ROOT path is left in the deck" >&2
    exit 1
fi

# TRANSISTORS
(cd "$run" && ngspice -b tone.sp > tone.log 2>&1) || { tail -20 "$run/tone.log" >&2; echo "model: ngspice failed" >&2; exit 1; }
if grep -q -i -E "^error|simulation interrupted|no simulations run" "$run/tone.log"; then
    grep -i -E "^error|simulation interrupted|no simulations run" "$run/tone.log" >&2
    exit 1
fi
code=$(sed -n 's/^code *= *\([0-9.e+-]*\).*/\1/p' "$run/tone.log" | tail -1)
[ -n "$code" ] || { echo "model: the deck printed no trim code" >&2; exit 1; }
echo "code = $code"

# MODEL
cd "$run"
python3 "$root/measure/model.py"
