import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ringwell import kit

RTL = kit.ROOT / "rtl" / "ringwell_ctrl.sv"
BENCH_DIR = kit.ROOT / "tb" / "logic"

# Timing keys, each with the ranges it is given for
TIMING_KEYS = {
    "flag_delay_ns": ("0", "1"),
    "threshold_fc": ("0", "1"),
    "tie_tau_ns": ("0", "1"),
    "clear_ns": None,
    "rearm_ns": None,
}

# Top module, sources besides the RTL, and the figure its last line carries
BENCHES = (
    ("ringwell_ctrl_tb", ("ringwell_ctrl_tb.sv", "sensor_pins.sv"), "failures"),
    ("ringwell_ctrl_reset", ("ringwell_ctrl_reset.sv",), "unknown_outputs"),
)


class LogicError(Exception):
    pass


# TIMING
def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LogicError(f"timing value {name} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise LogicError(f"timing value {name} must be finite and positive: {value!r}")
    return float(value)


def load_timing(path):
    """Plusarg values of the pin model, by plusarg name."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"cannot read timing {path}: {error}") from error
    if not isinstance(data, dict):
        raise LogicError(f"timing {path} is not a JSON object")

    values = {}
    for key, ranges in TIMING_KEYS.items():
        if key not in data:
            raise LogicError(f"timing {path} lacks {key}")
        if ranges is None:
            values[key] = _positive(data[key], key)
            continue
        if not isinstance(data[key], dict):
            raise LogicError(f"timing {key} is not an object by range")
        for number in ranges:
            if number not in data[key]:
                raise LogicError(f"timing {path} lacks {key} for range {number}")
            values[f"{key}_{number}"] = _positive(data[key][number], f"{key}[{number}]")
    return values


def plusargs(values):
    return [f"+{name}={value!r}" for name, value in values.items()]


# BENCH OUTPUT
def final_figure(text, name):
    """The count on the bench's last line, which must read exactly 'NAME = N'."""
    if "watchdog:" in text:
        raise LogicError(f"bench for {name} stopped at its simulation limit")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"bench for {name} printed nothing")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise LogicError(f"bench for {name} ends with {lines[-1]!r}")
    return int(match.group(1))


# RUNS
def _run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    return result


def run_bench(top, sources, name, rtl, values, out):
    image = out / f"{top}.vvp"
    compiled = _run(["iverilog", "-g2012", "-o", str(image), "-s", top,
                     *[str(BENCH_DIR / source) for source in sources], str(rtl)],
                    out / f"{top}.compile.log")
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}, see {out / (top + '.compile.log')}")

    log = out / f"{top}.log"
    result = _run(["vvp", "-n", str(image), *plusargs(values)], log)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {top}, see {log}")
    return final_figure(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringwell.logic")
    parser.add_argument("--timing", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} not found")
        if not args.rtl.is_file():
            raise LogicError(f"RTL {args.rtl} not found")
        values = load_timing(args.timing)
        args.out.mkdir(parents=True, exist_ok=True)
        figures = [(name, run_bench(top, sources, name, args.rtl.resolve(), values, args.out))
                   for top, sources, name in BENCHES]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, figure in figures:
        print(f"{name} = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
