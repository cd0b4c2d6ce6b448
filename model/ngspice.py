"""ngspice runs of the model benches, through the sign-off header and netlist."""

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|could not find|unknown (model|subckt)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or whose output can't be read."""


def environment():
    """The sign-off header, cell netlist and run folder of a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return pathlib.Path(root)


def without_includes(path):
    """A deck's text without its .include lines, whose files the caller supplies."""
    text = pathlib.Path(path).read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def analog_top():
    """spice/mace_driver.spice without its includes, whose cells the sign-off netlist supplies."""
    return without_includes(ROOT / "spice" / "mace_driver.spice")


def deck_head(title, header, netlist):
    """Title, corner, cells, analog top and the bench fixture of a model deck."""
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {pdk_root() / STANDARD_CELLS}",
        analog_top(),
        f".include {ROOT / 'benches' / 'fixture.inc'}",
    ])


def write_spiceinit(folder):
    """The kit's compiled models and one thread for every run in folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Run one deck in batch mode in folder and return its log; fail on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck.rstrip() + "\n.end\n")
    log = folder / f"{name}.log"
    print(f"ngspice {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    found = ERROR_LINE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"ngspice {name}: {line.strip()}")
    return text


def read_raw(path):
    """Vectors of an ASCII raw file (ngspice 'write' with filetype=ascii), by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    text = path.read_text()
    if not text.endswith("\n"):
        raise SimulationError(f"{path} is cut short")
    lines = text.splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1]
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].strip().split("\t")[1].lower() for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(fields)} fields, expected {points * (count + 1)}")
    complex_values = "complex" in flags
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = fields[point * (count + 1) + 1:(point + 1) * (count + 1)]
            for k, field in enumerate(row):
                if complex_values:
                    real, imag = field.split(",")
                    table[point, k] = complex(float(real), float(imag))
                else:
                    table[point, k] = float(field)
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}
