#!/usr/bin/env python3
"""Write xschem/trim_comparator.sch, the trim comparator and its two sense resistors."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem_parts import GridSheet  # noqa: E402
P = dict(
    unit_l=8.55,
    load_l=107.3,
    bias=(20, 1, 2), tail1=(20, 1, 2), tail2=(20, 1, 2),
    pair1=(10, 2, 1), pair2=(4, 0.5, 1),
    pdiode=(4, 1, 1), ndiode=(2, 2, 1),
    invn=(1, 0.15, 1), invp=(2, 0.15, 1),
)

pins = [("ipin", "REP"), ("ipin", "ICMP"), ("ipin", "ICOMP"), ("opin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")]
sheet = GridSheet("gen_trim_comparator.py", pins, columns=6)

# sense resistors, one unit, R_ref / R_rep = 162
unit = dict(w=None, l=P["unit_l"], symbol="res_high_po_5p73")
nodes = ["VDD"] + [f"REF{i}" for i in range(1, 9)] + ["ICMP"]
for i in range(9):
    text = "unit: 5.73 um for 0.45 mA a string, 557 ohm at tt" if i == 0 else "R_ref, nine units in series"
    sheet.res(nodes[i], nodes[i + 1], text=text, **unit)
for i in range(1, 37):
    sheet.res("VDD", f"REP{i}", text="R_rep, 36 strings of two units", **unit)
    sheet.res(f"REP{i}", "REP", text="R_rep, 36 strings of two units", **unit)

# bias
sheet.mos("nfet_01v8", "ICOMP", "ICOMP", "VSS", "VSS", P["bias"], "takes the 20 uA ICOMP bias, low VGS")
sheet.mos("nfet_01v8", "TAIL1", "ICOMP", "VSS", "VSS", P["tail1"], "first tail: wide, so 0.2 V saturates it")
sheet.mos("nfet_01v8", "TAIL2", "ICOMP", "VSS", "VSS", P["tail2"], "second tail, same 20 uA copy")

# first stage, resistor loads
for gate, drain in [("REP", "FIRSTA"), ("REP", "FIRSTA"), ("ICMP", "FIRSTB"), ("ICMP", "FIRSTB")]:
    sheet.mos("nfet_01v8", drain, gate, "TAIL1", "VSS", P["pair1"], "input pair: two units a side, drawn ABBA")
load = dict(w=None, l=P["load_l"], symbol="res_high_po_0p69")
sheet.res("VDD", "FIRSTA", text="0.69 um kit width, 51 kohm: 0.5 V drop, first stage gain near 9", **load)
sheet.res("VDD", "FIRSTB", text="0.69 um kit width, 51 kohm: 0.5 V drop, first stage gain near 9", **load)

# second stage, mirrors to one output
sheet.mos("nfet_01v8", "MIRA", "FIRSTA", "TAIL2", "VSS", P["pair2"], "small: first stage divides its offset")
sheet.mos("nfet_01v8", "MIRB", "FIRSTB", "TAIL2", "VSS", P["pair2"], "small: first stage divides its offset")
sheet.mos("pfet_01v8_lvt", "MIRA", "MIRA", "VDD", "VDD", P["pdiode"], "low VGS keeps the second pair saturated")
sheet.mos("pfet_01v8_lvt", "MIRB", "MIRB", "VDD", "VDD", P["pdiode"], "low VGS keeps the second pair saturated")
sheet.mos("pfet_01v8_lvt", "DECIDE", "MIRA", "VDD", "VDD", P["pdiode"], "1:1 copy sources the output")
sheet.mos("pfet_01v8_lvt", "SINK", "MIRB", "VDD", "VDD", P["pdiode"], "1:1 copy into the NMOS mirror")
sheet.mos("nfet_01v8", "SINK", "SINK", "VSS", "VSS", P["ndiode"], "long L for matching")
sheet.mos("nfet_01v8", "DECIDE", "SINK", "VSS", "VSS", P["ndiode"], "1:1 copy sinks the output")

# output inverter
sheet.mos("nfet_01v8", "OUT", "DECIDE", "VSS", "VSS", P["invn"], "drives one buf_2 input")
sheet.mos("pfet_01v8", "OUT", "DECIDE", "VDD", "VDD", P["invp"], "drives one buf_2 input")

sheet.write(Path(__file__).resolve().parent.parent / "xschem" / "trim_comparator.sch")
