"""Known answers for the zero that the compensation bench reads"""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_bench(folder, stand_in=None):
    (folder / "benches").mkdir()
    (folder / "circuits").mkdir()
    shutil.copy(ROOT / "benches" / "compensation.sp", folder / "benches")
    if stand_in:
        shutil.copy(CASES / stand_in, folder / "circuits" / "ota.sp")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", "compensation.sp"], cwd=folder / "benches", capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def zero_khz(log):
    return [float(value) for value in re.findall(r"^zero_khz\s*=\s*(\S+)", log, re.M)]


def phase_crossing_khz(output_resistance, output_capacitance, series_resistance, capacitance):
    """Frequency above the output pole at which the phase of the stand-in's impedance rises through -45 degrees."""

    def phase(frequency):
        omega = 2 * math.pi * frequency
        admittance = 1 / output_resistance + 1j * omega * output_capacitance + 1 / (series_resistance + 1 / (1j * omega * capacitance))
        return math.degrees(cmath.phase(1 / admittance))

    low, high = 1 / (2 * math.pi * series_resistance * capacitance), 1e6
    assert phase(low) < -45 < phase(high)
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) < -45 else (low, middle)
    return low / 1e3


def test_zero_of_a_known_network(tmp_path):
    found = zero_khz(run_bench(tmp_path, "compensation_rc.sp"))
    assert len(found) == 1
    expected = phase_crossing_khz(10e6, 0.2e-12, 100e3, 4e-12)
    assert expected == pytest.approx(1e-3 / (2 * math.pi * 100e3 * 4e-12), rel=0.15)
    assert found[0] == pytest.approx(expected, rel=0.02)


def test_no_zero_without_a_series_resistor(tmp_path):
    log = run_bench(tmp_path, "compensation_c.sp")
    assert zero_khz(log) == []
    assert "zero_hz" in log and "failed" in log


def test_no_zero_without_the_circuit(tmp_path):
    assert zero_khz(run_bench(tmp_path)) == []
