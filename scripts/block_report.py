#!/usr/bin/env python3
"""reports/block.md from the ORFS logs of `make block` and OpenROAD's pin access."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts/openroad"))
import access  # noqa: E402

LOGS = "logs/sky130hd/dls_block/base"
RESULTS = "results/sky130hd/dls_block/base"
STAGES = [
    "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
    "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
    "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_merge", "6_report",
]
REFERENCE = "sky130_fd_sc_hd__inv_1"
BUDGET_SECONDS = 600
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


class Garbled(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Garbled(f"{path}: {error.strerror}") from None


def elapsed(text, name):
    """Wall seconds of GNU time's line in an ORFS log."""
    found = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec", text)
    if len(found) != 1:
        raise Garbled(f"{name}: {len(found)} elapsed times, not one")
    hours, minutes, seconds = found[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def stage_times(logs):
    return [(stage, elapsed(read(Path(logs) / f"{stage}.log"), stage)) for stage in STAGES]


def slowest(times):
    return max(times, key=lambda entry: entry[1])


def route_iterations(text):
    """(iteration, violations) for each iteration of detailed_route, optimization or guides tiles, in order."""
    rows = []
    pending = None
    for line in text.splitlines():
        start = re.search(r"DRT-0195\] Start (\d+)(?:st|nd|rd|th) (?:optimization|guides tiles) iteration", line)
        count = re.search(r"DRT-0199\]\s+Number of violations = (\d+)\.", line)
        if start:
            if pending is not None:
                raise Garbled(f"iteration {pending} has no violation count")
            pending = int(start.group(1))
        elif count:
            if pending is None:
                raise Garbled("a violation count outside an iteration")
            rows.append((pending, int(count.group(1))))
            pending = None
    if pending is not None:
        raise Garbled(f"iteration {pending} has no violation count")
    if not rows:
        raise Garbled("no detailed routing iteration")
    return rows


def floorplan(text):
    die = re.search(r"IFP-0100\] Die BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)", text)
    core = re.search(r"IFP-0101\] Core BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)", text)
    rows = re.search(r"IFP-0001\] Added (\d+) rows of (\d+) site", text)
    threads = re.search(r"ORD-0030\] Using (\d+) thread", text)
    if not (die and core and rows and threads):
        raise Garbled("2_1_floorplan: no die, core, rows or thread count")
    x0, y0, x1, y1 = (float(value) for value in die.groups())
    cx0, cy0, cx1, cy1 = (float(value) for value in core.groups())
    return {
        "die": (x1 - x0, y1 - y0),
        "core": (cx1 - cx0, cy1 - cy0),
        "rows": int(rows.group(1)),
        "sites": int(rows.group(2)),
        "threads": int(threads.group(1)),
    }


def without_liberty(text):
    """Masters that OpenROAD placed from their LEF alone (ORD-2011)."""
    return sorted(set(re.findall(r"ORD-2011\] LEF master (\S+) has no liberty cell", text)))


def design_area(text, name):
    found = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    if not found:
        raise Garbled(f"{name}: no design area")
    area, percent = found[-1]
    return float(area), float(percent)


def instances(text):
    """(master, name, {pin: net}) for every instance of a flat Verilog netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    if "module" not in text or "endmodule" not in text:
        raise Garbled("not a Verilog module")
    found = []
    for statement in text.split(";"):
        match = re.match(r"\s*([\w$]+)\s+(\\\S+|[\w$]+)\s*\((.*)\)\s*$", statement, re.S)
        if not match or match.group(1) in KEYWORDS:
            continue
        master, name, body = match.groups()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", body))
        found.append((master, name.lstrip("\\"), pins))
    if not found:
        raise Garbled("no instance in the netlist")
    return found


def cell_counts(text):
    return Counter(master for master, _, _ in instances(text))


def section(text, name):
    match = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}$", text, re.S | re.M)
    if not match:
        raise Garbled(f"DEF has no {name} section")
    return [statement.strip() for statement in match.group(1).split(";") if statement.strip()]


def components(text):
    """{instance: master} from a DEF's COMPONENTS."""
    found = {}
    for statement in section(text, "COMPONENTS"):
        fields = statement.split()
        if len(fields) < 3 or fields[0] != "-":
            raise Garbled(f"DEF component {statement[:60]!r}")
        found[fields[1].replace("\\", "")] = fields[2]
    return found


def nets(text):
    """{net: [(instance, pin)]} from a DEF's NETS, ports left out."""
    found = {}
    for statement in section(text, "NETS"):
        head = statement.split("+")[0]
        name = re.match(r"-\s+(\S+)", head)
        if not name:
            raise Garbled(f"DEF net {statement[:60]!r}")
        pairs = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        found[name.group(1).replace("\\", "")] = [
            (instance.replace("\\", ""), pin) for instance, pin in pairs if instance != "PIN"
        ]
    return found


def dls_outputs(folder):
    """(cell, pin) of every output pin in our LEF."""
    try:
        directions = access.read_directions(sorted(Path(folder).glob("dls_*.lef")))
    except (access.Garbled, OSError) as error:
        raise Garbled(f"{folder}: {error}") from None
    return {key for key, direction in directions.items() if direction == "OUTPUT"}


def kit_loads(text, outputs):
    """Kit instances on a net that a DLS output drives, as (net, master, instance)."""
    masters = components(text)
    loads = []
    for net, pins in nets(text).items():
        if any((masters.get(instance), pin) in outputs for instance, pin in pins):
            loads += [(net, masters[instance], instance) for instance, _ in pins
                      if not masters.get(instance, "dls_").startswith("dls_")]
    return sorted(loads)


def pin_access(folder):
    """{(cell, pin): {orient: points}} for our cells and the kit's inv_1."""
    counts = {}
    for orient in access.ORIENTS:
        try:
            found, _ = access.read_openroad(Path(folder) / f"pin_access_{orient}.tsv")
        except access.Garbled as error:
            raise Garbled(str(error)) from None
        for key, points in found.items():
            counts.setdefault(key, {}).update(points)
    rows = {key: points for key, points in counts.items() if key[0].startswith("dls_") or key[0] == REFERENCE}
    if not any(cell == REFERENCE for cell, _ in rows) or not any(cell.startswith("dls_") for cell, _ in rows):
        raise Garbled(f"{folder}: no access counts for our cells and {REFERENCE}")
    return rows


def fewest(points):
    """The fewest access points of any DLS pin, and every (cell, pin, orient) that has them."""
    entries = [(count, (cell, pin, orient)) for (cell, pin), orients in points.items() if cell.startswith("dls_")
               for orient, count in orients.items()]
    least = min(count for count, _ in entries)
    return least, sorted(where for count, where in entries if count == least)


def wall_time(text):
    found = re.findall(r"^--- routed block: (\d+) s$", text, re.M)
    if len(found) != 1:
        raise Garbled("no single 'routed block' time")
    return int(found[0])


def antenna(work):
    """(step, violations, error) where repair_antennas ran: the count it found and the error that
    ended the step, if any."""
    found = []
    for step in ("5_1_grt", "5_2_route"):
        path = Path(work) / LOGS / f"{step}.log"
        if not path.exists():
            continue
        text = read(path)
        counts = re.findall(r"GRT-0012\] Found (\d+) antenna violations", text)
        if counts:
            error = re.search(r"^\[ERROR [^\n]*", text, re.M)
            found.append((step, int(counts[0]), error.group(0) if error else None))
    if not found:
        raise Garbled(f"{work}: repair_antennas ran in no routing step")
    return found


def render(run, plan, area, unmodelled, netlist, final, loads, times, wall, iterations, points, own_antennas,
           antennas):
    width, height = plan["core"]
    die_width, die_height = plan["die"]
    dls = sum(count for master, count in netlist.items() if master.startswith("dls_"))
    lines = [
        "Generated by scripts/block_report.py from the ORFS logs of the run below; edit the script, not this file.",
        "",
        "# The routed block",
        "",
        f"block/dls_block.v holds {dls} DLS cells: the gate network of the wake-up oscillator in \"A pW-Power "
        "Hz-Range Oscillator Operating With a 0.3-1.8-V Unregulated Supply\" (Section II, Fig. 2), with the "
        "capacitor nodes on CAP_A and CAP_B, an inverter, a NAND2 and a NOR2 chain of 30 stages each, and a "
        "latch that captures the inverter chain's output. "
        "OpenROAD-flow-scripts places and routes it on the sky130hd platform with our LEF, GDS and typical "
        "Liberty, and the kit's tap and fill cells. Every figure below comes from one run, "
        f"{run}, with {plan['threads']} OpenROAD threads, and the pin access from `make openroad-access`.",
    ]
    if unmodelled:
        lines += [
            "",
            f"Our typical Liberty held no {' or '.join(unmodelled)} in this run, so OpenROAD placed "
            f"{'it' if len(unmodelled) == 1 else 'them'} from the LEF alone (ORD-2011).",
        ]
    lines += [
        "",
        "## Size",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| die | {die_width:.2f} x {die_height:.2f} um |",
        f"| core | {width:.2f} x {height:.2f} um, {plan['rows']} rows of {plan['sites']} sites |",
        f"| cell area, taps included | {area[0]:.0f} um2 |",
        f"| utilisation of the core | {area[1]:.0f}% |",
        "",
        "## Cells",
        "",
        "| cell | in block/dls_block.v | in 6_final |",
        "| --- | --- | --- |",
    ]
    for master in sorted(set(netlist) | set(final), key=lambda name: (not name.startswith("dls_"), name)):
        lines.append(f"| {master} | {netlist.get(master, 0)} | {final.get(master, 0)} |")
    lines.append("")
    if loads:
        lines.append("Kit cells on nets that a DLS output drives in 6_final:")
        lines.append("")
        lines += [f"- {name} ({master}) on {net}" for net, master, name in loads]
    else:
        lines.append("No kit cell is loaded by a DLS output in 6_final, so the flow put no buffer or "
                     "inverter on a DLS net.")
    lines += [
        "",
        "## Stage times",
        "",
        "Wall time of each ORFS step, from its log.",
        "",
        "| step | seconds |",
        "| --- | --- |",
    ]
    lines += [f"| {stage} | {seconds:.1f} |" for stage, seconds in times]
    total = sum(seconds for _, seconds in times)
    stage, seconds = slowest(times)
    lines += [
        f"| all steps | {total:.1f} |",
        "",
        f"The slowest step is {stage} ({seconds:.1f} s). `make block` took {wall} s from start to copy, "
        f"the rest being make and the flow's own scripts between steps. The plan gives the routed block "
        f"{BUDGET_SECONDS // 60} minutes on 2 cores, so this run took {100 * wall / BUDGET_SECONDS:.0f}% "
        f"of it and stayed {BUDGET_SECONDS - wall} s inside.",
        "",
        "## Detailed routing",
        "",
        "| iteration | DRC violations |",
        "| --- | --- |",
    ]
    lines += [f"| {iteration} | {count} |" for iteration, count in iterations]
    lines += ["", f"Detailed routing ended with {iterations[-1][1]} violations after {len(iterations)} iterations."]
    lines += [
        "",
        "## Pin access",
        "",
        "Valid access points that OpenROAD's pin_access finds for each signal pin in both row orientations, "
        "beside the kit's inv_1 (`make openroad-access`, build/openroad/access/pin_access_R0.tsv and _MX.tsv).",
        "",
        "| cell | pin | R0 | MX |",
        "| --- | --- | --- | --- |",
    ]
    for (cell, pin), counts in sorted(points.items(), key=lambda entry: (entry[0][0] == REFERENCE, entry[0])):
        lines.append(f"| {cell} | {pin} | {counts.get('R0', '-')} | {counts.get('MX', '-')} |")
    least, where = fewest(points)
    pins = sorted({(cell, pin) for cell, pin, _ in where})
    names = ", ".join(f"{cell} {pin}" for cell, pin in pins)
    lines += ["", f"The fewest for any DLS pin are {least} ({names}). "
              + ("Every pin of ours has access in both orientations." if least > 0 else "Some pin of ours has none.")]
    lines += [
        "",
        "## Antenna repair",
        "",
        "The flow runs repair_antennas after global and after detailed routing. Our LEF carries each "
        "pin's ANTENNAGATEAREA or ANTENNADIFFAREA, and in the run above repair_antennas found "
        + " and ".join(f"{count} violations in {step}" for step, count, _ in own_antennas)
        + (", so it inserted nothing." if all(count == 0 for _, count, _ in own_antennas) else "."),
    ]
    if antennas:
        lines += [
            "",
            "Copies of our LEF with other antenna areas were run through the same configuration in scratch "
            "folders. repair_antennas does not skip a dont_touch net: where a DLS net needs a diode it stops "
            "with ODB-0373, and the flow fails in that step.",
            "",
            "| LEF copy | step | violations | repair_antennas |",
            "| --- | --- | --- | --- |",
        ]
        for label, steps in antennas:
            for step, count, error in steps:
                lines.append(f"| {label} | {step} | {count} | {error or 'no error'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build/block/work"), help="ORFS WORK_HOME of the run")
    parser.add_argument("--time", default=str(ROOT / "build/block/time.txt"), help="`make block`'s printed time")
    parser.add_argument("--netlist", default=str(ROOT / "block/dls_block.v"))
    parser.add_argument("--access", default=str(ROOT / "build/openroad/access"))
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="folder of our LEF, for the output pins")
    parser.add_argument("--run", required=True, help="how the run was made, for the report's text")
    parser.add_argument("--antenna", action="append", default=[], metavar="LABEL=WORK",
                        help="a scratch run with antenna areas in the LEF")
    parser.add_argument("--out", default=str(ROOT / "reports/block.md"))
    arguments = parser.parse_args()

    work = Path(arguments.work)
    try:
        antennas = []
        for entry in arguments.antenna:
            label, separator, folder = entry.rpartition("=")
            if not separator:
                raise Garbled(f"--antenna {entry!r} is not LABEL=WORK")
            antennas.append((label, antenna(folder)))
        final = read(work / RESULTS / "6_final.def")
        report = render(
            arguments.run,
            floorplan(read(work / LOGS / "2_1_floorplan.log")),
            design_area(read(work / LOGS / "6_report.log"), "6_report"),
            without_liberty(read(work / LOGS / "1_synth.log")),
            cell_counts(read(arguments.netlist)),
            Counter(components(final).values()),
            kit_loads(final, dls_outputs(arguments.lef)),
            stage_times(work / LOGS),
            wall_time(read(arguments.time)),
            route_iterations(read(work / LOGS / "5_2_route.log")),
            pin_access(arguments.access),
            antenna(work),
            antennas,
        )
    except Garbled as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 2
    Path(arguments.out).write_text(report)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
