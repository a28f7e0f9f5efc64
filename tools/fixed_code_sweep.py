# Generates doc/fixed_code_sweep.png from runs of benches/fixed_code.sp at codes 0 to 15 (tt, 1.0 V, 3 kOhm)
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


def run_code(code):
    result = subprocess.run(["make", "-s", "code", f"CODE={code}"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"code {code}: make code failed\n{result.stderr}")
    return code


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


def summarise(code):
    folder = ROOT / "build" / f"code{code}"
    figures = read_figures(folder / "fixed_code.log")
    waves = read_waves(folder / "fixed_code.txt")
    events = turn_offs(waves, 1) + turn_offs(waves, 2)
    timed = [event["toff_ns"] for event in events if np.isfinite(event["toff_ns"])]
    row = {"code": code}
    row["toff_ns"] = float(np.mean(timed)) if timed else float("nan")
    row["toff_min_ns"] = float(np.min(timed)) if timed else float("nan")
    row["toff_max_ns"] = float(np.max(timed)) if timed else float("nan")
    row["late"] = float(np.mean([event["late"] for event in events])) if events else float("nan")
    row["x_mv"] = float(np.mean([event["x_mv"] for event in events])) if events else float("nan")
    row["turn_offs"] = len(events)
    row["untimed"] = len(events) - len(timed)
    row.update(figures)
    return row


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [row["code"] for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(codes, [row["pce_pct"] for row in rows], "o-", color="tab:blue", label="PCE")
    upper.plot(codes, [row["qrev_pct"] for row in rows], "s-", color="tab:red",
               label="reverse charge")
    upper.set_ylabel("%")
    upper.grid(alpha=0.3)
    share = upper.twinx()
    share.step(codes, [row["late"] for row in rows], where="mid", color="tab:green",
               label="LATE (share of strobes)")
    share.set_ylim(-0.05, 1.05)
    share.set_ylabel("LATE")
    lines = upper.get_legend_handles_labels()
    more = share.get_legend_handles_labels()
    upper.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="center left")
    upper.set_title("core at a held code, tt, 1.0 V, 3 kOhm", fontsize=10)

    mean = np.array([row["toff_ns"] for row in rows])
    low = np.array([row["toff_min_ns"] for row in rows])
    high = np.array([row["toff_max_ns"] for row in rows])
    lower.errorbar(codes, mean, yerr=[mean - low, high - mean], fmt="o-", color="black",
                   capsize=2)
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("turn-off from\ncurrent zero (ns)")
    lower.set_xlabel("trim code")
    lower.set_xticks(codes)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={
        "Description": "generated by tools/fixed_code_sweep.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Held-code sweep of the core at tt")
    parser.add_argument("--codes", default="0-15", help="first-last")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already in build/codeN")
    parser.add_argument("--png", default="doc/fixed_code_sweep.png")
    arguments = parser.parse_args()
    first, last = (int(part) for part in arguments.codes.split("-"))
    codes = list(range(first, last + 1))

    if not arguments.reuse:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for code in pool.map(run_code, codes):
                print(f"code {code} done", file=sys.stderr)

    rows = [summarise(code) for code in codes]
    table = ROOT / "build" / "fixed_code_sweep.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print("| code | turn-off from zero (ns) | range (ns) | LATE | X - VRECT before (mV) "
          "| qrev (%) | PCE (%) | VRECT (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['code']} | {row['toff_ns']:+.2f} | {row['toff_min_ns']:+.2f} to "
              f"{row['toff_max_ns']:+.2f} | {row['late']:.2f} | {row['x_mv']:+.1f} "
              f"| {row['qrev_pct']:.2f} | {row['pce_pct']:.2f} | {row['vrect']:.3f} |")
    untimed = sum(row["untimed"] for row in rows)
    if untimed:
        print(f"{untimed} turn-offs had no current zero within {SEARCH * 1e9:.0f} ns")

    plot(rows, ROOT / arguments.png)


if __name__ == "__main__":
    main()
