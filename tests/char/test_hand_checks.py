"""Hand checks of dls_inv_1's Liberty figures at tt: delay, energy, leakage and pin capacitance."""

import functools
import os
import re
import subprocess
import sys
import unittest
from dataclasses import dataclass
from pathlib import Path

import liberty_tables as liberty

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from decks import MeasureError, corners, header, pdk_root, read_figures, run_deck, spice_options  # noqa: E402

CELL = "dls_inv_1"
CORNER = "tt_025C_0v40"
LIBERTY = ROOT / "lib" / f"dls_{CORNER}.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "hand_checks"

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
    found = [each for each in corners(ROOT / "signoff" / "dls.limits.toml") if each["name"] == CORNER]
    if not found:
        raise MeasureError(f"signoff/dls.limits.toml has no corner {CORNER}")
    return found[0]


@functools.cache
def model_lines():
    return header(corner(), spice_options(ROOT / "signoff" / "dls.toml"), pdk_root())


@functools.cache
def netlist():
    return read_netlist(NETLIST, CELL)


@functools.cache
def library_cell():
    return liberty.cell(liberty.load(LIBERTY), CELL)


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
def cell_states():
    """Every net's level with A low and with A high, and the evaluated model parameters of each
    device. The models are read through ngspice's showmod, which picks the size bin and
    evaluates the corner expressions of libs.tech/combined as signoff's runs do."""
    cell = netlist()
    internal = sorted(cell.nets() - set(cell.ports))
    lines = [f"cell_states: {CELL} settled in both input states, and its device models", model_lines(),
             f".include {NETLIST.resolve()}", "vpwr vpwr 0 {vdd}",
             "va_low a_low 0 0", f"xlow a_low 0 0 vpwr vpwr y_low {CELL}",
             "va_high a_high 0 {vdd}", f"xhigh a_high 0 0 vpwr vpwr y_high {CELL}",
             ".control", "set num_threads=1", "op"]
    for state in ("low", "high"):
        lines += [f"let {state}_y = v(y_{state})", f"print {state}_y"]
        for net in internal:
            lines += [f"let {state}_{net} = v(x{state}.{net})", f"print {state}_{net}"]
    for device in cell.devices:
        lines.append(f"showmod m.xlow.{device.name.lower()}.msky130_fd_pr__{device.model} : "
                     "toxe epsrox cjs cjd cjsws cjswd")
    lines += [".endc", ".end", ""]
    text, folder = run_spice("cell_states", "\n".join(lines))
    figures = read_figures(text)

    levels = {"low": {"Y": figure(figures, "low_y", folder)}, "high": {"Y": figure(figures, "high_y", folder)}}
    for state in ("low", "high"):
        for net in internal:
            levels[state][net] = figure(figures, f"{state}_{net}", folder)

    parameters, current = {}, None
    for line in text.splitlines():
        found = re.match(r"^\s*model\s+xlow\.(\w+):", line)
        if found:
            current = parameters.setdefault(found.group(1).upper(), {})
            continue
        found = re.match(r"^\s*(\w+)\s+([-+0-9.eE]+)\s*$", line)
        if found and current is not None:
            current[found.group(1)] = float(found.group(2))
    for device in cell.devices:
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
        levels, parameters, internal = cell_states()
        power = liberty.child(liberty.child(library_cell(), "pin", "Y"), "internal_power", related_pin="A")
        rise = liberty.table(power, "rise_power").values[0][0]
        fall = liberty.table(power, "fall_power").values[0][0]

        # An upper figure: full W L Cox, junctions at zero bias, and the caps from Y to VPWR and
        # VPB, whose charge on a rise partly returns to the same source.
        output = cell.wiring("Y")
        output += sum(gate_capacitance(device, parameters[device.name]) for device in cell.devices if device.gate == "Y")
        output += sum(junction_capacitance(device, parameters[device.name], "Y") for device in cell.devices)

        # internal nodes by the share of the supply they move from A high to A low
        for net in internal:
            share = abs(levels["low"][net] - levels["high"][net]) / vdd
            node = cell.wiring(net, leave_out=["Y"])
            node += sum(junction_capacitance(device, parameters[device.name], net) for device in cell.devices)
            output += share * node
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


if __name__ == "__main__":
    unittest.main()
