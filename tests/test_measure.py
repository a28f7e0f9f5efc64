import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F = measure.FREQUENCY
T = 1.0 / F
CASES = Path(__file__).parent / "cases"


def bench(cycles=60, points=400, release_cycle=10.0, done_cycle=54.0,
          vrect=1.2, load=3e3, coil_amplitude=1.0, coil_current=1.2e-3,
          pin_forward=2e-3, pin_reverse=0.0, iq=40e-6, tau_cycles=5.0):
    """A bench-shaped set of waveforms whose figures are known in closed form."""
    time = np.linspace(0.0, cycles * T, cycles * points + 1)
    phase = 2 * np.pi * F * time
    # VRECT climbs to 70% before reset release, then settles exponentially
    after = np.maximum(time - release_cycle * T, 0.0)
    out = vrect * (1.0 - 0.3 * np.exp(-after / (tau_cycles * T)))
    before = time < release_cycle * T
    out[before] = 0.7 * vrect * time[before] / (release_cycle * T)
    # the coil voltage and current in phase: P = V I / 2
    rfp = 0.5 * coil_amplitude * np.sin(phase)
    rfn = -rfp
    coil = coil_current * np.sin(phase)
    # pump current: forward half-sine on the first half, reverse on the second
    half = np.sin(phase)
    pin = np.where(half > 0, pin_forward * half, pin_reverse * half)
    x1 = vrect + 0.02 * np.sin(phase)
    x2 = vrect - 0.02 * np.sin(phase)
    rstn = np.where(time >= release_cycle * T, out, 0.0)
    # codes 10 and 5 at the end of the run
    bits = {f"v(xdut.t1_{bit})": np.full_like(time, out[-1] * ((10 >> bit) & 1)) for bit in range(4)}
    bits.update({f"v(xdut.t2_{bit})": np.full_like(time, out[-1] * ((5 >> bit) & 1)) for bit in range(4)})
    done = np.where(time >= done_cycle * T, out, 0.0)
    return {
        "time": time, "v(out)": out, "v(rfp)": rfp, "v(rfn)": rfn,
        "v(xdut.x1)": x1, "v(xdut.x2)": x2,
        "v(done)": done, "v(xdut.rstn)": rstn, "i(vcoil)": coil,
        "i(vpin)": pin, "i(vddam)": np.full_like(time, iq),
        "i(vload)": out / load,
        **bits,
    }


def test_known_bench():
    result = measure.figures(bench(), vdd=1.0)
    assert result["vrect"] == pytest.approx(1.2, rel=1e-3)
    # 1.2^2 / 3k = 480 uW out, 1.0 * 1.2 mA / 2 = 600 uW in
    assert result["pce_pct"] == pytest.approx(80.0, rel=2e-3)
    assert result["vcr_pct"] == pytest.approx(120.0, rel=1e-3)
    assert result["iq_ua"] == pytest.approx(40.0, rel=1e-6)
    assert result["qrev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["cal_cycles"] == pytest.approx(44.0, abs=0.05)
    # within 10% once 0.3 exp(-t/5) < 0.1: 5 ln 3 = 5.5 cycles
    assert result["settle_cycles"] == pytest.approx(5 * np.log(3), abs=0.05)
    assert result["x_overshoot_v"] == pytest.approx(0.02, abs=1e-3)
    assert result["release_us"] == pytest.approx(1e6 * 10 * T, rel=1e-3)


def test_reverse_charge_share():
    result = measure.figures(bench(pin_reverse=0.1e-3), vdd=1.0)
    assert result["qrev_pct"] == pytest.approx(5.0, rel=1e-3)


def test_signs_and_factors():
    # an input current of the opposite sign must not give a positive PCE
    waves = bench()
    waves["i(vcoil)"] = -waves["i(vcoil)"]
    with pytest.raises(measure.MeasureError):
        measure.figures(waves, vdd=1.0)
    # doubling the coil current halves the PCE
    result = measure.figures(bench(coil_current=2.4e-3), vdd=1.0)
    assert result["pce_pct"] == pytest.approx(40.0, rel=2e-3)


def test_window_mean_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 0.6, 1.0])
    values = 2.0 * time
    assert measure.window_mean(time, values, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.window_mean(time, values, 0.5, 1.0) == pytest.approx(1.5)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, -0.1, 0.5)


