"""rowqa's access points beside OpenROAD's pin access, for a fixed set of cells."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
ORIENTS = ("R0", "MX")
PREFIX = "rowqa:openroad:"
SHORT_PREFIX = "rowqa:access:"

# the kit's pin that a DLS pin of each direction is held against
REFERENCE = "sky130_fd_sc_hd__inv_1"
REFERENCE_PINS = {"INPUT": "A", "OUTPUT": "Y"}

KIT_CELLS = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nor2_1",
    "sky130_fd_sc_hd__a21oi_1",
    "sky130_fd_sc_hd__o21ai_0",
    "sky130_fd_sc_hd__xor2_1",
    "sky130_fd_sc_hd__mux2_1",
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfrtp_1",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__clkbuf_1",
]


class Garbled(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Garbled("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd"


def link_kit_lef(run):
    """The kit's cell LEF under another name.

    OpenROAD names a library after its file, and the kit's cell LEF has the same
    base name as the platform's tech LEF, so reading both fails with ODB-0229.
    """
    link = Path(run) / "kit_cells.lef"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(kit_folder() / "lef/sky130_fd_sc_hd.lef")
    return link


def read_openroad(path):
    """Counts from pin_access.tcl: {(cell, pin): {orient: points}} and pin_access's seconds."""
    path = Path(path)
    if not path.exists():
        raise Garbled(f"{path}: no OpenROAD output")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# pin_access ") or lines[-1] != "# end":
        raise Garbled(f"{path}: not a complete pin_access.tcl output")
    if lines[1].split("\t") != ["cell", "pin", "orient", "points"]:
        raise Garbled(f"{path}: unexpected header {lines[1]!r}")
    try:
        seconds = float(lines[0].split()[2])
    except (IndexError, ValueError):
        raise Garbled(f"{path}: no pin_access time in {lines[0]!r}") from None

    counts = {}
    for number, line in enumerate(lines[2:-1], start=3):
        fields = line.split("\t")
        if len(fields) != 4 or fields[2] not in ORIENTS or not fields[3].isdigit():
            raise Garbled(f"{path}:{number}: cannot read {line!r}")
        cell, pin, orient, points = fields
        pins = counts.setdefault((cell, pin), {})
        if orient in pins:
            raise Garbled(f"{path}:{number}: {cell}/{pin} {orient} given twice")
        pins[orient] = int(points)
    return counts, seconds


