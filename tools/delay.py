#!/usr/bin/env python3
"""Inverter delay tables against supply, size and load at each corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk/sky130A"))
if not (PDK / "libs.tech").is_dir():
    PDK = PDK / "sky130A"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27), "ss": ("ss", 0), "ff": ("ff", 70)}

SUPPLIES = [0.8, 1.0, 1.2, 1.8]
PMOS_WIDTHS = [1, 4, 16, 64]
LOADS_FF = [10, 30, 100, 300, 1000]

# flavour: (pmos, pmos length, nmos, nmos length)
FLAVOURS = {
    "std": ("pfet_01v8", 0.15, "nfet_01v8", 0.15),
    "lvt": ("pfet_01v8_lvt", 0.35, "nfet_01v8_lvt", 0.15),
}

EDGE_NS = 0.05
HALF_PERIOD_NS = 3000


def fet(name, drain, gate, source, device, width, length):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{device} "
            f"w={width} l={length} nf=1 as={area:.3f} ad={area:.3f} "
            f"ps={perimeter:.2f} pd={perimeter:.2f}")


def inverter(prefix, output, gate, supply, flavour, pmos_width):
    pmos, pmos_length, nmos, nmos_length = FLAVOURS[flavour]
    return [fet(f"XP{prefix}", output, gate, supply, pmos, pmos_width, pmos_length),
            fet(f"XN{prefix}", output, gate, "0", nmos, pmos_width / 2, nmos_length)]


def case_key(flavour, supply, width, load):
    return f"{flavour}_{int(supply * 10)}_{width}_{load}"


def write_deck(corner, workdir):
    process, temp = CORNERS[corner]
    lines = [f"inverter delay at {corner}",
             f".lib {MODELS} {process}",
             f".temp {temp}"]
    measures = []
    for supply in SUPPLIES:
        rail = f"vdd{int(supply * 10)}"
        source = f"in{int(supply * 10)}"
        lines.append(f"V{rail} {rail} 0 {supply}")
        lines.append(f"V{source} {source} 0 pulse(0 {supply} 1n {EDGE_NS}n {EDGE_NS}n "
                     f"{HALF_PERIOD_NS}n {2 * HALF_PERIOD_NS}n)")
        for flavour in FLAVOURS:
            for width in PMOS_WIDTHS:
                for load in LOADS_FF:
                    key = case_key(flavour, supply, width, load)
                    # a same-size driver gives the inverter under test a realistic edge
                    lines += inverter(f"D{key}", f"a{key}", source, rail, flavour, width)
                    lines += inverter(f"U{key}", f"y{key}", f"a{key}", rail, flavour, width)
                    lines.append(f"C{key} y{key} 0 {load}f")
                    half = supply / 2
                    low, high = 0.2 * supply, 0.8 * supply
                    measures += [
                        f"meas tran tphl_{key} trig v(a{key}) val={half} rise=1 "
                        f"targ v(y{key}) val={half} fall=1",
                        f"meas tran tplh_{key} trig v(a{key}) val={half} fall=1 "
                        f"targ v(y{key}) val={half} rise=1",
                        f"meas tran tfall_{key} trig v(y{key}) val={high} fall=1 "
                        f"targ v(y{key}) val={low} fall=1",
                        f"meas tran trise_{key} trig v(y{key}) val={low} rise=1 "
                        f"targ v(y{key}) val={high} rise=1",
                    ]
    lines += [".control",
              "set num_threads=1",
              f"tran 0.1n {2 * HALF_PERIOD_NS + 2}n 0 2n",
              *measures,
              ".endc",
              ".end"]
    deck = workdir / f"delay_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# the same start-up settings as the sign-off runs, read by ngspice from its working folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def run(deck):
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                            capture_output=True, text=True, timeout=600)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck}, see {log}")
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build/tools"),
                        help="folder for decks and logs")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()

    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = ROOT / "tools/tables"
    out.mkdir(parents=True, exist_ok=True)

    for corner in args.corners:
        values, log = run(write_deck(corner, workdir))
        process, temp = CORNERS[corner]
        path = out / f"delay_{corner}.csv"
        rows = 0
        with path.open("w") as handle:
            handle.write(f"# generated by tools/delay.py: inverter driven by its own size, "
                         f"{process} at {temp} C, NMOS half the PMOS width\n")
            handle.write("flavour,vdda_v,wp_um,wn_um,load_ff,tphl_ns,tplh_ns,"
                         "tfall_ns,trise_ns\n")
            for flavour in FLAVOURS:
                for supply in SUPPLIES:
                    for width in PMOS_WIDTHS:
                        for load in LOADS_FF:
                            key = case_key(flavour, supply, width, load)
                            names = [f"{kind}_{key}" for kind in
                                     ("tphl", "tplh", "tfall", "trise")]
                            missing = [name for name in names if name not in values]
                            if missing:
                                sys.exit(f"measure {missing[0]} failed, see {log}")
                            times = [values[name] * 1e9 for name in names]
                            handle.write(f"{flavour},{supply},{width},{width / 2:g},{load},"
                                         + ",".join(f"{t:.4g}" for t in times) + "\n")
                            rows += 1
        print(f"wrote {path.relative_to(ROOT)} ({rows} rows)")


if __name__ == "__main__":
    main()
