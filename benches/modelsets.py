"""The DC benches of every drawn cell on both of the kit's model sets, and the device swap of dls_inv_1.

`make model-sets` writes reports/model_sets.md. `make test` runs the same with --check, which
fails when the committed report differs from the new one, or when signoff/pending does not
list exactly the locked figures that miss their bound on the micro-binned set.
"""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from decks import (CONTINUOUS, MICRO_BINNED, MODEL_SETS, ROOT, MeasureError, corners, header,
                   micro_binned_device, pdk_root, read_figures, run_deck, spice_options, swap_devices)

PENDING_PREFIX = "library:model_sets:"
SWAP_CELL = "dls_inv_1"

# figures of dc_inv_1 that the device swap reports, with their headings
SWAP_FIGURES = [("vol_pct", "VOL (%)"), ("vdls_l_mv", "vdls_l (mV)"), ("vdls_h_mv", "vdls_h (mV)"),
                ("ion_up", "pull-up ON (fA)"), ("ion_down", "pull-down ON (fA)")]


def bench_of(cell):
    return "dc_" + cell.removeprefix("dls_")


def library_cells(config_path):
    config = tomllib.loads(Path(config_path).read_text())
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise MeasureError(f"{config_path}: [library] lists no cells")
    return cells


def unfinished_cells(pending_path):
    """Cells that signoff/pending still lists as `library:CELL`, whose DC bench may not exist yet."""
    cells = set()
    for line in Path(pending_path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("library:"):
            cells.add(words[0].removeprefix("library:"))
    return cells


def locked_rows(limits_path):
    """Binding spec rows of the DC benches: name, bench, figure, bounds and the corners they hold at."""
    rows = []
    for spec in tomllib.loads(Path(limits_path).read_text()).get("spec", []):
        if spec.get("stretch"):
            continue
        bench, _, figure = spec["figure"].partition(".")
        if not bench.startswith("dc_"):
            continue
        rows.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                     "max": spec.get("max"), "corners": spec.get("corners")})
    return rows