def read_rowqa(path):
    """rowqa access JSON: {(cell, pin): {"points", "separate"} or None}."""
    try:
        report = json.loads(Path(path).read_text())
        cells = report["cells"]
        return {(cell, pin): entry for cell, pins in cells.items() for pin, entry in pins.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise Garbled(f"{path}: not a rowqa access report ({error})") from None


def read_directions(paths):
    """Signal pins of our LEF files and their directions: {(cell, pin): "INPUT" or "OUTPUT"}."""
    found = {}
    for path in paths:
        cell = pin = None
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            fields = line.replace(";", " ").split()
            if fields[:1] == ["MACRO"] and len(fields) > 1:
                cell = fields[1]
            elif fields[:1] == ["PIN"] and len(fields) > 1:
                pin = fields[1]
            elif fields[:1] == ["DIRECTION"] and pin:
                if cell is None or len(fields) < 2:
                    raise Garbled(f"{path}:{number}: a DIRECTION outside a macro's pin")
                found[(cell, pin)] = fields[1]
            elif fields[:1] == ["USE"] and pin and len(fields) > 1 and fields[1] in ("POWER", "GROUND"):
                found.pop((cell, pin), None)
                pin = None
            elif fields[:1] == ["END"] and len(fields) > 1 and fields[1] == pin:
                pin = None
    signals = {key: direction for key, direction in found.items() if direction in REFERENCE_PINS}
    if not signals:
        raise Garbled("no input or output pin in our LEF")
    return signals


def shortfalls(theirs, directions):
    """Our pins with fewer OpenROAD points, in their worse orientation, than the kit's inv_1 pin
    of the same direction: {"CELL/PIN": (ours, kit's)}."""
    found = {}
    for (cell, pin), direction in sorted(directions.items()):
        reference = (REFERENCE, REFERENCE_PINS[direction])
        if (cell, pin) not in theirs or reference not in theirs:
            raise Garbled(f"no OpenROAD count for {cell}/{pin} or {reference[0]}/{reference[1]}")
        ours, kit = min(theirs[(cell, pin)].values()), min(theirs[reference].values())
        if ours < kit:
            found[f"{cell}/{pin}"] = (ours, kit)
    return found


def judge_shortfalls(found, listed):
    """Faults: a shortfall not listed with a reason, and a listed shortfall that is gone."""
    faults = []
    for key, (ours, kit) in sorted(found.items()):
        if not listed.get(key):
            faults.append(f"{key}: {ours} access points against the kit's {kit}, and signoff/pending "
                          f"does not list it as {SHORT_PREFIX}{key} with a reason")
    for key in sorted(set(listed) - set(found)):
        faults.append(f"{key}: listed in signoff/pending as {SHORT_PREFIX}{key}, but it has the kit's count")
    return faults


def read_pending(path, prefix=PREFIX):
    """Listed misses from signoff/pending: {"CELL/PIN": reason}."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(prefix):
            continue
        key, _, reason = line[len(prefix):].partition(" ")
        listed[key] = reason.strip()
    return listed


def compare(theirs, ours, cells, orients=ORIENTS):
    """Every pin of the cells with both counts, and the misses among them.

    A miss is a pin that OpenROAD reaches in some orientation while rowqa finds no
    point, or one that rowqa reaches while OpenROAD finds none in an orientation.
    """
    rows = []
    misses = {}
    for cell in cells:
        pins = sorted({pin for name, pin in theirs if name == cell})
        if not pins:
            raise Garbled(f"{cell}: no pins in the OpenROAD output")
        mine = sorted(pin for name, pin in ours if name == cell)
        if mine != pins:
            raise Garbled(f"{cell}: OpenROAD has pins {pins}, rowqa {mine}")
        for pin in pins:
            counts = theirs[(cell, pin)]
            if set(counts) != set(orients):
                raise Garbled(f"{cell}/{pin}: OpenROAD counts for {sorted(counts)} only")
            entry = ours[(cell, pin)]
            points = entry["points"] if entry else 0
            separate = entry["separate"] if entry else 0
            key = f"{cell}/{pin}"
            if entry is None and any(counts.values()):
                misses[key] = "OpenROAD reaches it, rowqa finds neither li1 nor met1 under it"
            elif points == 0 and any(counts.values()):
                misses[key] = "OpenROAD reaches it, rowqa calls it off track"
            elif points > 0 and not all(counts.values()):
                bare = ", ".join(orient for orient in orients if counts[orient] == 0)
                misses[key] = f"rowqa reaches it, OpenROAD finds no point in {bare}"
            rows.append((key, points, separate, counts))
    return rows, misses


def judge(misses, listed, cells):
    """Faults: a miss not listed with a reason, and a listed miss of these cells that passes."""
    faults = []
    for key, what in sorted(misses.items()):
        if key not in listed:
            faults.append(f"{key}: {what}, and it is not listed in signoff/pending as {PREFIX}{key}")
        elif not listed[key]:
            faults.append(f"{key}: listed in signoff/pending without a reason")
    for key in sorted(listed):
        if key.split("/")[0] in cells and key not in misses:
            faults.append(f"{key}: listed in signoff/pending but no longer a miss")
    return faults


def run_openroad(run, lefs, cells, threads):
    """pin_access.tcl once per orientation, side by side."""
    if not shutil.which("openroad"):
        raise Garbled("openroad is not on PATH")
    (run / "cells.txt").write_text("".join(f"{cell}\n" for cell in cells))

    def one(orient):
        out = run / f"pin_access_{orient}.tsv"
        if out.exists():
            out.unlink()
        env = dict(
            os.environ,
            PIN_ACCESS_LEFS=" ".join(str(lef) for lef in lefs),
            PIN_ACCESS_CELLS=str(run / "cells.txt"),
            PIN_ACCESS_ORIENT=orient,
            PIN_ACCESS_THREADS=str(threads),
            PIN_ACCESS_OUT=str(out),
        )
        with open(run / f"openroad_{orient}.log", "w") as log:
            subprocess.run(
                ["openroad", "-no_init", "-exit", str(SCRIPT)],
                cwd=run,
                env=env,
                stdout=log,
                stderr=subprocess.STDOUT,
            )
        return out

    with ThreadPoolExecutor(len(ORIENTS)) as pool:
        outputs = list(pool.map(one, ORIENTS))

    counts = {}
    for out in outputs:
        found, _ = read_openroad(out)
        for key, orients in found.items():
            counts.setdefault(key, {}).update(orients)
    return counts


def run_rowqa(rowqa, lefs, gdss, cells, out):
    command = [rowqa, "access", "--lef", *map(str, lefs), "--gds", *map(str, gdss)]
    for cell in cells:
        command += ["--cell", cell]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise Garbled(f"rowqa access failed: {result.stderr.strip()}")
    Path(out).write_text(result.stdout)
    return read_rowqa(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rowqa", default=str(ROOT / "target/release/rowqa"))
    parser.add_argument("--run", default=str(ROOT / "build/openroad/access"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--threads", type=int, default=1)
    arguments = parser.parse_args()

    try:
        run = Path(arguments.run)
        run.mkdir(parents=True, exist_ok=True)
        kit = kit_folder()
        ours_lefs = sorted((ROOT / "lef").glob("*.lef"))
        ours_gdss = sorted((ROOT / "build/gds").glob("*.gds"))
        if not ours_lefs or not ours_gdss:
            raise Garbled("no DLS LEF in lef/ or no GDS in build/gds (make views)")
        dls_cells = [lef.stem for lef in ours_lefs]

        lefs = [link_kit_lef(run).name, *ours_lefs]
        theirs = run_openroad(run, lefs, KIT_CELLS + dls_cells, arguments.threads)
        ours = run_rowqa(
            arguments.rowqa,
            [kit / "lef/sky130_fd_sc_hd.lef"],
            [kit / "gds/sky130_fd_sc_hd.gds"],
            KIT_CELLS,
            run / "rowqa_kit.json",
        )
        ours.update(run_rowqa(arguments.rowqa, ours_lefs, ours_gdss, dls_cells, run / "rowqa_dls.json"))

        cells = KIT_CELLS + dls_cells
        rows, misses = compare(theirs, ours, cells)
        faults = judge(misses, read_pending(arguments.pending), cells)
        short = shortfalls(theirs, read_directions(ours_lefs))
        faults += judge_shortfalls(short, read_pending(arguments.pending, SHORT_PREFIX))
    except Garbled as error:
        print(f"openroad-access: {error}", file=sys.stderr)
        return 2

    print(f"{'pin':36} {'rowqa':>6} {'apart':>6} {'R0':>4} {'MX':>4}")
    for key, points, separate, orients in rows:
        mark = "  miss" if key in misses else ""
        print(f"{key:36} {points:6} {separate:6} {orients['R0']:4} {orients['MX']:4}{mark}")
    print(f"{len(rows)} pins, {len(misses)} misses")
    for key, what in sorted(misses.items()):
        print(f"miss {key}: {what}")
    for key, (mine, kit) in sorted(short.items()):
        print(f"short {key}: {mine} access points against {kit} on the kit's inv_1")
    for fault in faults:
        print(f"FAIL {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
