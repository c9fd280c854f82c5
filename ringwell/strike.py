"""Run the strike bench at one point and print the flag delay."""

import argparse
import sys
from pathlib import Path

from ringwell import kit, measure
from ringwell.rawfile import read_raw

DECK = kit.ROOT / "tb" / "strike.sp"
COMMON = ".include tb/strike_common.sp"


def spice_number(text):
    """Parse an engineering-suffixed number such as 20f or 100p."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
    low = text.strip().lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * suffixes[suffix]
    return float(low)


def bench_body(tf="100p", probes=()):
    """The strike bench below its title line, with the decay time and any probes set."""
    body = DECK.read_text().split("\n", 1)[1]
    if body.count(COMMON) != 1:
        raise ValueError(f"{DECK} no longer includes its netlist as '{COMMON}'")
    body = body.replace(COMMON, (kit.ROOT / COMMON.split()[1]).read_text())
    default = ".param tr=10p tf=100p "
    if default not in body:
        raise ValueError(f"{DECK} no longer sets its fall time as '{default.strip()}'")
    body = body.replace(default, f".param tr=10p tf={tf} ")
    if probes:
        save = "save v(flag) v(detv)"
        write = "write strike.raw v(flag) det well"
        if body.count(save) != 1 or body.count(write) != 1:
            raise ValueError(f"{DECK} no longer saves and writes its record as '{save}', '{write}'")
        nodes = " ".join(f"v({node})" for node in probes)
        body = body.replace(save, f"{save} {nodes}").replace(write, f"{write} {nodes}")
    return body


def build_deck(corner, vdd, temp, rng, qf, tf, pol, hit, probes=()):
    body = bench_body(tf, probes)
    # Row parameters go ahead of the body, as sign-off writes them, and the deck sets none
    rows = f".param rng={rng} qf={qf} pol={pol} hit={hit}\n"
    return ("* ringwell strike point\n" + kit.corner_header(corner, vdd, temp) + rows
            + kit.leaf_includes() + body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", dest="rng", type=int, choices=(0, 1), default=0)
    parser.add_argument("--qf", default="20f")
    parser.add_argument("--tf", default="100p")
    parser.add_argument("--pol", choices=("n", "p"), default="n")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--hit", type=int, choices=range(1, 7), default=1)
    parser.add_argument("--probe", nargs="+", default=[], metavar="NODE",
                        help="inner nodes to print at the strike and at their extreme after it")
    parser.add_argument("--folder", default="build/strike")
    args = parser.parse_args(argv)

    corner = kit.CORNERS[args.corner]
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    temp = corner["temp"] if args.temp is None else args.temp
    pol = 0 if args.pol == "n" else 1
    spice_number(args.qf), spice_number(args.tf)

    folder = Path(args.folder)
    deck = build_deck(args.corner, vdd, temp, args.rng, args.qf, args.tf, pol, args.hit,
                      args.probe)
    kit.run_ngspice(deck, folder, "strike")
    data = read_raw(folder / "strike.raw")
    info = measure.read_info(folder / "strike.txt")
    figures = measure.strike_figures(data, info)
    print(f"strike at {args.corner}, {vdd} V, {temp} C, range {args.rng}, {args.qf} "
          f"(tf {args.tf}) on chain {args.hit}, {'NMOS drain' if pol == 0 else 'PMOS drain'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # PROBES
    # Each node at the strike, and its value farthest from that level within the window
    t0, window = info["t0"], info["window"]
    for node in args.probe:
        key = f"v({node.lower()})"
        if key not in data:
            raise KeyError(f"node {node} is not in the record")
        t, v = data["time"], data[key]
        start = measure.level_at(t, v, t0)
        inside = v[(t >= t0) & (t <= t0 + window)]
        extreme = inside.max() if inside.max() - start >= start - inside.min() else inside.min()
        print(f"{node} at strike = {start:.4g} V, extreme = {extreme:.4g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