def holds(row, value):
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def bound_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def pending_keys(pending_path):
    keys = set()
    for line in Path(pending_path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            keys.add(words[0])
    return keys


def pending_problems(found_misses, listed):
    """A row for every miss on the micro-binned set, and none for a figure that holds there."""
    wanted = {PENDING_PREFIX + name for name, *_ in found_misses}
    problems = [f"signoff/pending has no row {key}" for key in sorted(wanted - listed)]
    problems += [f"signoff/pending lists {key}, which holds on the micro-binned set"
                 for key in sorted(listed - wanted)]
    return problems


def run_bench(cell, corner, model_set, options, root, out):
    netlist = (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing; run make extract first")
    bench = bench_of(cell)
    folder = out / cell / model_set / corner["name"]
    text = run_deck(f"{bench}.sp", [header(corner, options, root, model_set), f".include {netlist}"], folder)
    return read_figures(text), folder


def run_swap(device, corner, options, root, out):
    netlist = (ROOT / "build" / "extracted" / f"{SWAP_CELL}.spice").resolve()
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing; run make extract first")
    folder = out / SWAP_CELL / f"swap_{device}" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "device.spice").write_text(micro_binned_device(device, corner["process"], root))
    (folder / "cell.spice").write_text(swap_devices(netlist.read_text(), device))
    lines = [header(corner, options, root, CONTINUOUS), ".include device.spice", ".include cell.spice"]
    return read_figures(run_deck(f"{bench_of(SWAP_CELL)}.sp", lines, folder)), folder


def devices_of(netlist_path):
    text = Path(netlist_path).read_text()
    return sorted(set(re.findall(r"(?<![A-Za-z0-9_])sky130_fd_pr__(\w+)", text)))


def measure_all(cells, found, rows, options, root, out, workers):
    jobs = [(cell, corner, model_set) for cell in cells for corner in found for model_set in MODEL_SETS]
    swap_devices_found = devices_of(ROOT / "build" / "extracted" / f"{SWAP_CELL}.spice")
    swaps = [(device, corner) for device in swap_devices_found for corner in found]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench_runs = list(pool.map(lambda job: run_bench(*job, options, root, out), jobs))
        swap_runs = list(pool.map(lambda job: run_swap(*job, options, root, out), swaps))
    results = {(cell, corner["name"], model_set): run
               for (cell, corner, model_set), run in zip(jobs, bench_runs)}
    swapped = {(device, corner["name"]): run for (device, corner), run in zip(swaps, swap_runs)}
    return results, swapped, swap_devices_found


def misses(cells, found, rows, results, model_set):
    """(row name, cell, corner name, value) of every locked figure that misses on one model set.
    A figure that the bench could not print, because a threshold was never crossed, is a miss
    with no value."""
    found_misses = []
    for cell in cells:
        for row in rows:
            if row["bench"] != bench_of(cell):
                continue
            for corner in found:
                if row["corners"] and corner["name"] not in row["corners"]:
                    continue
                value = results[cell, corner["name"], model_set][0].get(row["figure"])
                if value is None or not holds(row, value):
                    found_misses.append((row["name"], cell, corner["name"], value))
    return found_misses


def shown(value):
    return "no value" if value is None else f"{value:.4g}"


def swap_value(name, figures):
    value = figures.get(name)
    if value is None:
        return None
    # currents into Y at VDD/2, positive both ways
    return abs(value) * 1e15 if name.startswith("ion_") else value


def largest_move(name, base, swapped, devices, corner_name):
    """Which device kind, taken alone from the micro-binned set, moves a figure most."""
    start = swap_value(name, base)
    if start is None:
        return "no value on the continuous set"
    moves = []
    for device in devices:
        value = swap_value(name, swapped[device, corner_name][0])
        if value is None:
            return f"no value with {device} micro-binned"
        moves.append((abs(value - start), device, value))
    distance, device, value = max(moves)
    return f"moved most by {device}, from {start:.4g} to {value:.4g}"


def report(cells, found, rows, results, swapped, devices, out):
    relative = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    lines = [
        "<!-- Generated by benches/modelsets.py (make model-sets); edit the script, not this file. -->",
        "# The DLS cells on the kit's two model sets",
        "",
        "Every column is one `ngspice -b` run of the cell's DC bench, benches/dc_CELL.sp, on the "
        "netlist that `signoff extract` wrote (build/extracted/CELL.spice), with the `[spice] options` "
        "of signoff/dls.toml. The continuous set is libs.tech/combined, which signoff simulates and "
        "whose figures are the signed-off ones. The micro-binned set is libs.tech/ngspice/sky130.lib.spice. "
        f"Each run's deck and log are in {relative}/CELL/SET/CORNER. A figure that misses its bound is "
        "marked **miss**.",
        "",
    ]
    for cell in cells:
        cell_rows = [row for row in rows if row["bench"] == bench_of(cell)]
        lines += [f"## {cell}", ""]
        heading = ["figure", "bound"] + [f"{model_set} {corner['name']}" for corner in found
                                         for model_set in MODEL_SETS]
        lines += ["| " + " | ".join(heading) + " |", "|" + " --- |" * len(heading)]
        figures_shown = [(row["figure"], row) for row in cell_rows] + [("voh_pct", None), ("vol_pct", None)]
        for figure, row in figures_shown:
            cells_text = [figure, bound_text(row) if row else ""]
            for corner in found:
                for model_set in MODEL_SETS:
                    value = results[cell, corner["name"], model_set][0].get(figure)
                    if row and row["corners"] and corner["name"] not in row["corners"]:
                        cells_text.append("")
                    elif row and (value is None or not holds(row, value)):
                        cells_text.append(f"{shown(value)} **miss**")
                    else:
                        cells_text.append(shown(value))
            label = row["name"] if row else figure
            lines.append("| " + " | ".join([label] + cells_text[1:]) + " |")
        lines.append("")

    lines += ["## Misses on the micro-binned set", ""]
    found_misses = misses(cells, found, rows, results, MICRO_BINNED)
    if found_misses:
        lines += ["| row | cell | corner | value | bound |", "| --- | --- | --- | --- | --- |"]
        by_name = {row["name"]: row for row in rows}
        for name, cell, corner_name, value in found_misses:
            lines.append(f"| {name} | {cell} | {corner_name} | {shown(value)} | {bound_text(by_name[name])} |")
        lines += ["", f"Each is a row `{PENDING_PREFIX}ROW` in signoff/pending.", ""]
    else:
        lines += ["Every locked figure holds on the micro-binned set.", ""]

    lines += [
        f"## Which device makes the difference in {SWAP_CELL}",
        "",
        f"Each row takes one device kind of {SWAP_CELL} from the micro-binned set and the others from "
        "the continuous set, as renamed copies of the kit's libs.ref model files for that kind "
        f"(folders {relative}/{SWAP_CELL}/swap_KIND/CORNER). The ON currents are into Y held at VDD/2.",
        "",
    ]
    for corner in found:
        heading = ["models"] + [title for _, title in SWAP_FIGURES]
        lines += [f"### {corner['name']}", "", "| " + " | ".join(heading) + " |", "|" + " --- |" * len(heading)]
        base = results[SWAP_CELL, corner["name"], CONTINUOUS][0]
        whole = results[SWAP_CELL, corner["name"], MICRO_BINNED][0]
        table = [("all continuous", base)]
        table += [(f"{device} micro-binned", swapped[device, corner["name"]][0]) for device in devices]
        table.append(("all micro-binned", whole))
        for label, figures in table:
            values = [shown(swap_value(name, figures)) for name, _ in SWAP_FIGURES]
            lines.append("| " + " | ".join([label] + values) + " |")
        lines.append("")
        for name, title in SWAP_FIGURES:
            lines.append(f"- {title}: {largest_move(name, base, swapped, devices, corner['name'])}.")
        lines.append("")
    return "\n".join(lines), found_misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default=ROOT / "signoff" / "dls.limits.toml")
    parser.add_argument("--config", default=ROOT / "signoff" / "dls.toml")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--report", default=ROOT / "reports" / "model_sets.md")
    parser.add_argument("--out", default=ROOT / "build" / "model_sets")
    parser.add_argument("--check", action="store_true", help="compare with the committed report instead of writing it")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        root = pdk_root()
        options = spice_options(args.config)
        cells = library_cells(args.config)
        found = corners(args.limits)
        rows = locked_rows(args.limits)
        unfinished = unfinished_cells(args.pending)
        for cell in list(cells):
            if (ROOT / "benches" / f"{bench_of(cell)}.sp").is_file():
                continue
            if cell not in unfinished:
                raise MeasureError(f"{cell} has no bench benches/{bench_of(cell)}.sp")
            print(f"modelsets: {cell} is left out, since it has no bench yet and signoff/pending lists library:{cell}")
            cells.remove(cell)
        out = Path(args.out).resolve()
        results, swapped, devices = measure_all(cells, found, rows, options, root, out, args.workers)
        text, found_misses = report(cells, found, rows, results, swapped, devices, out)
        listed = pending_keys(args.pending)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"modelsets: {error}", file=sys.stderr)
        return 2

    problems = [f"{name} misses on the continuous set at {corner_name} ({cell}): {shown(value)}"
                for name, cell, corner_name, value in misses(cells, found, rows, results, CONTINUOUS)]
    problems += pending_problems(found_misses, listed)
    report_path = Path(args.report)
    if args.check:
        (out / "model_sets.md").write_text(text + "\n")
        if not report_path.is_file() or report_path.read_text() != text + "\n":
            problems.append(f"{report_path} differs from {out / 'model_sets.md'}; run make model-sets")
    else:
        report_path.write_text(text + "\n")
        print(f"wrote {report_path}")
    for name, cell, corner_name, value in found_misses:
        print(f"micro-binned miss: {name} ({cell}, {corner_name}) = {shown(value)}")
    for problem in problems:
        print(f"modelsets: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
