#!/usr/bin/env python3
import tkinter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "pa_core.tcl"

# Sheet resistance (ohm a square) and one via 3 cut (ohm), from the kit's tech LEF
METAL = 0.047
CUT = 3.41

KINDS = {"A": ("VSS", "SOURCE_A"), "B": ("VSS_B", "SOURCE_B"), "R": ("VSS_REP", "REP_SOURCE")}


def layout_numbers():
    """Every set and array set of the drawing script that Tcl can evaluate without Magic."""
    tcl = tkinter.Tcl()
    command = ""
    for line in SCRIPT.read_text().splitlines(keepends=True):
        command += line
        if not tcl.call("info", "complete", command):
            continue
        if command.startswith(("set ", "array set ")):
            try:
                tcl.eval(command)
            except tkinter.TclError:
                pass
        command = ""
    return tcl


def cuts(width):
    """Via 3 cuts across a via drawn over a width of metal, inset by 0.1 um (layout/draw.tcl)."""
    return int((width - 0.2 + 0.08) // 0.4)


class Network:
    def __init__(self):
        self.nodes = {}
        self.branches = []

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def add(self, one, two, ohms):
        self.branches.append((self.node(one), self.node(two), ohms))

    def keyed(self):
        keys = list(self.nodes)
        return [(keys[one], keys[two], ohms) for one, two, ohms in self.branches]

    def solve(self, currents, ground):
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for one, two, ohms in self.branches:
            for a, b in ((one, two), (two, one)):
                matrix[a, a] += 1 / ohms
                matrix[a, b] -= 1 / ohms
        vector = np.zeros(size)
        for key, amps in currents.items():
            vector[self.nodes[key]] += amps
        keep = [k for k in range(size) if k != self.nodes[ground]]
        volts = np.zeros(size)
        volts[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], vector[keep])
        return {key: volts[index] for key, index in self.nodes.items()}


def chain(network, keys, positions, ohms_per_um):
    pairs = sorted(zip(positions, keys))
    for (x0, k0), (x1, k1) in zip(pairs, pairs[1:]):
        network.add(k0, k1, (x1 - x0) * ohms_per_um)


def mean_drop(tcl, net, kind, sinks, unit_ma):
    """Mean voltage (mV) of the kind's units on net above their sinks, each (bus x, share, via cuts or None),
    and the largest currents (mA) where a row strap meets a collector and where a collector meets its bus."""
    get = lambda name: [float(v) for v in tcl.eval(f"set {name}").split()]
    pitch = float(tcl.eval("set cs_pitch"))
    rows = get("cs_rows")
    pattern = [row.split() for row in tcl.splitlist(tcl.eval("set cs_pattern"))]
    s0, s1 = get(f"cs_strap({net})")
    band = float(tcl.eval("set cs_band"))
    w0 = get("cs_lane(source)")[0]
    w1 = get("cs_lane(drain)")[1]
    _, _, bottom, top = get(f"buses({net})")
    collectors = [get(f"collector_left({net})"), get(f"collector_right({net})")]
    bus_band = float(tcl.eval(f"set bus_band({net})"))

    network = Network()
    currents = {}
    lift = (w0 + w1) / 2
    centres = [(c0 + c1) / 2 for c0, c1 in collectors]
    bus_y = top - bus_band / 2
    for i, row in enumerate(pattern):
        y = rows[i] + (s0 + s1) / 2
        units = [(j - 1) * pitch + lift for j, cell in enumerate(row) if cell == kind]
        if not units:
            continue
        for x in units:
            network.add(("unit", i, x), ("strap", i, x), CUT / (cuts(w1 - w0) * cuts(band)))
            currents[("unit", i, x)] = unit_ma * 1e-3
        points = units + centres
        chain(network, [("strap", i, x) for x in points], points, METAL / (s1 - s0))
        for side, (c0, c1) in enumerate(collectors):
            network.add(("strap", i, centres[side]), ("collector", side, y), CUT / (cuts(c1 - c0) * cuts(band)))
    for side, (c0, c1) in enumerate(collectors):
        heights = sorted({key[2] for key in network.nodes if key[:2] == ("collector", side)})
        chain(network, [("collector", side, y) for y in heights + [bus_y]], heights + [bus_y], METAL / (c1 - c0))
        network.add(("collector", side, bus_y), ("bus", centres[side]), CUT / (cuts(c1 - c0) * cuts(bus_band)))
    points = sorted(set(centres + [x for x, share, count in sinks]))
    chain(network, [("bus", x) for x in points], points, METAL / (top - bottom))

    total = sum(currents.values())
    ends = []
    for x, share, count in sinks:
        end = ("bus", x) if count is None else ("lane", x)
        if count:
            network.add(("bus", x), end, CUT / count)
        currents[end] = -total * share
        ends.append((end, share))
    volts = network.solve(currents, ends[0][0])
    units = [volts[key] for key in currents if key[0] == "unit"]
    largest = {}
    for one, two, ohms in network.keyed():
        if one[0] in ("strap", "collector") and two[0] in ("collector", "bus") and one[0] != two[0]:
            largest[one[0]] = max(largest.get(one[0], 0), 1e3 * abs(volts[one] - volts[two]) / ohms)
    return 1e3 * (np.mean(units) - sum(volts[end] * share for end, share in ends)), largest


def cascode_sinks(tcl, kind):
    """Source lanes of the kind's cascode columns, each taking its share of the current."""
    x0 = float(tcl.eval("set cas_x0"))
    pitch = float(tcl.eval("set cas_pitch"))
    rows = int(tcl.eval("set cas_rows"))
    pattern = tcl.eval("set cas_pattern").split()
    lane = [float(v) for v in tcl.eval("set cas_lane(source)").split()]
    net = KINDS[kind][1]
    _, _, bottom, top = [float(v) for v in tcl.eval(f"set buses({net})").split()]
    units = {}
    for j, cell in enumerate(pattern):
        if cell == kind:
            # the outer replica columns are one unit short
            units[x0 + j * pitch + sum(lane) / 2] = rows - (cell == "R" and j in (0, len(pattern) - 1))
    count = cuts(lane[1] - lane[0]) * cuts(top - bottom)
    return [(x, n / sum(units.values()), count) for x, n in units.items()]


def main():
    tcl = layout_numbers()
    print("Mean drop from the units (mV), 0.8 mA a unit   A       B       R    A - R")
    largest = {}
    for title, pick in (("sources to their port", 0), ("drains to the cascode lanes", 1)):
        for step, off in (("high step", ""), ("low step, B off", "B")):
            drops = {}
            for kind, nets in KINDS.items():
                net = nets[pick]
                if pick == 0:
                    sinks = [(float(tcl.eval(f"lindex $buses({net}) 0")), 1.0, None)]
                else:
                    sinks = cascode_sinks(tcl, kind)
                drops[kind] = mean_drop(tcl, net, kind, sinks, 0.0 if kind == off else 0.8)[0]
                if not off:
                    # a main unit carries 2.56 mA at the largest input (doc/layout.rst), a replica unit its DC
                    largest[net] = mean_drop(tcl, net, kind, sinks, 0.8 if kind == "R" else 2.56)[1]
            print(f"{title + ', ' + step:46s} {drops['A']:6.3f}  {drops['B']:6.3f}  {drops['R']:6.3f}  "
                  f"{drops['A'] - drops['R']:6.3f}")
    print("Largest current at the largest input (mA)   strap end   collector")
    for net, amps in largest.items():
        print(f"  {net:42s} {amps['strap']:6.2f}     {amps['collector']:6.2f}")


if __name__ == "__main__":
    main()