def test_release_takes_last_rise():
    # RSTN rises, falls again and rises for good: the last rise counts
    time = np.linspace(0, 10, 1001)
    vdda = np.ones_like(time)
    rstn = np.where((time > 2) & (time < 3) | (time > 6), 1.0, 0.0)
    assert measure.release_time(time, rstn, vdda) == pytest.approx(6.01, abs=0.011)
    assert measure.release_time(time, np.zeros_like(time), vdda) is None


def test_no_release_or_done_fails_figures():
    waves = bench()
    waves["v(xdut.rstn)"] = np.zeros_like(waves["time"])
    result = measure.figures(waves, vdd=1.0)
    assert result["cal_cycles"] == measure.NEVER
    assert result["settle_cycles"] == measure.NEVER
    waves = bench()
    waves["v(done)"] = np.zeros_like(waves["time"])
    assert measure.figures(waves, vdd=1.0)["cal_cycles"] == measure.NEVER


def test_settle_unequal_in_both_orders():
    # a late dip below the band moves the settle time after it, wherever it is
    for dip_cycle in (45.0, 30.0):
        waves = bench()
        time = waves["time"]
        dip = (time > dip_cycle * T) & (time < (dip_cycle + 1) * T)
        waves["v(out)"] = np.where(dip, 0.7, waves["v(out)"])
        waves["i(vload)"] = waves["v(out)"] / 3e3
        settle = measure.figures(waves, vdd=1.0)["settle_cycles"]
        assert settle == pytest.approx(dip_cycle + 1 - 10.0, abs=0.01)


def test_vrf_min_picks_lower_terminal_in_both_orders():
    for low, high in (("v(rfp)", "v(rfn)"), ("v(rfn)", "v(rfp)")):
        waves = bench()
        waves[low] = waves[low] - 0.3
        result = measure.figures(waves, vdd=1.0)
        assert result["vrf_min"] == pytest.approx(-0.8, abs=1e-3)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "rectifier_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / "rectifier_missing_column.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.txt")


def test_main_reads_files(tmp_path):
    waves = bench()
    names = list(measure.COLUMNS)
    data = np.column_stack([waves[name] for name in names])
    header = " ".join(names)
    np.savetxt(tmp_path / "rectifier.txt", data, header=header, comments="")
    (tmp_path / "rectifier.params").write_text("vdd = 1.0\nrload = 3000\n")
    assert measure.main(["measure", str(tmp_path)]) == 0
    (tmp_path / "rectifier.params").write_text("rload = 3000\n")
    assert measure.main(["measure", str(tmp_path)]) == 1


def test_device_vmax_known_and_both_sides():
    # X1 - RFN peaks at VRECT + 0.02 + 0.5 V in the known bench
    assert measure.figures(bench(), vdd=1.0)["dev_vmax"] == pytest.approx(1.72, abs=2e-3)
    for side, other in (("v(xdut.x1)", "v(xdut.x2)"), ("v(xdut.x2)", "v(xdut.x1)")):
        waves = bench()
        waves[side] = waves[side] + 0.1
        waves[other] = waves[other] - 0.1
        assert measure.figures(waves, vdd=1.0)["dev_vmax"] == pytest.approx(1.82, abs=2e-3)


def test_device_vmax_covers_calibration_not_start_up():
    waves = bench()
    time = waves["time"]
    # a 0.6 V spike on X1 during calibration counts, one before reset release does not
    during = np.abs(time - 30 * T) < 0.003 * T
    waves["v(xdut.x1)"] = waves["v(xdut.x1)"] + 0.6 * during
    result = measure.figures(waves, vdd=1.0)
    # X1 - RFN at 30 cycles, where RFN crosses zero: 1.2 + 0.6 V
    assert result["dev_vmax"] == pytest.approx(1.8, abs=0.01)
    assert result["dev_vmax_settled"] == pytest.approx(1.72, abs=2e-3)
    waves = bench()
    before = np.abs(time - 5 * T) < 0.01 * T
    waves["v(xdut.x1)"] = waves["v(xdut.x1)"] + 2.0 * before
    assert measure.figures(waves, vdd=1.0)["dev_vmax"] == pytest.approx(1.72, abs=2e-3)


def test_final_codes_keep_bit_order():
    result = measure.figures(bench(), vdd=1.0)
    assert (result["code1"], result["code2"]) == (10.0, 5.0)
