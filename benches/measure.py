"""Figures of the rectifier bench, from the waveforms that its deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 13.56e6
WINDOW_CYCLES = 10
SETTLE_BAND = 0.1
NEVER = 9999.0

COLUMNS = ("time", "v(out)", "v(rfp)", "v(rfn)", "v(xdut.x1)", "v(xdut.x2)",
           "v(done)", "v(xdut.rstn)", "i(vcoil)", "i(vpin)", "i(vddam)",
           "i(vload)") + tuple(f"v(xdut.t{side}_{bit})" for side in (1, 2) for bit in range(4))


class MeasureError(Exception):
    pass


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in names}


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line:
            key, value = line.split("=", 1)
            params[key.strip()] = float(value)
    for key in ("vdd", "rload"):
        if key not in params:
            raise MeasureError(f"{path}: no {key}")
    return params


def window_mean(time, values, start, stop):
    """Mean of a sampled signal over [start, stop], trapezoidal on uneven steps."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def window_integral(time, values, start, stop):
    return window_mean(time, values, start, stop) * (stop - start)


# below this VDDA no logic level means anything
LOGIC_MIN_VDDA = 0.5


def logic_high(signal, vdda):
    return (signal > 0.5 * vdda) & (vdda > LOGIC_MIN_VDDA)


def release_time(time, rstn, vdda):
    """Last rise of RSTN through half of VDDA, after which it stays high."""
    high = logic_high(rstn, vdda)
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    if len(low) == 0:
        return float(time[0])
    return float(time[low[-1] + 1])


def settle_time(time, vrect, final, start):
    """Time after start from which VRECT stays within the band about final."""
    outside = np.abs(vrect - final) > SETTLE_BAND * final
    outside &= time >= start
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        return None
    return float(time[last + 1])


def reverse_share(time, current, start, stop):
    """Charge flowing back into the pump, as a share of the charge flowing out."""
    forward = window_integral(time, np.maximum(current, 0.0), start, stop)
    reverse = window_integral(time, np.maximum(-current, 0.0), start, stop)
    if forward <= 0:
        raise MeasureError("no forward charge")
    return reverse / forward


def final_code(waves, side):
    """Trim code of one comparator at the end of the run, MSB first in the bits."""
    vdda = waves["v(out)"][-1]
    code = 0
    for bit in range(3, -1, -1):
        level = waves[f"v(xdut.t{side}_{bit})"][-1]
        code = 2 * code + (1 if level > 0.5 * vdda else 0)
    return code


def device_vmax(waves, keep):
    """Largest voltage across any power device: clamps, charge and pump switches."""
    x1, x2 = waves["v(xdut.x1)"], waves["v(xdut.x2)"]
    rfp, rfn, vrect = waves["v(rfp)"], waves["v(rfn)"], waves["v(out)"]
    across = (rfp, rfn, x1 - rfn, x2 - rfp, vrect - x1, vrect - x2)
    return float(max(np.max(np.abs(v[keep])) for v in across))


def figures(waves, vdd, frequency=FREQUENCY):
    time = waves["time"]
    period = 1.0 / frequency
    stop = float(time[-1])
    start = stop - WINDOW_CYCLES * period
    vrect = waves["v(out)"]

    # power, VRECT and quiescent current over the window
    v_coil = waves["v(rfp)"] - waves["v(rfn)"]
    p_in = window_mean(time, v_coil * waves["i(vcoil)"], start, stop)
    p_out = window_mean(time, vrect * waves["i(vload)"], start, stop)
    if p_in <= 0:
        raise MeasureError("no input power")
    final = window_mean(time, vrect, start, stop)
    result = {
        "vrect": final,
        "pce_pct": 100.0 * p_out / p_in,
        "vcr_pct": 100.0 * final / vdd,
        "qrev_pct": 100.0 * reverse_share(time, waves["i(vpin)"], start, stop),
        "iq_ua": 1e6 * window_mean(time, waves["i(vddam)"], start, stop),
        "vrect_peak": float(np.max(vrect)),
        "vrf_min": float(min(np.min(waves["v(rfp)"][time >= start]),
                             np.min(waves["v(rfn)"][time >= start]))),
        "x_overshoot_v": float(np.max(np.maximum(waves["v(xdut.x1)"], waves["v(xdut.x2)"])[time >= start]
                                      - vrect[time >= start])),
        "dev_vmax": device_vmax(waves, time >= start),
        "dev_vmax_settled": device_vmax(waves, time >= start),
        "pin_uw": 1e6 * p_in,
        "pout_uw": 1e6 * p_out,
    }

    result["code1"] = float(final_code(waves, 1))
    result["code2"] = float(final_code(waves, 2))

    # cycle counts from reset release
    release = release_time(time, waves["v(xdut.rstn)"], vrect)
    if release is None:
        result["cal_cycles"] = NEVER
        result["settle_cycles"] = NEVER
        return result
    result["release_us"] = 1e6 * release
    # the device-voltage row covers the calibration as well as the settled cycles
    result["dev_vmax"] = device_vmax(waves, time >= release)
    result["vrect_release"] = float(np.interp(release, time, vrect))
    done_high = logic_high(waves["v(done)"], vrect)
    done = time[1:][~done_high[:-1] & done_high[1:]]
    done = done[done > release]
    result["cal_cycles"] = (done[0] - release) / period if len(done) else NEVER
    if len(done):
        result["done_us"] = 1e6 * done[0]
    settled = settle_time(time, vrect, final, release)
    result["settle_cycles"] = NEVER if settled is None else (settled - release) / period
    if settled is not None:
        result["settle_us"] = 1e6 * settled
    return result


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("measure: no run folder", file=sys.stderr)
        return 1
    try:
        params = read_params(folder / "rectifier.params")
        waves = read_waveforms(folder / "rectifier.txt")
        result = figures(waves, params["vdd"])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
