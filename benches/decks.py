"""Runs a bench deck on extracted netlists with either of the kit's ngspice model sets."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONTINUOUS = "continuous"
MICRO_BINNED = "micro-binned"
MODEL_SETS = (CONTINUOUS, MICRO_BINNED)

# the continuous set's files, shared with dlschar
CONTINUOUS_FILES = [
    line.strip()
    for line in (ROOT / "tech" / "continuous_models.txt").read_text().splitlines()
    if line.strip() and not line.startswith("#")
]

# renamed copies of micro-binned devices carry this prefix
SWAPPED = "mb_"


class MeasureError(Exception):
    pass


def corners(limits_path):
    limits = tomllib.loads(Path(limits_path).read_text())
    found = limits.get("corner", [])
    if not found:
        raise MeasureError(f"{limits_path}: no [[corner]]")
    return found


def spice_options(config_path):
    config = tomllib.loads(Path(config_path).read_text())
    try:
        return config["spice"]["options"]
    except KeyError:
        raise MeasureError(f"{config_path}: no [spice] options") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root)


def named_corner(name):
    """One corner of the locked limits."""
    found = [each for each in corners(ROOT / "signoff" / "dls.limits.toml") if each["name"] == name]
    if not found:
        raise MeasureError(f"signoff/dls.limits.toml has no corner {name}")
    return found[0]


def corner_header(name):
    """The continuous set's lines of a named corner, with the sign-off's options."""
    return header(named_corner(name), spice_options(ROOT / "signoff" / "dls.toml"), pdk_root())


def header(corner, options, root, model_set=CONTINUOUS):
    """Model lines, options, temperature and supply of one corner."""
    lines = [f"* {corner['name']} on the {model_set} model set"]
    if model_set == CONTINUOUS:
        models = root / "sky130A" / "libs.tech" / "combined"
        lines += [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
                  ".param process_mc_factor=1 mismatch_factor=1"]
        for pattern in CONTINUOUS_FILES:
            path = models / pattern.format(process=corner["process"])
            if not path.is_file():
                raise MeasureError(f"model file {path} is missing")
            lines.append(f".include {path}")
    elif model_set == MICRO_BINNED:
        library = root / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
        if not library.is_file():
            raise MeasureError(f"model file {library} is missing")
        if f".lib {corner['process']}" not in library.read_text():
            raise MeasureError(f"{library} has no section {corner['process']}")
        lines.append(f".lib {library} {corner['process']}")
    else:
        raise MeasureError(f"no model set {model_set}")
    lines += [f".option {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def micro_binned_device(device, process, root):
    """One device kind of the micro-binned set, renamed with SWAPPED so that it can sit beside
    the continuous set's own."""
    spice = root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    name = f"sky130_fd_pr__{device}"
    model = spice / f"{name}__{process}.pm3.spice"
    corner = spice / f"{name}__{process}.corner.spice"
    mismatch = spice / f"{name}__mismatch.corner.spice"
    for path in (model, mismatch):
        if not path.is_file():
            raise MeasureError(f"model file {path} is missing")
    ngspice = root / "sky130A" / "libs.tech" / "ngspice"
    lod = ngspice / "parameters" / "lod.spice"
    shared = ngspice / "all.spice"
    for path in (lod, shared):
        if not path.is_file():
            raise MeasureError(f"model file {path} is missing")
    # the layout-effect parameters and all.spice's first .param block, which every device reads
    text = lod.read_text() + "\n"
    block = re.search(r"^\.param\s*\n((?:\+.*\n)+)", shared.read_text(), re.M)
    if block is None:
        raise MeasureError(f"{shared} has no .param block")
    text += ".param\n" + block.group(1) + "\n"
    if corner.is_file():
        # the corner file's parameters, without its include of the model file
        include = re.compile(r'^\.include\s+"?' + re.escape(model.name) + r'"?\s*$', re.M)
        text += include.sub("", corner.read_text()) + "\n"
    text += model.read_text() + "\n" + mismatch.read_text()
    return text.replace("sky130_fd_pr__", SWAPPED + "sky130_fd_pr__")


def swap_devices(netlist_text, device):
    """The netlist with every device of one kind pointing at its renamed micro-binned copy."""
    name = f"sky130_fd_pr__{device}"
    pattern = re.compile(r"(?<![A-Za-z0-9_])" + re.escape(name) + r"(?![A-Za-z0-9_])")
    swapped, count = pattern.subn(SWAPPED + name, netlist_text)
    if count == 0:
        raise MeasureError(f"the netlist has no {name}")
    return swapped


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def run_deck(deck, lines, folder):
    """Runs benches/DECK after the given lines in its own folder and returns ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join([f"{deck} in {folder.name}", *lines, body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    return result.stdout
