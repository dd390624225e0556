"""Hand checks of Liberty figures at tt: dls_inv_1's delay, energy, leakage and pin capacitance, and
dls_srlatch_1's set and reset energy."""

import functools
import os
import re
import subprocess
import sys
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path

import liberty_tables as liberty

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from decks import MeasureError, corner_header, named_corner, read_figures, run_deck  # noqa: E402

CELL = "dls_inv_1"
LATCH = "dls_srlatch_1"
CORNER = "tt_025C_0v40"
LIBERTY = ROOT / "lib" / f"dls_{CORNER}.lib"
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / f"{CELL}.spice"
RUNS = ROOT / "build" / "hand_checks"

# input levels of each settled state, as shares of VDD
STATES = {
    CELL: {"low": {"A": 0}, "high": {"A": 1}},
    LATCH: {"reset": {"SET_B": 1, "RESET_B": 0}, "set": {"SET_B": 0, "RESET_B": 1}},
}
# supply ports as the characteriser ties them
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

EPSILON_0 = 8.854e-12
SWEEP_STEP = 1e-3

# measured over hand figure
# cell_rise is about 10 times cell_fall, so a swapped edge lands near 0.1 or 10
DELAY_RATIO = (0.8, 1.25)
# fall_power is 0.27 of the rise's upper hand figure and a halved rise_power 0.32, both under 0.45
ENERGY_RATIO = (0.45, 1.0)
# leakage has no edge to swap, and a factor of 2 is far outside 15%
LEAKAGE_RATIO = (0.85, 1.15)
# rise and fall pin capacitance differ by 0.1%, so only a factor of 2 (0.47 or 1.9) can be caught
PIN_CAP_RATIO = (0.6, 1.25)
# The latch's figure counts the outputs' coupling twice but leaves out gate overlap (about a tenth
# of it) and the falling input's coupling, so it bounds neither way. Set and reset sit at 0.89
# and 0.92, a halved figure at 0.45 and 0.46 and a doubled one at 1.8.
LATCH_ENERGY_RATIO = (0.6, 1.15)
# outputs of a settled state within this share of VDD of their rails
RAIL_BAND = 0.1


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    size: dict


@dataclass
class Netlist:
    ports: list
    devices: list
    capacitors: list

    def nets(self):
        found = set()
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for _, first, second, _ in self.capacitors:
            found |= {first, second}
        return found

    def wiring(self, net, leave_out=()):
        """Extracted capacitance from a net to every other net but those left out, in F."""
        return sum(value for _, first, second, value in self.capacitors
                   if net in (first, second) and not {first, second} & set(leave_out))

    def coupling(self, net, other):
        """Extracted capacitance between two nets, in F."""
        return sum(value for _, first, second, value in self.capacitors if {first, second} == {net, other})


