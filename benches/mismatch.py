"""Every input of one DLS cell under the kit's mismatch models: a slow forced sweep and stepped edges."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The output is forced along a slow ramp from its old rail to the Liberty's upper slew
# threshold of the way to its new one, a quasi-static sweep: the ramp's own charging current
# into a few fF is under 0.02 fA. Edges are judged a hundred time units after the input
# steps, a unit being dls_inv_1's rise delay at the middle of the corner's Liberty table.
# Every step of an input or a forcing source takes 1 ms, and every ramp and edge starts
# after a hold of ten units.
SWEEP_SHARE = 0.8
SWEEP_UNITS = 300
WINDOW_UNITS = 100
HOLD_UNITS = 10
STEP_S = 1e-3
MAX_STEP_UNITS = 5

# forcing switch while the output is swept, and while it is free
CLOSED_OHM = 1e6
OPEN_OHM = 1e24

LOAD_CELL = "dls_inv_1"


class BenchError(Exception):
    pass


@dataclass
class GateCase:
    """Toggled inputs switch together, the others hold the level that lets them through."""

    name: str
    toggled: list
    held: dict = field(default_factory=dict)


GATES = {
    "dls_inv_1": [GateCase("a", ["A"])],
    "dls_nand2_1": [GateCase("a", ["A"], {"B": "vpwr"}), GateCase("b", ["B"], {"A": "vpwr"})],
    "dls_nor2_1": [GateCase("a", ["A"], {"B": "0"}), GateCase("b", ["B"], {"A": "0"}),
                   GateCase("ab", ["A", "B"])],
}
LATCHES = {"dls_srlatch_1"}


def subckt_ports(netlist_text, cell):
    found = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", netlist_text, re.M | re.I)
    if found is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return found.group(1).split()


def time_unit(liberty_text):
    """dls_inv_1's rise delay at the middle entry of its table, in seconds."""
    unit = re.search(r"^\s*time_unit\s*:\s*\"?1ns\"?\s*;", liberty_text, re.M)
    if unit is None:
        raise BenchError("the Liberty's time_unit is not 1ns")
    cell = re.search(r"\bcell\s*\(\s*\"?" + LOAD_CELL + r"\"?\s*\)", liberty_text)
    if cell is None:
        raise BenchError(f"the Liberty has no cell {LOAD_CELL}")
    table = re.search(r"\bcell_rise\s*\([^)]*\)\s*\{(.*?)\}", liberty_text[cell.end():], re.S)
    if table is None:
        raise BenchError(f"the Liberty's {LOAD_CELL} has no cell_rise table")
    body = table.group(1)
    axes = []
    for index in ("index_1", "index_2"):
        found = re.search(index + r"\s*\(\s*\"([^\"]*)\"\s*\)", body)
        if found is None:
            raise BenchError(f"the cell_rise table of {LOAD_CELL} has no {index}")
        axes.append(len(found.group(1).split(",")))
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if values is None:
        raise BenchError(f"the cell_rise table of {LOAD_CELL} has no values")
    rows = re.findall(r"\"([^\"]*)\"", values.group(1))
    if len(rows) != axes[0]:
        raise BenchError(f"the cell_rise table of {LOAD_CELL} has {len(rows)} rows for {axes[0]} slews")
    row = rows[(axes[0] - 1) // 2].split(",")
    if len(row) != axes[1]:
        raise BenchError(f"a cell_rise row of {LOAD_CELL} has {len(row)} entries for {axes[1]} loads")
    try:
        delay_ns = float(row[(axes[1] - 1) // 2])
    except ValueError:
        raise BenchError(f"the middle cell_rise entry of {LOAD_CELL} is not a number") from None
    if not delay_ns > 0:
        raise BenchError(f"the middle cell_rise entry of {LOAD_CELL} is {delay_ns} ns")
    return delay_ns * 1e-9


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{cell} has ports that the bench does not drive: {' '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def supplies():
    return {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


class Timeline:
    """Piecewise-linear sources along one transient, and the times that the bench reads."""

    def __init__(self, unit, levels):
        self.unit = unit
        self.now = 0.0
        self.points = {name: [(0.0, level)] for name, level in levels.items()}
        self.marks = {}

    def hold(self, units):
        self.now += units * self.unit

    def step(self, name, level):
        self.ramp(name, level, STEP_S)

    def ramp(self, name, level, seconds):
        points = self.points[name]
        points.append((self.now, points[-1][1]))
        points.append((self.now + seconds, level))

    def mark(self, name):
        self.marks[name] = self.now

    def pwl(self, name):
        return " ".join(f"{time:.9g} {level}" for time, level in self.points[name])


def forcing(node):
    """A switch and meter from the output to its forcing source."""
    return [f"s_{node} {node} m_{node} ctl 0 forcing", f"vm_{node} m_{node} f_{node} 0"]


def load(node, ports):
    connections = {"A": node, "Y": f"l_{node}", "VGND": "0", "VNB": "0", "VPB": "vload", "VPWR": "vload"}
    return instance(f"xload_{node}", LOAD_CELL, ports, connections)


def sweep_up(timeline, node):
    timeline.hold(HOLD_UNITS)
    start = timeline.now
    timeline.ramp(f"f_{node}", f"{{{SWEEP_SHARE}*vdd}}", SWEEP_UNITS * timeline.unit)
    timeline.hold(SWEEP_UNITS)
    return start, timeline.now


def sweep_down(timeline, node):
    timeline.hold(HOLD_UNITS)
    start = timeline.now
    timeline.ramp(f"f_{node}", f"{{{1 - SWEEP_SHARE:.3g}*vdd}}", SWEEP_UNITS * timeline.unit)
    timeline.hold(SWEEP_UNITS)
    return start, timeline.now


def release(timeline):
    """Opens every forcing switch and powers the loads."""
    timeline.step("ctl", "0")
    timeline.step("vload", "{vdd}")


def deck(title, header, netlists, timeline, circuit, measures, printed):
    sources = [f"v{name} {name} 0 pwl({timeline.pwl(name)})" for name in timeline.points]
    lines = [title, f".include {header}", *[f".include {path}" for path in netlists],
             f".model forcing sw vt=0.5 vh=0.2 ron={CLOSED_OHM:g} roff={OPEN_OHM:g}",
             "vpwr vpwr 0 {vdd}", *sources, *circuit,
             ".control", "set num_threads=1",
             "* an operating point that ngspice finds by a transient runs for 100 s, not 10 us",
             "optran 1 1 1 10m 100 0",
             f"tran {MAX_STEP_UNITS * timeline.unit:.6g} {timeline.now:.9g} 0 {MAX_STEP_UNITS * timeline.unit:.6g}",
             *measures, "let volts = v(vpwr)[0]", f"print volts {' '.join(printed)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driven(figure, node, window, sign):
    """The worst current that the cell drives towards the new rail along one sweep, in fA."""
    start, end = window
    if sign > 0:
        return [f"meas tran {figure}_a min i(vm_{node}) from={start:.9g} to={end:.9g}",
                f"let {figure} = 1e15*{figure}_a"]
    return [f"meas tran {figure}_a max i(vm_{node}) from={start:.9g} to={end:.9g}",
            f"let {figure} = -1e15*{figure}_a"]


def level(figure, node, time):
    return [f"meas tran {figure} find v({node}) at={time:.9g}"]


def gate_deck(cell, case, ports, load_ports, header, netlists, unit):
    connections = supplies()
    connections.update({pin: "in" for pin in case.toggled})
    connections.update(case.held)
    connections["Y"] = "y"
    timeline = Timeline(unit, {"in": "0", "f_y": "0", "ctl": "1", "vload": "0"})

    # input low, Y forced up; input high, Y forced down
    rise = sweep_up(timeline, "y")
    timeline.step("in", "{vdd}")
    timeline.step("f_y", "{vdd}")
    fall = sweep_down(timeline, "y")

    # Y free and loaded: input low, then high
    release(timeline)
    timeline.hold(HOLD_UNITS)
    timeline.step("in", "0")
    timeline.hold(WINDOW_UNITS)
    timeline.mark("high")
    timeline.step("in", "{vdd}")
    timeline.hold(WINDOW_UNITS)
    timeline.mark("low")

    circuit = [instance("xdut", cell, ports, connections), load("y", load_ports), *forcing("y")]
    measures = [*driven("rise_fa", "y", rise, +1), *driven("fall_fa", "y", fall, -1),
                *level("high", "y", timeline.marks["high"]), *level("low", "y", timeline.marks["low"])]
    return deck(f"mismatch: {cell} input {case.name}", header, netlists, timeline, circuit, measures,
                ["rise_fa", "fall_fa", "high", "low"])


def latch_deck(cell, ports, load_ports, header, netlists, unit):
    connections = {**supplies(), "SET_B": "set_b", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n"}
    timeline = Timeline(unit, {"set_b": "0", "reset_b": "{vdd}", "f_q": "0", "f_q_n": "{vdd}",
                               "ctl": "1", "vload": "0"})

    # SET_B low: Q forced up with Q_N high, then Q_N forced down with Q high
    set_rise = sweep_up(timeline, "q")
    timeline.step("f_q", "{vdd}")
    set_fall = sweep_down(timeline, "q_n")

    # RESET_B low, the other input raised a hold before: Q_N forced up with Q high, then Q
    # forced down with Q_N high
    timeline.step("f_q_n", "0")
    timeline.step("set_b", "{vdd}")
    timeline.hold(HOLD_UNITS)
    timeline.step("reset_b", "0")
    reset_rise = sweep_up(timeline, "q_n")
    timeline.step("f_q_n", "{vdd}")
    reset_fall = sweep_down(timeline, "q")

    # outputs free and loaded from the reset state: set, then reset
    release(timeline)
    timeline.hold(HOLD_UNITS)
    timeline.step("reset_b", "{vdd}")
    timeline.hold(HOLD_UNITS)
    timeline.step("set_b", "0")
    timeline.hold(WINDOW_UNITS)
    timeline.mark("set")
    timeline.step("set_b", "{vdd}")
    timeline.hold(HOLD_UNITS)
    timeline.step("reset_b", "0")
    timeline.hold(WINDOW_UNITS)
    timeline.mark("reset")

    circuit = [instance("xdut", cell, ports, connections), load("q", load_ports), load("q_n", load_ports),
               *forcing("q"), *forcing("q_n")]
    measures = [*driven("set_b_rise_fa", "q", set_rise, +1), *driven("set_b_fall_fa", "q_n", set_fall, -1),
                *driven("reset_b_rise_fa", "q_n", reset_rise, +1), *driven("reset_b_fall_fa", "q", reset_fall, -1),
                *level("set_q", "q", timeline.marks["set"]), *level("set_q_n", "q_n", timeline.marks["set"]),
                *level("reset_q", "q", timeline.marks["reset"]), *level("reset_q_n", "q_n", timeline.marks["reset"])]
    return deck(f"mismatch: {cell} set and reset", header, netlists, timeline, circuit, measures,
                ["set_b_rise_fa", "set_b_fall_fa", "reset_b_rise_fa", "reset_b_fall_fa",
                 "set_q", "set_q_n", "reset_q", "reset_q_n"])


def read_printed(text, names):
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1) in names:
            try:
                value = float(found.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"ngspice printed {found.group(1)} = {found.group(2)}")
            values[found.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def judge_gate(values):
    """Worst drive towards the new rail in fA, and 1 where any sweep or edge failed."""
    half = values["volts"] / 2
    drive = min(values["rise_fa"], values["fall_fa"])
    failed = drive <= 0 or values["high"] <= half or values["low"] >= half
    return drive, int(failed)


def judge_latch(values):
    """The same for each input: its two sweeps and its edge."""
    half = values["volts"] / 2
    set_drive = min(values["set_b_rise_fa"], values["set_b_fall_fa"])
    set_failed = set_drive <= 0 or values["set_q"] <= half or values["set_q_n"] >= half
    reset_drive = min(values["reset_b_rise_fa"], values["reset_b_fall_fa"])
    reset_failed = reset_drive <= 0 or values["reset_q"] >= half or values["reset_q_n"] <= half
    return {"set_b": (set_drive, int(set_failed)), "reset_b": (reset_drive, int(reset_failed))}


def run_ngspice(deck, folder, stem):
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{path}: {errors[0]}")
    return result.stdout


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    return path


def measure(cell, load_netlist, liberty):
    header = existing(environment("SIGNOFF_HEADER"), "the header")
    netlist = existing(environment("SIGNOFF_NETLIST"), "the netlist")
    folder = Path(environment("SIGNOFF_DIR"))
    netlist_text = netlist.read_text()
    ports = subckt_ports(netlist_text, cell)
    netlists = [netlist]
    if cell == LOAD_CELL:
        load_ports = ports
    else:
        load_path = existing(load_netlist, "the load's netlist")
        load_ports = subckt_ports(load_path.read_text(), LOAD_CELL)
        netlists.append(load_path)
    unit = time_unit(existing(liberty, "the Liberty").read_text())

    results = {}
    if cell in GATES:
        for case in GATES[cell]:
            deck = gate_deck(cell, case, ports, load_ports, header, netlists, unit)
            values = read_printed(run_ngspice(deck, folder, case.name),
                                  ["rise_fa", "fall_fa", "volts", "high", "low"])
            results[case.name] = judge_gate(values)
    elif cell in LATCHES:
        names = ["set_b_rise_fa", "set_b_fall_fa", "reset_b_rise_fa", "reset_b_fall_fa", "volts",
                 "set_q", "set_q_n", "reset_q", "reset_q_n"]
        values = read_printed(run_ngspice(latch_deck(cell, ports, load_ports, header, netlists, unit),
                                          folder, "latch"), names)
        results = judge_latch(values)
    else:
        raise BenchError(f"no cases for {cell}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--load", default=str(ROOT / "build" / "extracted" / f"{LOAD_CELL}.spice"),
                        help="netlist of the dls_inv_1 load")
    parser.add_argument("--liberty", help="Liberty of the corner, by default lib/dls_CORNER.lib")
    args = parser.parse_args(argv)
    try:
        liberty = args.liberty or ROOT / "lib" / f"dls_{environment('SIGNOFF_CORNER')}.lib"
        results = measure(args.cell, args.load, liberty)
    except BenchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for name, (drive, failed) in results.items():
        print(f"{name}_drive_fa = {drive:.6g}")
        print(f"{name}_fails = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
