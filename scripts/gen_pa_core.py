#!/usr/bin/env python3
"""Write xschem/pa_core.sch, the output stage with its replica, one instance a drawn unit."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem_parts import GridSheet  # noqa: E402

HALF_UNITS = 10
REPLICA_UNITS = 20
CS_UNIT = (50, 0.15, 10)
CASCODE_UNIT = (100, 0.5, 10)
HALF_CASCODES = 15
REPLICA_CASCODES = 38

pins = [("ipin", "IN"), ("ipin", "VG"), ("ipin", "VCAS"), ("ipin", "VCAS_B"), ("ipin", "VCAS_REP"), ("ipin", "PW"),
        ("opin", "OUT"), ("opin", "REP"), ("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VSS_REP")]
sheet = GridSheet("gen_pa_core.py", pins, columns=10)

# coupling and bias feeds
sheet.mim("IN", "GATE", 22.5, 4, "RF coupling, 2 x 2 units, several times the CS gate capacitance")
sheet.res("VG", "GATE", None, 5.5, "gate bias feed, 2.6 kohm, tau under 20 ns", symbol="res_high_po_0p69")
sheet.res("VCAS", "CAS_GATE", None, 0.7, "damps each cascode gate feed", symbol="res_high_po_1p41")
sheet.res("VCAS_B", "CAS_GATE_B", None, 0.7, symbol="res_high_po_1p41")
sheet.res("VCAS_REP", "REP_CAS_GATE", None, 0.7, symbol="res_high_po_1p41")
sheet.mim("CAS_BYPASS", "VSS", 27, 4, "RF ground for half A's cascode gates, 2 x 2 units, several times their Cgs")
sheet.mim("CAS_BYPASS_B", "VSS", 27, 4, "half B's own, so that it can be switched apart")
sheet.metal_res("CAS_GATE", "CAS_BYPASS", "m2", 1, 40,
                "5 ohm in each half's bypass keeps the bare core's mu above 1 out of band, for 0.6 dB of OP1dB at ss")
sheet.metal_res("CAS_GATE_B", "CAS_BYPASS_B", "m2", 1, 40)
sheet.mim("REP_CAS_GATE", "VSS", 27, 2, "replica cascode gates, which carry no RF")
sheet.mim("PW", "VSS", 26, 6, "p-well RF bypass, 3 x 2 units, part of the buffer load")

# common-source units in the p-well, halves A and B and the replica
for half in ("SOURCE_A", "SOURCE_B"):
    for i in range(HALF_UNITS):
        sheet.mos("nfet_01v8", half, "GATE", "VSS", "PW", CS_UNIT,
                  "CS unit: 20 give 1000 um, 16 mA at mid-code with gm held up to OP1dB" if half == "SOURCE_A" and i == 0 else "")
for i in range(REPLICA_UNITS):
    sheet.mos("nfet_01v8", "REP_SOURCE", "VG", "VSS_REP", "PW", CS_UNIT,
              "replica unit: 20, the main width, since 1:2 left the ratio row at its limit" if i == 0 else "")

# thick-oxide cascodes in the substrate p-well
for half, gate in (("SOURCE_A", "CAS_GATE"), ("SOURCE_B", "CAS_GATE_B")):
    for i in range(HALF_CASCODES):
        sheet.mos("nfet_g5v0d10v5", "OUT", gate, half, "VSS", CASCODE_UNIT,
                  "cascode unit: 30 keep VGS low and the CS drain quiet at the current peak" if gate == "CAS_GATE" and i == 0 else "")
for i in range(REPLICA_CASCODES):
    sheet.mos("nfet_g5v0d10v5", "REP", "REP_CAS_GATE", "REP_SOURCE", "VSS", CASCODE_UNIT,
              "replica cascode: 38 units, not 30, so its lower VGS offsets the 0.5 V lower drain" if i == 0 else "")

sheet.write(Path(__file__).resolve().parent.parent / "xschem" / "pa_core.sch")