def read_netlist(path, cell):
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing; run make extract first")
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, capacitors, inside = None, [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            missing = {"w", "l", "ad", "as", "pd", "ps"} - size.keys()
            if missing:
                raise MeasureError(f"{path}: {words[0]} has no {', '.join(sorted(missing))}")
            model = words[5].removeprefix("sky130_fd_pr__")
            devices.append(Device(words[0], *words[1:5], model, {key: float(value) for key, value in size.items()}))
        elif inside and words[0][0] in "Cc":
            capacitors.append((words[0], words[1], words[2], float(words[3])))
    if ports is None:
        raise MeasureError(f"{path} has no .subckt {cell}")
    if not devices:
        raise MeasureError(f"{path}: {cell} has no devices")
    return Netlist(ports, devices, capacitors)


def ratio_text(measured, hand, bounds):
    return f"ratio {measured / hand:.3f} (bound {bounds[0]} to {bounds[1]})"


def within(ratio, bounds):
    return bounds[0] <= ratio <= bounds[1]


def figure(figures, name, folder):
    if name not in figures:
        raise MeasureError(f"{folder / 'run.log'}: ngspice printed no {name}")
    return figures[name]


@functools.cache
def corner():
    return named_corner(CORNER)


@functools.cache
def model_lines():
    return corner_header(CORNER)


@functools.cache
def netlist(cell=CELL):
    return read_netlist(EXTRACTED / f"{cell}.spice", cell)


@functools.cache
def library_cell(cell=CELL):
    return liberty.cell(liberty.load(LIBERTY), cell)


def run_spice(name, text):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    return result.stdout, folder


@functools.cache
def bench():
    """dc_inv_1 on the extracted cell."""
    folder = RUNS / "dc_inv_1"
    netlist()
    text = run_deck("dc_inv_1.sp", [model_lines(), f".include {NETLIST.resolve()}"], folder)
    return read_figures(text), folder


def read_columns(path, names):
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no sweep")
    rows = path.read_text().split("\n")
    heading = rows[0].split()
    for name in names:
        if name not in heading:
            raise MeasureError(f"{path} has no column {name}")
    columns = [[] for _ in names]
    for row in rows[1:]:
        if not row.strip():
            continue
        values = [float(word) for word in row.split()]
        for column, name in zip(columns, names):
            column.append(values[heading.index(name)])
    if len(columns[0]) < 3:
        raise MeasureError(f"{path} holds {len(columns[0])} points")
    return columns


@functools.cache
def ion_sweep():
    """Current into Y held at each level from 0 to VDD, input at the rail, as dc_inv_1 takes ion
    at VDD/2: pull-up (A low) and pull-down (A high), both as positive currents."""
    netlist()
    text = f"""ion_sweep: {CELL} ON current into its output held at each level
{model_lines()}
.include {NETLIST.resolve()}
vpwr_up vpwr_up 0 {{vdd}}
vy_up y_up 0 0
xup 0 0 0 vpwr_up vpwr_up y_up {CELL}
vpwr_down vpwr_down 0 {{vdd}}
vy_down y_down 0 0
xdown vpwr_down 0 0 vpwr_down vpwr_down y_down {CELL}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vy_up 0 {corner()['vdd']} {SWEEP_STEP}
wrdata up.txt v(y_up) i(vy_up)
dc vy_down 0 {corner()['vdd']} {SWEEP_STEP}
wrdata down.txt v(y_down) i(vy_down)
.endc
.end
"""
    _, folder = run_spice("ion_sweep", text)
    up = read_columns(folder / "up.txt", ["v(y_up)", "i(vy_up)"])
    down = read_columns(folder / "down.txt", ["v(y_down)", "i(vy_down)"])
    return {"rise": (up[0], up[1]), "fall": (down[0], [-current for current in down[1]])}


@functools.cache
def cell_states(cell=CELL):
    """Every net's level in each of the cell's STATES, and the evaluated model parameters of each
    device. The models are read through ngspice's showmod, which picks the size bin and
    evaluates the corner expressions of libs.tech/combined as signoff's runs do."""
    circuit = netlist(cell)
    states = STATES[cell]
    internal = sorted(circuit.nets() - set(circuit.ports))
    inputs = {pin for levels in states.values() for pin in levels}
    outputs = [port for port in circuit.ports if port not in inputs and port not in SUPPLIES]
    lines = [f"cell_states: {cell} settled in each input state, and its device models", model_lines(),
             f".include {(EXTRACTED / f'{cell}.spice').resolve()}", "vpwr vpwr 0 {vdd}"]
    for state, levels in states.items():
        nodes = [SUPPLIES.get(port, f"{state}_{port}".lower()) for port in circuit.ports]
        for pin, level in levels.items():
            node = f"{state}_{pin}".lower()
            lines.append(f"v{node} {node} 0 {'{vdd}' if level else 0}")
        lines.append(f"x{state} {' '.join(nodes)} {cell}")

    lines += [".control", "set num_threads=1", "op"]
    for state in states:
        for port in outputs:
            name = f"{state}_{port}".lower()
            lines += [f"let {name} = v({name})", f"print {name}"]
        for net in internal:
            name = f"{state}_{net}".lower()
            lines += [f"let {name} = v(x{state}.{net})", f"print {name}"]
    first = next(iter(states))
    for device in circuit.devices:
        lines.append(f"showmod m.x{first}.{device.name.lower()}.msky130_fd_pr__{device.model} : "
                     "toxe epsrox cjs cjd cjsws cjswd")
    lines += [".endc", ".end", ""]
    text, folder = run_spice(f"{cell}_states", "\n".join(lines))
    figures = read_figures(text)

    levels = {}
    for state in states:
        levels[state] = {net: figure(figures, f"{state}_{net}".lower(), folder) for net in outputs + internal}

    parameters, current = {}, None
    for line in text.splitlines():
        found = re.match(rf"^\s*model\s+x{first}\.(\w+):", line)
        if found:
            current = parameters.setdefault(found.group(1).upper(), {})
            continue
        found = re.match(r"^\s*(\w+)\s+([-+0-9.eE]+)\s*$", line)
        if found and current is not None:
            current[found.group(1)] = float(found.group(2))
    for device in circuit.devices:
        for name in ("toxe", "epsrox", "cjs", "cjd", "cjsws", "cjswd"):
            if name not in parameters.get(device.name.upper(), {}):
                raise MeasureError(f"{folder / 'run.log'}: showmod gave no {name} for {device.name}")
    return levels, parameters, internal


def gate_capacitance(device, parameters):
    """W L Cox, with W and L in um as the models' scale takes them."""
    cox = parameters["epsrox"] * EPSILON_0 / parameters["toxe"]
    return device.size["w"] * device.size["l"] * 1e-12 * cox


def junction_capacitance(device, parameters, net):
    """Area times Cj plus perimeter times Cjsw at zero bias, of the device's diffusions on a net."""
    total = 0.0
    if device.drain == net:
        total += device.size["ad"] * 1e-12 * parameters["cjd"] + device.size["pd"] * 1e-6 * parameters["cjswd"]
    if device.source == net:
        total += device.size["as"] * 1e-12 * parameters["cjs"] + device.size["ps"] * 1e-6 * parameters["cjsws"]
    return total


def own_capacitance(cell, parameters, net):
    """Extracted wiring, full W L Cox of the gates and zero-bias junctions on a net, in F."""
    total = cell.wiring(net)
    total += sum(gate_capacitance(device, parameters[device.name]) for device in cell.devices if device.gate == net)
    total += sum(junction_capacitance(device, parameters[device.name], net) for device in cell.devices)
    return total


def moved_capacitance(cell, parameters, before, after, vdd, leave_out):
    """Each inner node's wiring, but to the nets left out, and junctions, times the share of VDD
    that it moves between two states, in F."""
    total = 0.0
    for net in sorted(cell.nets() - set(cell.ports)):
        if net not in before or net not in after:
            raise MeasureError(f"no level of {net} in both states")
        share = abs(after[net] - before[net]) / vdd
        node = cell.wiring(net, leave_out=leave_out)
        node += sum(junction_capacitance(device, parameters[device.name], net) for device in cell.devices)
        total += share * node
    return total


def check_rails(levels, high, low, vdd, state):
    """Raises unless one output sits near VDD and the other near ground."""
    for net in (high, low):
        if net not in levels:
            raise MeasureError(f"{state}: no level of {net}")
    if levels[high] < (1 - RAIL_BAND) * vdd or levels[low] > RAIL_BAND * vdd:
        raise MeasureError(f"{state}: {high} at {levels[high]:.4f} V and {low} at {levels[low]:.4f} V, "
                           f"not at VDD and ground")


def current_at(levels, currents, level):
    """The swept current at a level, on a straight line between sweep points."""
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"the sweep covers {levels[0]} to {levels[-1]} V, not {level} V")
    for index in range(1, len(levels)):
        if levels[index] >= level:
            share = (level - levels[index - 1]) / (levels[index] - levels[index - 1])
            return currents[index - 1] + share * (currents[index] - currents[index - 1])
    return currents[-1]


