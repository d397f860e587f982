"""Known answers for the bench figures"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def square(time, frequency, low, high, delay=0.0):
    return [high if ((moment - delay) * frequency) % 1 < 0.5 else low for moment in time]


def regulation_data(tmp_path, ripple=0.010, frequency=10e6, vout=0.7):
    time = grid(4e-6, 1e-9)
    wave = [vout + ripple / 2 * math.sin(2 * math.pi * 1e6 * moment) for moment in time]
    columns = {
        "time": time,
        "v(vout)": wave,
        "v(vin)": [0.5] * len(time),
        "v(harv)": [0.5] * len(time),
        "i(vharv)": [-100e-6] * len(time),
        "i(vsink)": [30e-6] * len(time),
        "v(xdut.clk_a)": square(time, frequency, 0.0, 0.85),
        "v(psettle)": [1e-6] * len(time),
    }
    return write(tmp_path / "regulation.dat", columns)


def test_regulation_known_answer(tmp_path):
    print("regulation: 10 mV ripple, 10 MHz clock, 50 uW in, 21 uW out")
    figures = measure.regulation(measure.read(regulation_data(tmp_path)))
    assert figures["f_vco_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["vout_avg"] == pytest.approx(0.7, abs=1e-3)
    assert figures["iin_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(42.0, rel=1e-3)


def test_regulation_window_is_ten_periods(tmp_path):
    print("regulation: a 5 MHz clock gives a 2 us window")
    figures = measure.regulation(measure.read(regulation_data(tmp_path, frequency=5e6)))
    assert figures["f_vco_mhz"] == pytest.approx(5.0, rel=1e-3)


def test_regulation_slow_ring_takes_the_settled_span(tmp_path):
    print("regulation: a 1 MHz clock has too few edges, so the 3 us after settling are taken")
    figures = measure.regulation(measure.read(regulation_data(tmp_path, frequency=1e6)))
    assert figures["f_vco_mhz"] == pytest.approx(2 / 3, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=0.02)


def test_regulation_settling_outside_the_run_fails(tmp_path):
    print("regulation: a settling time past the end is refused")
    path = regulation_data(tmp_path)
    data = measure.read(path)
    data["v(psettle)"] = [5e-6] * len(data["time"])
    with pytest.raises(measure.MeasureError, match="settling time"):
        measure.regulation(data)


def startup_data(tmp_path, rise_at=3e-6, final=0.7, peak=0.0, enable_at=0.5e-6):
    time = grid(12e-6, 5e-9)
    vout = []
    for moment in time:
        if moment < enable_at:
            vout.append(0.0)
        elif moment < rise_at:
            vout.append(final * (moment - enable_at) / (rise_at - enable_at))
        else:
            vout.append(final + peak * math.exp(-(moment - rise_at) / 0.5e-6))
    columns = {
        "time": time,
        "v(vout)": vout,
        "v(en)": [0.4 if moment >= enable_at else 0.0 for moment in time],
        "v(harv)": [0.4] * len(time),
        "v(xdut.vctrl)": [0.01] * len(time),
        "v(xdut.vssg_sense)": [0.001] * len(time),
        "v(xdut.xgate.vboost)": [0.8 if moment > enable_at + 0.5e-6 else 0.0 for moment in time],
    }
    return write(tmp_path / "startup.dat", columns)


def test_startup_known_answer(tmp_path):
    print("startup: a ramp from EN at 0.5 us reaching 0.665 V at 2.875 us")
    figures = measure.startup(measure.read(startup_data(tmp_path)))
    assert figures["startup_us"] == pytest.approx(2.375, abs=0.01)
    assert figures["regulates"] == 1.0
    assert figures["vout_peak"] == pytest.approx(0.7, abs=1e-6)
    assert figures["vboost_1us"] == pytest.approx(0.8)


def test_startup_overshoot_counts(tmp_path):
    print("startup: a 0.2 V overshoot decaying with 0.5 us sets the time and the peak")
    figures = measure.startup(measure.read(startup_data(tmp_path, peak=0.2)))
    expected = 3e-6 + 0.5e-6 * math.log(0.2 / 0.035) - 0.5e-6
    assert figures["startup_us"] == pytest.approx(expected * 1e6, abs=0.02)
    assert figures["vout_peak"] == pytest.approx(0.9, abs=1e-3)


def test_startup_out_of_window_does_not_regulate(tmp_path):
    print("startup: settling at 0.6 V is a start-up but not a regulation")
    figures = measure.startup(measure.read(startup_data(tmp_path, final=0.6)))
    assert figures["regulates"] == 0.0


def test_startup_still_rising_is_not_settled(tmp_path):
    print("startup: a ramp still rising at the end counts as the whole run")
    figures = measure.startup(measure.read(startup_data(tmp_path, rise_at=30e-6, final=2.0)))
    assert figures["startup_us"] == pytest.approx(11.5, abs=0.01)
    assert figures["regulates"] == 0.0


def test_startup_without_enable_fails(tmp_path):
    print("startup: EN that never rises is an error")
    path = startup_data(tmp_path, enable_at=20e-6)
    with pytest.raises(measure.MeasureError, match="EN never rises"):
        measure.startup(measure.read(path))


def loadstep_data(tmp_path, dip_after_rise, dip_after_fall):
    time = grid(40e-6, 5e-9)
    step, vout = [], []
    for moment in time:
        step.append(min(1.0, max(0.0, (moment - 5e-6) / 1e-6)) if moment < 20e-6 else max(0.0, 1 - (moment - 20e-6) / 1e-6))
        if 5.1e-6 <= moment < 5.1e-6 + dip_after_rise:
            vout.append(0.64)
        elif 20.1e-6 <= moment < 20.1e-6 + dip_after_fall:
            vout.append(0.76)
        else:
            vout.append(0.70)
    columns = {"time": time, "v(vout)": vout, "v(pstep)": step, "v(xdut.vctrl)": [0.2] * len(time)}
    return write(tmp_path / "loadstep.dat", columns)


@pytest.mark.parametrize("after_rise, after_fall", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_loadstep_takes_the_longer_edge(tmp_path, after_rise, after_fall):
    print(f"loadstep: excursions of {after_rise * 1e6:g} us after the rise and {after_fall * 1e6:g} us after the fall, each 0.1 us into its edge")
    figures = measure.loadstep(measure.read(loadstep_data(tmp_path, after_rise, after_fall)))
    assert figures["settle_us"] == pytest.approx(7.1, abs=0.02)
    assert figures["settle_rise_us"] == pytest.approx(after_rise * 1e6 + 0.1, abs=0.02)
    assert figures["settle_fall_us"] == pytest.approx(after_fall * 1e6 + 0.1, abs=0.02)
    assert figures["vout_min"] == pytest.approx(0.64)
    assert figures["vout_max"] == pytest.approx(0.76)


def test_loadstep_never_leaving_settles_at_once(tmp_path):
    print("loadstep: no excursion gives zero")
    figures = measure.loadstep(measure.read(loadstep_data(tmp_path, 0.0, 0.0)))
    assert figures["settle_us"] == pytest.approx(0.0, abs=1e-6)


def sleep_data(tmp_path, gate_off, ring_off):
    time = grid(10e-6, 5e-9)
    columns = {
        "time": time,
        "v(vout)": [0.7] * len(time),
        "v(en)": [0.6 if moment < 2e-6 else 0.0 for moment in time],
        "v(harv)": [0.6] * len(time),
        "i(vharv)": [-50e-6 if moment < 2e-6 else -0.4e-6 for moment in time],
        "v(xdut.xgate.vboost)": [1.1 if moment < 2e-6 + gate_off else 0.0 for moment in time],
        "v(xdut.clk_a)": [v if moment < 2e-6 + ring_off else 0.0 for moment, v in zip(time, square(time, 20e6, 0.0, 1.0))],
    }
    return write(tmp_path / "sleep.dat", columns)


@pytest.mark.parametrize("gate_off, ring_off", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_sleep_waits_for_both(tmp_path, gate_off, ring_off):
    print(f"sleep: gate off after {gate_off * 1e6:g} us, ring after {ring_off * 1e6:g} us")
    figures = measure.sleep(measure.read(sleep_data(tmp_path, gate_off, ring_off)))
    assert figures["gate_off_us"] == pytest.approx(1.2, abs=0.06)
    assert figures["iin_ua"] == pytest.approx(0.4, rel=1e-6)


def test_missing_column_fails(tmp_path):
    print("a file without the VOUT column is refused")
    path = regulation_data(tmp_path)
    lines = path.read_text().splitlines()
    trimmed = [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(vout\\)"):
        measure.regulation(measure.read(path))


def test_garbled_files_fail():
    print("garbled and empty files are refused")
    for name, message in [("garbled.dat", "not a number"), ("short_row.dat", "values for"), ("empty.dat", "fewer than two")]:
        with pytest.raises(measure.MeasureError, match=message):
            measure.read(CASES / name)


def test_missing_file_fails(tmp_path):
    print("a missing file is refused and the command exits non-zero")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read(tmp_path / "absent.dat")
    assert measure.main(["measure.py", "regulation", str(tmp_path / "absent.dat")]) == 1
    assert measure.main(["measure.py", "nobench"]) == 2


def test_command_prints_figures(tmp_path, capsys):
    print("the command prints name = value lines")
    assert measure.main(["measure.py", "regulation", str(regulation_data(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "f_vco_mhz = 10" in printed
    assert "efficiency_pct = 42" in printed


def restart_data(tmp_path, restart_delay):
    time = grid(30e-6, 5e-9)
    enable = [0.4 if 0.5e-6 <= moment < 10e-6 or moment >= 20e-6 else 0.0 for moment in time]
    vout = []
    for moment in time:
        if moment < 20e-6:
            vout.append(0.7 if 3e-6 <= moment < 10e-6 else 0.3)
        else:
            vout.append(0.3 if moment < 20e-6 + restart_delay else 0.7)
    columns = {
        "time": time,
        "v(vout)": vout,
        "v(en)": enable,
        "v(harv)": [0.4] * len(time),
        "v(xdut.vctrl)": [0.0 if moment < 20e-6 else 0.02 for moment in time],
        "v(xdut.vssg_sense)": [0.001] * len(time),
        "v(xdut.xgate.vboost)": [0.8] * len(time),
    }
    return write(tmp_path / "restart.dat", columns)


@pytest.mark.parametrize("delay", [1e-6, 4e-6])
def test_restart_counts_from_the_second_enable(tmp_path, delay):
    print(f"restart: VOUT back {delay * 1e6:g} us after the second rise of EN")
    figures = measure.restart(measure.read(restart_data(tmp_path, delay)))
    assert figures["restart_us"] == pytest.approx(delay * 1e6, abs=0.02)
    assert figures["regulates"] == 1.0


def test_restart_needs_a_second_enable(tmp_path):
    print("restart: a single rise of EN is an error")
    with pytest.raises(measure.MeasureError, match="second time"):
        measure.restart(measure.read(startup_data(tmp_path)))


def ring_data(tmp_path, swap=False, late=None):
    time = grid(9e-6, 1e-9)
    period = 100e-9
    segment = [0.0 if moment < 3e-6 else 1.0 if moment < 6e-6 else 2.0 for moment in time]
    order = list(measure.RING_ORDER)
    if swap:
        order[1], order[2] = order[2], order[1]
    enable = [0.5 if moment >= 0.1e-6 else 0.0 for moment in time]
    columns = {"time": time, "v(harv)": [0.5] * len(time), "v(en)": enable, "v(pseg)": segment}
    columns["v(clk_a)"] = [0.8 if ((moment - 0.2e-6) / period) % 1 < 0.5 and moment > 0.2e-6 else 0.0 for moment in time]
    for place, name in enumerate(order):
        delay = place * period / 10 + (late[1] if late and late[0] == name else 0.0)
        columns[f"v(xp.{name})"] = [0.7 if ((moment - delay) / period) % 1 < 0.5 else 0.0 for moment in time]
    return write(tmp_path / "ring.dat", columns)


def test_ring_known_answer(tmp_path):
    print("ring: 10 MHz, ten phases 36 degrees apart")
    figures = measure.ring(measure.read(ring_data(tmp_path)))
    assert figures["f_mhz_vc0"] == pytest.approx(10.0, rel=1e-3)
    assert figures["phase_error_pct"] == pytest.approx(0.0, abs=1.5)
    assert figures["ring_swing_ratio"] == pytest.approx(1.6)
    assert figures["drive_swing_ratio"] == pytest.approx(1.4)
    assert figures["start_us"] == pytest.approx(0.1, abs=0.005)


def test_ring_swapped_phases_show(tmp_path):
    print("ring: two phases swapped give a 10 % phase error")
    figures = measure.ring(measure.read(ring_data(tmp_path, swap=True)))
    assert figures["phase_error_pct"] == pytest.approx(10.0, abs=1.5)


def doubler_data(tmp_path):
    time = grid(9e-6, 1e-9)
    period = 100e-9
    segment = [0.0 if moment < 3e-6 else 1.0 if moment < 6e-6 else 2.0 for moment in time]
    plate = [0.7 if (moment / period) % 1 < 0.5 else 0.0 for moment in time]
    columns = {
        "time": time,
        "v(harv)": [0.4] * len(time),
        "v(pseg)": segment,
        "i(vload)": [40e-6 if value == 0 else 30e-6 if value == 1 else 20e-6 for value in segment],
        "v(xp.ph0)": plate,
    }
    return write(tmp_path / "doubler.dat", columns)


def test_doubler_known_answer(tmp_path):
    print("doubler: 40, 30 and 20 uA, plate swing 0.7 V on 0.4 V")
    figures = measure.doubler(measure.read(doubler_data(tmp_path)))
    assert figures["iout_06_ua"] == pytest.approx(40.0)
    assert figures["iout_07_ua"] == pytest.approx(30.0)
    assert figures["iout_07_vc005_ua"] == pytest.approx(20.0)
    assert figures["plate_swing_ratio"] == pytest.approx(1.75)


def test_ring_late_last_phase_is_taken_modulo_the_period(tmp_path):
    print("ring: ph9 7 ns late rises 3 ns before ph0 and still reads as a 7 % error")
    figures = measure.ring(measure.read(ring_data(tmp_path, late=("ph9", 7e-9))))
    assert figures["phase_error_pct"] == pytest.approx(7.0, abs=1.5)
