# Generates doc/fixed_code_sweep.png from signoff sim runs of benches/fixed_code.sp at codes 0 to 15,
# at tt (1.0 V), slow_cold (1.0 V) and fast_hot (1.1 V), 3 kOhm
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 13.56e6
PERIOD = 1.0 / FREQUENCY
CYCLES = 100
WINDOW_CYCLES = 10
FIGURES = ("vrect", "pce_pct", "qrev_pct", "x_overshoot_v", "vrf_min", "iq_ua")

# The sign of the pump current just before the edge tells early from late.
# Half a nanosecond keeps the gate edge itself out of it.
LEAD = 0.5e-9
SEARCH = 20e-9
STROBE_WAIT = 5e-9


CORNERS = (("tt", 1.0), ("slow_cold", 1.0), ("fast_hot", 1.1))
OUT = ROOT / "build" / "sweep"


def run_folder(corner, code):
    folders = sorted((OUT / corner / f"code{code}" / "spec" / "fixed_code").glob("*"))
    if len(folders) != 1:
        raise RuntimeError(f"{corner} code {code}: expected one run folder, found {len(folders)}")
    return folders[0]


def run_code(job):
    corner, vdd, code = job
    out = OUT / corner / f"code{code}"
    # signoff sim exits non-zero only when a row misses, and this bench has none
    result = subprocess.run(["signoff", "sim", "signoff/iroboost.toml", "fixed_code",
                             "--corner", corner, "--at", f"vdd={vdd}", "--at", f"code={code}",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{corner} code {code}: signoff sim failed\n{result.stdout}{result.stderr}")
    return job


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{log}: no {', '.join(missing)}")
    return figures


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(time, value, start, stop):
    """Times where value rises through zero in (start, stop), interpolated."""
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0)
                       & (time[1:] > start) & (time[:-1] < stop))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def turn_offs(waves, side):
    """Turn-off time from the pump current zero and LATE, one entry per turn-off."""
    time = waves["time"]
    vrect = waves["v(out)"]
    gate = waves[f"v(g{side})"]
    pump = waves[f"pump{side}"]
    late = waves[f"v(late{side})"]
    x = waves[f"v(x{side})"]
    start = (CYCLES - WINDOW_CYCLES) * PERIOD
    stop = CYCLES * PERIOD - STROBE_WAIT

    events = []
    for t_off in crossing(time, gate - vrect / 2, start, stop):
        before = t_off - LEAD
        current = np.interp(before, time, pump)
        if current > 0:
            zeros = crossing(time, -pump, before, before + SEARCH)
            t_zero = zeros[0] if len(zeros) else np.nan
        else:
            zeros = crossing(time, -pump, before - SEARCH, before)
            t_zero = zeros[-1] if len(zeros) else np.nan
        level = np.interp(t_off + STROBE_WAIT, time, late)
        supply = np.interp(t_off + STROBE_WAIT, time, vrect)
        events.append({
            "side": side,
            "toff_ns": (t_off - t_zero) * 1e9,
            "late": 1.0 if level > supply / 2 else 0.0,
            "x_mv": (np.interp(before, time, x) - np.interp(before, time, vrect)) * 1e3,
        })
    return events


def turn_ons(waves, side):
    """Delay from X rising through VRECT to the gate falling through VDDA/2, one a turn-on."""
    time = waves["time"]
    vrect = waves["v(out)"]
    gate = waves[f"v(g{side})"]
    x = waves[f"v(x{side})"]
    start = (CYCLES - WINDOW_CYCLES) * PERIOD
    delays = []
    for t_on in crossing(time, vrect / 2 - gate, start, CYCLES * PERIOD):
        rises = crossing(time, x - vrect, t_on - SEARCH, t_on + SEARCH)
        before = rises[rises <= t_on]
        # a gate that fell before X reached VRECT counts as a negative delay
        nearest = before[-1] if len(before) else (rises[0] if len(rises) else np.nan)
        delays.append((t_on - nearest) * 1e9)
    return delays


def summarise(corner, code):
    folder = run_folder(corner, code)
    figures = read_figures(folder / "run.log")
    waves = read_waves(folder / "fixed_code.txt")
    events = turn_offs(waves, 1) + turn_offs(waves, 2)
    sets = [delay for delay in turn_ons(waves, 1) + turn_ons(waves, 2) if np.isfinite(delay)]
    timed = [event["toff_ns"] for event in events if np.isfinite(event["toff_ns"])]
    row = {"corner": corner, "code": code}
    row["toff_ns"] = float(np.mean(timed)) if timed else float("nan")
    row["toff_min_ns"] = float(np.min(timed)) if timed else float("nan")
    row["toff_max_ns"] = float(np.max(timed)) if timed else float("nan")
    row["late"] = float(np.mean([event["late"] for event in events])) if events else float("nan")
    row["x_mv"] = float(np.mean([event["x_mv"] for event in events])) if events else float("nan")
    row["set_ns"] = float(np.mean(sets)) if sets else float("nan")
    row["set_max_ns"] = float(np.max(sets)) if sets else float("nan")
    row["turn_offs"] = len(events)
    row["untimed"] = len(events) - len(timed)
    row.update(figures)
    return row