def time_per_farad(levels, currents, start, stop):
    """The integral of dV/I from start to stop."""
    low, high = sorted((start, stop))
    grid = [low] + [level for level in levels if low < level < high] + [high]
    inverse = []
    for level in grid:
        current = current_at(levels, currents, level)
        if current <= 0:
            raise MeasureError(f"the current at {level:.4f} V is {current:.3g} A, not into the output")
        inverse.append(1.0 / current)
    return sum((grid[index] - grid[index - 1]) * (inverse[index] + inverse[index - 1]) / 2
               for index in range(1, len(grid)))


class HandChecks(unittest.TestCase):
    def test_delay_slope_against_charge_over_current(self):
        vdd = corner()["vdd"]
        figures, folder = bench()
        sweeps = ion_sweep()
        timing = liberty.child(liberty.child(library_cell(), "pin", "Y"), "timing", related_pin="A")

        # slope between the two largest loads at the smallest slew, ns/fF to s/F
        slopes = {}
        for edge in ("fall", "rise"):
            table = liberty.table(timing, f"cell_{edge}")
            row = table.values[0]
            slopes[edge] = 1e6 * (row[-1] - row[-2]) / (table.index_2[-1] - table.index_2[-2])

        # The output gates its own header and footer, so the current at VDD/2 is near the top of
        # its run. We integrate dV/I over the swing instead of taking (VDD/2)/I_on, which
        # comes out about 4 times short on both edges.
        start = {"rise": figure(figures, "vol_pct", folder) * vdd / 100,
                 "fall": figure(figures, "voh_pct", folder) * vdd / 100}
        ion = {"rise": figure(figures, "ion_up", folder), "fall": -figure(figures, "ion_down", folder)}
        hand = {}
        for edge in ("fall", "rise"):
            levels, currents = sweeps[edge]
            swept_ion = current_at(levels, currents, vdd / 2)
            self.assertAlmostEqual(swept_ion / ion[edge], 1.0, delta=0.02,
                                   msg=f"{edge}: the sweep's current at VDD/2 differs from dc_inv_1's")
            hand[edge] = time_per_farad(levels, currents, start[edge], vdd / 2)
            print(f"\ncell_{edge} slope {slopes[edge]:.4g} s/F, hand C dV/I {hand[edge]:.4g} s/F, "
                  f"{ratio_text(slopes[edge], hand[edge], DELAY_RATIO)}; (VDD/2)/I_on {vdd / 2 / ion[edge]:.4g} s/F")

        for edge, other in (("fall", "rise"), ("rise", "fall")):
            with self.subTest(edge=edge):
                self.assertTrue(within(slopes[edge] / hand[edge], DELAY_RATIO),
                                f"cell_{edge}: {ratio_text(slopes[edge], hand[edge], DELAY_RATIO)}")
                self.assertFalse(within(slopes[other] / hand[edge], DELAY_RATIO),
                                 f"the bound would pass cell_{other} for cell_{edge}")

    def test_rise_energy_against_own_capacitance(self):
        vdd = corner()["vdd"]
        cell = netlist()
        levels, parameters, _ = cell_states()
        power = liberty.child(liberty.child(library_cell(), "pin", "Y"), "internal_power", related_pin="A")
        rise = liberty.table(power, "rise_power").values[0][0]
        fall = liberty.table(power, "fall_power").values[0][0]

        # An upper figure: full W L Cox, junctions at zero bias, and the caps from Y to VPWR and
        # VPB, whose charge on a rise partly returns to the same source.
        output = own_capacitance(cell, parameters, "Y")
        output += moved_capacitance(cell, parameters, levels["high"], levels["low"], vdd, leave_out=["Y"])
        hand = output * vdd * vdd * 1e15
        print(f"\nrise_power {rise:.4g} fJ, hand C_self VDD^2 {hand:.4g} fJ (C_self {output * 1e15:.4g} fF), "
              f"{ratio_text(rise, hand, ENERGY_RATIO)}; fall_power {fall:.4g} fJ")
        self.assertTrue(within(rise / hand, ENERGY_RATIO), f"rise_power: {ratio_text(rise, hand, ENERGY_RATIO)}")
        self.assertFalse(within(fall / hand, ENERGY_RATIO), "the bound would pass fall_power for rise_power")

    def test_largest_leakage_against_the_dc_bench(self):
        vdd = corner()["vdd"]
        states = liberty.leakage_states(library_cell())
        when = max(states, key=states.get)
        # pW over V is pA
        measured = states[when] / vdd * 1e3
        figures, folder = bench()
        hand = figure(figures, "ioff_fa", folder)
        print(f"\nleakage_power when {when}: {measured:.4g} fA, dc_inv_1 ioff_fa {hand:.4g} fA, "
              f"{ratio_text(measured, hand, LEAKAGE_RATIO)}")
        self.assertTrue(within(measured / hand, LEAKAGE_RATIO), f"leakage: {ratio_text(measured, hand, LEAKAGE_RATIO)}")

    def test_pin_capacitance_against_gate_area(self):
        cell = netlist()
        _, parameters, _ = cell_states()
        pin = liberty.child(library_cell(), "pin", "A")
        measured = liberty.attribute(pin, "capacitance")

        # Subthreshold gates sit well under W L Cox, while the A to Y wiring and overlap see
        # twice the swing because Y moves the other way before the charge is counted.
        gates = [device for device in cell.devices if device.gate == "A"]
        if not gates:
            raise MeasureError(f"{NETLIST}: no device has its gate on A")
        hand = 1e15 * (cell.wiring("A") + sum(gate_capacitance(device, parameters[device.name]) for device in gates))
        print(f"\npin A capacitance {measured:.4g} fF, hand W L Cox + wiring {hand:.4g} fF, "
              f"{ratio_text(measured, hand, PIN_CAP_RATIO)}")
        self.assertTrue(within(measured / hand, PIN_CAP_RATIO), f"pin A: {ratio_text(measured, hand, PIN_CAP_RATIO)}")


