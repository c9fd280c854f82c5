"""SKY130 model header and ngspice runner for the project's own sweeps."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# CORNERS
# The same points as the locked corner table, so make targets and sign-off agree.
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": ("typical", "typical")},
    "ss": {"process": "ss", "vdd": 1.4, "temp": -40, "rescap": ("high", "high")},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 85, "rescap": ("low", "low")},
}

# Leaf blocks, which sign-off supplies to its decks. A deck includes only the levels above them,
# so the project's own runs add these lines.
LEAF_CELLS = ("ringwell_head_n", "ringwell_head_p", "ringwell_tail_n", "ringwell_tail_p",
              "ringwell_inputs", "ringwell_outbuf")


def leaf_includes():
    return "".join(f".include {ROOT}/spice/{cell}.sp\n" for cell in LEAF_CELLS)


# The sense gates and the bias nodes settle on currents of picoamperes, which the default gmin
# of 1e-12 S swamps. signoff/ringwell.toml sets the same option.
SPICE_OPTIONS = ".option gmin=1e-15\n"

_PARAMETER_NAME = {"typical": "nom", "high": "high", "low": "low"}


def pdk_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "combined"
    if not path.is_dir():
        raise FileNotFoundError(f"kit models not found at {path}")
    return path


def header(process="tt", res="typical", cap="typical", mismatch=False):
    """Model lines for one process corner, written out so the 12 s .lib call is skipped."""
    combined = pdk_path()
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{_PARAMETER_NAME[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{_PARAMETER_NAME[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    return "\n".join(lines) + "\n"


def corner_header(name, vdd=None, temp=None):
    """Header plus .temp and the vdd parameter for a named corner, with optional overrides."""
    corner = CORNERS[name]
    res, cap = corner["rescap"]
    vdd = corner["vdd"] if vdd is None else vdd
    temp = corner["temp"] if temp is None else temp
    return (header(corner["process"], res, cap) + SPICE_OPTIONS
            + f".temp {temp}\n.param vdd={vdd}\n")


def run_ngspice(deck_text, folder, name="run", timeout=1800):
    """Write a deck into its own folder, run ngspice in batch and return the log text.

    Raises on a non-zero exit or on an error line, since a failed run must never pass as a figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    spiceinit = folder / ".spiceinit"
    spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset skywaterpdk\n"
                         f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "could not find a valid modelname" in low:
            raise RuntimeError(f"ngspice error in {deck}: {line}")
    return log