def flip_check(rows):
    """The code where LATE first reads 1 on most strobes, the code of least reverse charge,
    and whether the two are within one code."""
    flip = next((row["code"] for row in rows if row["late"] >= 0.5), None)
    best = min(rows, key=lambda row: row["qrev_pct"])["code"]
    return flip, best, flip is not None and abs(flip - best) <= 1


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(table), figsize=(4.0 * len(table), 5.2), sharex=True,
                                squeeze=False, gridspec_kw={"height_ratios": [3, 2]})
    for column, (corner, vdd, rows) in enumerate(table):
        upper, lower = axes[0][column], axes[1][column]
        codes = [row["code"] for row in rows]
        upper.plot(codes, [row["pce_pct"] for row in rows], "o-", color="tab:blue", label="PCE")
        upper.plot(codes, [row["qrev_pct"] for row in rows], "s-", color="tab:red",
                   label="reverse charge")
        upper.set_ylabel("%")
        upper.grid(alpha=0.3)
        share = upper.twinx()
        share.step(codes, [row["late"] for row in rows], where="mid", color="tab:green",
                   label="LATE (share of strobes)")
        share.set_ylim(-0.05, 1.05)
        if column == len(table) - 1:
            share.set_ylabel("LATE")
        if column == 0:
            lines = upper.get_legend_handles_labels()
            more = share.get_legend_handles_labels()
            upper.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center left")
        upper.set_title(f"{corner}, {vdd} V, 3 kOhm", fontsize=10)

        mean = np.array([row["toff_ns"] for row in rows])
        low = np.array([row["toff_min_ns"] for row in rows])
        high = np.array([row["toff_max_ns"] for row in rows])
        lower.errorbar(codes, mean, yerr=[mean - low, high - mean], fmt="o-", color="black",
                       capsize=2, label="turn-off from current zero")
        lower.plot(codes, [row["set_ns"] for row in rows], "^-", color="tab:purple",
                   label="X crossing to gate")
        lower.axhline(0, color="gray", linewidth=0.8)
        lower.set_ylabel("ns")
        lower.set_xlabel("trim code")
        lower.set_xticks(codes[::3])
        lower.grid(alpha=0.3)
        if column == 0:
            lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=70, metadata={
        "Description": "generated by tools/fixed_code_sweep.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Held-code sweep of the core at three corners")
    parser.add_argument("--codes", default="0-15", help="first-last")
    parser.add_argument("--corners", default=",".join(name for name, _ in CORNERS))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already in build/sweep")
    parser.add_argument("--png", default="doc/fixed_code_sweep.png")
    arguments = parser.parse_args()
    first, last = (int(part) for part in arguments.codes.split("-"))
    codes = list(range(first, last + 1))
    chosen = arguments.corners.split(",")
    corners = [(name, vdd) for name, vdd in CORNERS if name in chosen]
    if len(corners) != len(chosen):
        parser.error(f"corners are {', '.join(name for name, _ in CORNERS)}")

    if not arguments.reuse:
        jobs = [(name, vdd, code) for name, vdd in corners for code in codes]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for name, _, code in pool.map(run_code, jobs):
                print(f"{name} code {code} done", file=sys.stderr)

    table = []
    failed = False
    for name, vdd in corners:
        rows = [summarise(name, code) for code in codes]
        table.append((name, vdd, rows))
        print(f"\n{name}, {vdd} V, 3 kOhm\n")
        print("| code | turn-off from zero (ns) | range (ns) | LATE | X - VRECT before (mV) "
              "| X crossing to gate (ns) | qrev (%) | PCE (%) | VRECT (V) |")
        print("|---|---|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['code']} | {row['toff_ns']:+.2f} | {row['toff_min_ns']:+.2f} to "
                  f"{row['toff_max_ns']:+.2f} | {row['late']:.2f} | {row['x_mv']:+.1f} "
                  f"| {row['set_ns']:.2f} (max {row['set_max_ns']:.2f}) "
                  f"| {row['qrev_pct']:.2f} | {row['pce_pct']:.2f} | {row['vrect']:.3f} |")
        untimed = sum(row["untimed"] for row in rows)
        if untimed:
            print(f"{untimed} turn-offs had no current zero within {SEARCH * 1e9:.0f} ns")
        if len(codes) == 16:
            flip, best, near = flip_check(rows)
            print(f"LATE flips at code {flip}, least reverse charge at code {best}: "
                  f"{'within one code' if near else 'NOT within one code'}")
            failed |= not near

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "fixed_code_sweep.csv", "w", newline="") as handle:
        fields = list(table[0][2][0])
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for _, _, rows in table:
            writer.writerows(rows)

    plot(table, ROOT / arguments.png)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