class LatchHandChecks(unittest.TestCase):
    def test_set_and_reset_energy_against_own_capacitance(self):
        vdd = corner()["vdd"]
        cell = netlist(LATCH)
        levels, parameters, _ = cell_states(LATCH)
        # input that falls, rising and falling output, state before and after
        events = (("SET_B", "Q", "Q_N", "reset", "set"), ("RESET_B", "Q_N", "Q", "set", "reset"))
        for pin, rising, falling, before, after in events:
            with self.subTest(pin=pin):
                check_rails(levels[before], falling, rising, vdd, before)
                check_rails(levels[after], rising, falling, vdd, after)
                power = liberty.child(liberty.child(library_cell(LATCH), "pin", rising), "internal_power",
                                      related_pin=pin)
                measured = liberty.table(power, "rise_power").values[0][0]

                # The falling output's own charge drains to ground, so none of it is drawn from
                # the supply. Its caps to VPWR and VPB do draw as it falls, and the rising output's,
                # which give their charge back, stand in for them. The coupling between the two is
                # counted twice, since the rising side's pull-up refills it over 2 VDD.
                output = own_capacitance(cell, parameters, rising) + cell.coupling(rising, falling)
                output += moved_capacitance(cell, parameters, levels[before], levels[after], vdd,
                                            leave_out=[rising])
                hand = output * vdd * vdd * 1e15
                print(f"\n{pin} falling: {rising} rise_power {measured:.4g} fJ, hand C VDD^2 {hand:.4g} fJ "
                      f"(C {output * 1e15:.4g} fF), {ratio_text(measured, hand, LATCH_ENERGY_RATIO)}")
                self.assertTrue(within(measured / hand, LATCH_ENERGY_RATIO),
                                f"{rising} rise_power: {ratio_text(measured, hand, LATCH_ENERGY_RATIO)}")
                self.assertFalse(within(measured / 2 / hand, LATCH_ENERGY_RATIO),
                                 f"the bound would pass half of {rising}'s rise_power")
                self.assertFalse(within(2 * measured / hand, LATCH_ENERGY_RATIO),
                                 f"the bound would pass twice {rising}'s rise_power")

    def test_each_event_only_on_the_output_its_input_drives(self):
        # The two halves are mirrors, so the energy alone cannot tell Q's event from Q_N's.
        for pin, output, other in (("SET_B", "Q", "Q_N"), ("RESET_B", "Q_N", "Q")):
            with self.subTest(pin=pin):
                driven = liberty.children(liberty.child(library_cell(LATCH), "pin", output), "internal_power")
                self.assertEqual([group.attributes.get("related_pin") for group in driven], [pin])
                self.assertEqual([table.kind for table in driven[0].groups], ["rise_power"])
                self.assertEqual(liberty.children(liberty.child(library_cell(LATCH), "pin", other),
                                                  "internal_power", related_pin=pin), [])


