#!/usr/bin/env bash
# Usage: model.sh [high|low|twotone]
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
step=${1:-high}
case $step in
    high|twotone) gain_lo=0 ;;
    low) gain_lo=$SIGNOFF_VDD ;;
    *) echo "model: no step '$step' (high, low or twotone)" >&2; exit 1 ;;
esac

# DECKS
# ngspice substitutes nothing in included files, so the top cell and the harness are copied with
# the project's path written in, and each deck includes those copies. The low step holds GAIN_LO
# high from the start; the latch passes it at DONE.
sed "s|\$ROOT|$root|g" spice/cumbodytrim.spice > "$run/cumbodytrim.spice"
sed "s|\$ROOT|$root|g" benches/harness.inc > "$run/harness.inc"
write_deck() {
    local source=$1 deck=$2 title=$3
    {
        echo "$title at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".option reltol=1e-3 method=gear"
        echo ".include $SIGNOFF_NETLIST"
        sed -e '1d' \
            -e "s|^\.include \$ROOT/spice/cumbodytrim.spice|.include $run/cumbodytrim.spice|" \
            -e "s|^\.include \$ROOT/benches/harness.inc|.include $run/harness.inc|" \
            -e "s|^\.control\$|.control\nalter vgain dc = $gain_lo|" \
            "$source"
    } > "$run/$deck"
    if grep -q '\$ROOT' "$run/$deck" "$run/cumbodytrim.spice" "$run/harness.inc"; then
        echo "model: a \$ROOT path is left in $deck" >&2
        exit 1
    fi
}
simulate() {
    local deck=$1 log=${1%.sp}.log
    (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || { tail -20 "$run/$log" >&2; echo "model: ngspice failed on $deck" >&2; exit 1; }
    if grep -q -i -E "^error|simulation interrupted|no simulations run" "$run/$log"; then
        grep -i -E "^error|simulation interrupted|no simulations run" "$run/$log" >&2
        exit 1
    fi
    code=$(sed -n 's/^code *= *\([0-9.e+-]*\).*/\1/p' "$run/$log" | tail -1)
    [ -n "$code" ] || { echo "model: $deck printed no trim code" >&2; exit 1; }
    echo "code = $code"
}

# TRANSISTORS
write_deck benches/compression.sp tone.sp "cumbodytrim tone sweep for the model"
simulate tone.sp
if [ "$step" = low ]; then
    (cd "$run" && python3 "$root/measure/compression.py" --stress cs_vds cs_vgs cs_vgd cas_vds cas_vgd cas_vgs)
fi

# MODEL
(cd "$run" && python3 "$root/measure/model.py") | tee "$run/model_figures.txt"

# TWO TONES
# Each tone carries half the model's average OFDM input, so the two-tone sits at the ACPR's drive.
if [ "$step" = twotone ]; then
    drive=$(sed -n 's/^pin_avg_dbm = \([0-9.e+-]*\)$/\1/p' "$run/model_figures.txt")
    [ -n "$drive" ] || { echo "model: no pin_avg_dbm to set the two tones" >&2; exit 1; }
    tone=$(python3 -c "import math; print(f'{math.sqrt(8 * 50 * 1e-3 * 10 ** (($drive - 3.0103) / 10)):.6g}')")
    write_deck benches/twotone.sp twotone.sp "cumbodytrim two tones"
    sed -i "s|^\.param tone=.*|.param tone=$tone|" "$run/twotone.sp"
    simulate twotone.sp
    (cd "$run" && python3 "$root/measure/twotone.py" --table model_table.txt)
fi