SMALL_NETLIST = """* a cut-down latch half
.subckt half SET_B VGND VNB VPB VPWR Q Q_N
X0 Q SET_B set_mid VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.05 ps=0.65 w=0.42 l=0.15
Cw0 Q Q_N 5e-16
Cw1 Q_N Q 1e-16
Cw2 Q VGND 2e-16
Cw3 set_mid VGND 3e-17
.ends half
"""


class CheckInputs(unittest.TestCase):
    def read(self, text, cell="half"):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "half.spice"
            path.write_text(text)
            return read_netlist(path, cell)

    def test_latch_bound_just_past_each_end(self):
        low, high = LATCH_ENERGY_RATIO
        self.assertTrue(within(low, LATCH_ENERGY_RATIO) and within(high, LATCH_ENERGY_RATIO))
        self.assertFalse(within(low * (1 - 1e-6), LATCH_ENERGY_RATIO))
        self.assertFalse(within(high * (1 + 1e-6), LATCH_ENERGY_RATIO))

    def test_rails_just_past_each_band(self):
        vdd = 0.4
        check_rails({"Q": (1 - RAIL_BAND) * vdd, "Q_N": RAIL_BAND * vdd}, "Q", "Q_N", vdd, "set")
        with self.assertRaisesRegex(MeasureError, "not at VDD"):
            check_rails({"Q": (1 - RAIL_BAND) * vdd * (1 - 1e-6), "Q_N": 0.0}, "Q", "Q_N", vdd, "set")
        with self.assertRaisesRegex(MeasureError, "not at VDD"):
            check_rails({"Q": vdd, "Q_N": RAIL_BAND * vdd * (1 + 1e-6)}, "Q", "Q_N", vdd, "set")
        with self.assertRaisesRegex(MeasureError, "not at VDD"):
            check_rails({"Q": 0.0, "Q_N": vdd}, "Q", "Q_N", vdd, "set")

    def test_a_missing_level_raises(self):
        with self.assertRaisesRegex(MeasureError, "no level of Q_N"):
            check_rails({"Q": 0.4}, "Q", "Q_N", 0.4, "set")
        cell = self.read(SMALL_NETLIST)
        with self.assertRaisesRegex(MeasureError, "no level of set_mid"):
            moved_capacitance(cell, {}, {"set_mid": 0.0}, {}, 0.4, leave_out=["Q"])

    def test_coupling_in_either_order(self):
        cell = self.read(SMALL_NETLIST)
        self.assertAlmostEqual(cell.coupling("Q", "Q_N"), 6e-16, delta=1e-22)
        self.assertAlmostEqual(cell.coupling("Q_N", "Q"), 6e-16, delta=1e-22)
        self.assertEqual(cell.coupling("Q", "VPWR"), 0)

    def test_a_missing_netlist_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "missing"):
                read_netlist(Path(folder) / "half.spice", "half")

    def test_a_garbled_netlist_raises(self):
        with self.assertRaisesRegex(MeasureError, "no .subckt dls_srlatch_1"):
            self.read(SMALL_NETLIST, LATCH)
        with self.assertRaisesRegex(MeasureError, "X0 has no ad"):
            self.read(SMALL_NETLIST.replace("ad=0.1 ", ""))


if __name__ == "__main__":
    unittest.main()
