import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "benches" / "gbmeasure.py"
sys.path.insert(0, str(SCRIPT.parent))

import gbmeasure  # noqa: E402


# HELPERS

def write_table(path, columns):
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in zip(*data):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def passes(capsys, *argv):
    code = gbmeasure.main([str(item) for item in argv])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.err == ""
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def dead(capsys, *argv):
    # a dead reference still prints, with the whole window as its time
    code = gbmeasure.main([str(item) for item in argv])
    captured = capsys.readouterr()
    assert code == 0
    assert "dead reference" in captured.err
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    assert figures["t_en_dead"] == 1
    return figures


def fails(capsys, *argv):
    code = gbmeasure.main([str(item) for item in argv])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    return captured.err


# SETTLE

def settle_args(path, start, nominal, *extra):
    return ["settle", path, "--column", "v(vref)", "--start", start, "--nominal", nominal,
            "--prefix", "t_en", *extra]


def test_settle_first_order_rising(tmp_path, capsys):
    tau, start, final = 2e-6, 5e-6, 0.6
    time = np.linspace(0, start + 25 * tau, 8001)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    path = write_table(tmp_path / "rise.dat", [("time", time), ("v(vref)", signal)])
    figures = passes(capsys, *settle_args(path, start, 0.6))
    assert figures["t_en_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=1e-3)
    assert figures["t_en_peak_pct"] == pytest.approx(0.0, abs=1e-6)


def test_settle_first_order_falling(tmp_path, capsys):
    tau, start, final = 3e-6, 1e-6, 0.9
    time = np.arange(8001) * 10e-9
    signal = np.where(time < start, 1.25 * final,
                      final * (1 + 0.25 * np.exp(-(time - start) / tau)))
    path = write_table(tmp_path / "fall.dat", [("time", time), ("v(vref)", signal)])
    figures = passes(capsys, *settle_args(path, start, 0.9))
    assert figures["t_en_us"] == pytest.approx(tau * math.log(25) * 1e6, rel=1e-3)
    assert figures["t_en_peak_pct"] == pytest.approx(25.0, rel=1e-4)


def underdamped_error(tau, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * omega * tau) * (np.cos(damped * tau)
                                          + zeta / math.sqrt(1 - zeta ** 2)
                                          * np.sin(damped * tau))


def test_settle_underdamped_second_order(tmp_path, capsys):
    zeta, omega, start, final, band = 0.3, 2 * math.pi * 100e3, 10e-6, 0.9, 0.01
    time = np.linspace(0, start + 150e-6, 20001)
    tau = np.clip(time - start, 0, None)
    signal = np.where(time < start, 0.0, final * (1 - underdamped_error(tau, zeta, omega)))
    path = write_table(tmp_path / "ring.dat", [("time", time), ("v(vref)", signal)])

    # Last band entry from the closed form: dense scan, then bisection
    dense = np.linspace(0, 150e-6, 2_000_001)
    outside = np.flatnonzero(np.abs(underdamped_error(dense, zeta, omega)) > band)
    low, high = dense[outside[-1]], dense[outside[-1] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(underdamped_error(middle, zeta, omega)) > band:
            low = middle
        else:
            high = middle
    overshoot = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))

    figures = passes(capsys, *settle_args(path, start, 0.9))
    assert figures["t_en_us"] == pytest.approx(high * 1e6, rel=2e-4)
    assert figures["t_en_peak_pct"] == pytest.approx(overshoot, rel=1e-4)


def test_settle_ngspice_rc_step(capsys):
    figures = passes(capsys, "settle", CASES / "settle_rc.dat", "--column", "v(out)",
                     "--start", 2e-6, "--nominal", 0.9, "--prefix", "t_ramp")
    assert figures["t_ramp_us"] == pytest.approx(math.log(100), rel=1e-3)
    assert figures["t_ramp_peak_pct"] == pytest.approx(0.0, abs=1e-4)


def excursion_signal(first, second):
    # 1 us samples, vertices on samples, so linear interpolation is exact
    time = np.arange(0, 13) * 1e-6
    relative = np.zeros(13)
    relative[4] = first
    relative[8] = second
    return time, 0.6 * (1 + relative)


@pytest.mark.parametrize("first, second, settle_us", [
    (0.05, -0.02, 8.5 - 2),
    (-0.02, 0.05, 8.8 - 2),
])
def test_settle_last_entry_and_peak_in_both_orders(tmp_path, capsys, first, second, settle_us):
    time, signal = excursion_signal(first, second)
    path = write_table(tmp_path / "two.dat", [("time", time), ("v(vref)", signal)])
    figures = passes(capsys, *settle_args(path, 2e-6, 0.6))
    assert figures["t_en_us"] == pytest.approx(settle_us, rel=1e-6)
    assert figures["t_en_peak_pct"] == pytest.approx(5.0, rel=1e-6)


def test_settle_inside_band_throughout(tmp_path, capsys):
    time, signal = excursion_signal(0.005, -0.004)
    path = write_table(tmp_path / "quiet.dat", [("time", time), ("v(vref)", signal)])
    figures = passes(capsys, *settle_args(path, 1e-6, 0.6))
    assert figures["t_en_us"] == 0
    assert figures["t_en_peak_pct"] == pytest.approx(0.5, rel=1e-6)


def test_settle_start_between_samples(tmp_path, capsys):
    time, signal = excursion_signal(0.05, 0.0)
    path = write_table(tmp_path / "late.dat", [("time", time), ("v(vref)", signal)])
    figures = passes(capsys, *settle_args(path, 4.5e-6, 0.6))
    assert figures["t_en_us"] == pytest.approx(4.8 - 4.5, rel=1e-6)
    assert figures["t_en_peak_pct"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("final, nominal", [(0.4, 0.9), (1.0, 0.9), (0.53, 0.6)])
def test_settle_dead_reference_fails(tmp_path, capsys, final, nominal):
    time = np.linspace(0, 20e-6, 201)
    signal = final * (1 - np.exp(-time / 1e-6))
    path = write_table(tmp_path / "dead.dat", [("time", time), ("v(vref)", signal)])
    figures = dead(capsys, *settle_args(path, 0, nominal))
    assert figures["t_en_us"] == pytest.approx(20.0)
    assert figures["t_en_peak_pct"] == pytest.approx(100 * (max(final, 0) - nominal) / nominal, rel=1e-3)


def test_settle_alive_within_valid(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    signal = 0.85 * (1 - np.exp(-time / 1e-6))
    path = write_table(tmp_path / "low.dat", [("time", time), ("v(vref)", signal)])
    passes(capsys, *settle_args(path, 0, 0.9))


@pytest.mark.parametrize("setting, nominal", [("0", 0.6), ("1", 0.9), ("0.0", 0.6), ("1.0", 0.9)])
def test_settle_nominal_from_range(tmp_path, capsys, monkeypatch, setting, nominal):
    time = np.linspace(0, 20e-6, 201)
    path = write_table(tmp_path / "range.dat", [("time", time), ("v(vref)", np.full(201, nominal))])
    monkeypatch.setenv("SIGNOFF_RANGE", setting)
    passes(capsys, "settle", path, "--column", "v(vref)", "--start", 0, "--prefix", "t_en")
    other = write_table(tmp_path / "other.dat",
                        [("time", time), ("v(vref)", np.full(201, 1.5 - nominal))])
    dead(capsys, "settle", other, "--column", "v(vref)", "--start", 0, "--prefix", "t_en")


@pytest.mark.parametrize("setting", [None, "2", "", "0.5"])
def test_settle_without_nominal_or_range_fails(tmp_path, capsys, monkeypatch, setting):
    time = np.linspace(0, 20e-6, 201)
    path = write_table(tmp_path / "range.dat", [("time", time), ("v(vref)", np.full(201, 0.6))])
    if setting is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", setting)
    assert "SIGNOFF_RANGE" in fails(capsys, "settle", path, "--column", "v(vref)",
                                    "--start", 0, "--prefix", "t_en")


def test_settle_file_ends_before_start(tmp_path, capsys):
    time, signal = excursion_signal(0.05, 0.0)
    path = write_table(tmp_path / "short.dat", [("time", time), ("v(vref)", signal)])
    assert "ends at" in fails(capsys, *settle_args(path, 20e-6, 0.6))


def test_settle_band_entered_in_last_interval_fails(tmp_path, capsys):
    time = np.arange(0, 6) * 1e-6
    signal = 0.6 * np.array([0.0, 0.5, 0.8, 0.9, 0.95, 1.0])
    path = write_table(tmp_path / "late.dat", [("time", time), ("v(vref)", signal)])
    assert "last sample interval" in fails(capsys, *settle_args(path, 0, 0.6))


def test_settle_missing_column_fails(capsys):
    assert "no column v(vref)" in fails(capsys, *settle_args(CASES / "settle_rc.dat", 2e-6, 0.9))


# BOX TC

GRID = np.arange(-20.0, 85.0 + 1e-9, 5.0)


def boxtc_args(path, *extra):
    return ["boxtc", path, "--x", "temp-sweep", "--column", "v(vref)", *extra]


@pytest.mark.parametrize("slope", [25e-6, -25e-6])
def test_boxtc_linear_both_signs(tmp_path, capsys, slope):
    signal = 0.6 * (1 + slope * (GRID - 32.5))
    path = write_table(tmp_path / "line.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    assert passes(capsys, *boxtc_args(path))["tc_ppm"] == pytest.approx(25.0, rel=1e-5)


@pytest.mark.parametrize("vertex, curvature", [(30.0, -4e-6), (35.0, -4e-6), (40.0, 3e-6)])
def test_boxtc_parabola_extremes_anywhere(tmp_path, capsys, vertex, curvature):
    signal = 0.9 * (1 + curvature * (GRID - vertex) ** 2)
    path = write_table(tmp_path / "bow.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    far = max(vertex + 20, 85 - vertex)
    spread = 0.9 * abs(curvature) * far ** 2
    mean = 0.9 * (1 + curvature * sum((t - vertex) ** 2 for t in GRID) / len(GRID))
    expected = spread / (mean * 105) * 1e6
    assert passes(capsys, *boxtc_args(path))["tc_ppm"] == pytest.approx(expected, rel=1e-5)


def test_boxtc_ngspice_temperature_sweep(capsys):
    temperature = np.arange(-20.0, 85.0 + 1e-9, 5.0)
    divider = 1 / (2 + 1e-4 * (temperature - 27))
    expected = (divider.max() - divider.min()) / (divider.mean() * 105) * 1e6
    figures = passes(capsys, "boxtc", CASES / "tc_divider.dat", "--x", "temp-sweep",
                     "--column", "v(out)")
    assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("temperatures", [
    np.linspace(-20, 85, 11),
    np.linspace(-20, 80, 21),
    np.linspace(-15, 85, 21),
])
def test_boxtc_coverage_fails(tmp_path, capsys, temperatures):
    signal = 0.6 * (1 + 1e-5 * temperatures)
    path = write_table(tmp_path / "few.dat", [("temp-sweep", temperatures), ("v(vref)", signal)])
    fails(capsys, *boxtc_args(path))


@pytest.mark.parametrize("settled, expected_pct", [(0.6 * 1.001, -0.0999), (0.6 * 0.9985, 0.1502)])
def test_boxtc_check_passes_with_signed_difference(tmp_path, capsys, settled, expected_pct):
    signal = 0.6 * (1 + 20e-6 * (GRID - 27))
    sweep = write_table(tmp_path / "sweep.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    transient = write_table(tmp_path / "tran.dat",
                            [("time", [0.0, 1e-6, 2e-6]), ("v(xdut.vref)", [0.0, 0.3, settled])])
    figures = passes(capsys, *boxtc_args(sweep, "--check-file", transient,
                                         "--check-column", "v(xdut.vref)", "--check-x", 27))
    assert figures["tc_check_pct"] == pytest.approx(expected_pct, rel=2e-3)
    assert figures["tc_ppm"] == pytest.approx(20 / (1 + 20e-6 * 5.5), rel=1e-5)


@pytest.mark.parametrize("settled", [0.6 * 1.003, 0.6 * 0.997])
def test_boxtc_check_catches_false_point(tmp_path, capsys, settled):
    signal = 0.6 * (1 + 20e-6 * (GRID - 27))
    sweep = write_table(tmp_path / "sweep.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    transient = write_table(tmp_path / "tran.dat",
                            [("time", [0.0, 1e-6]), ("v(vref)", [0.0, settled])])
    error = fails(capsys, *boxtc_args(sweep, "--check-file", transient,
                                      "--check-column", "v(vref)", "--check-x", 27))
    assert "false operating point" in error


def test_boxtc_check_needs_all_options(tmp_path, capsys):
    signal = 0.6 * (1 + 20e-6 * GRID)
    sweep = write_table(tmp_path / "sweep.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    fails(capsys, *boxtc_args(sweep, "--check-file", sweep, "--check-x", 27))


def test_boxtc_check_point_outside_sweep(tmp_path, capsys):
    signal = 0.6 * (1 + 20e-6 * GRID)
    sweep = write_table(tmp_path / "sweep.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    fails(capsys, *boxtc_args(sweep, "--check-file", sweep, "--check-column", "v(vref)",
                              "--check-x", 100))


def test_boxtc_missing_check_file(tmp_path, capsys):
    signal = 0.6 * (1 + 20e-6 * GRID)
    sweep = write_table(tmp_path / "sweep.dat", [("temp-sweep", GRID), ("v(vref)", signal)])
    assert "missing" in fails(capsys, *boxtc_args(sweep, "--check-file", tmp_path / "none.dat",
                                                  "--check-column", "v(vref)", "--check-x", 27))


# PSRR

def psrr_args(path, *extra):
    return ["psrr", path, "--freq", "frequency", "--supply", "v(vdd)", "--output", "v(vref)",
            *extra]


def divider_psrr(frequency):
    upper, lower, capacitance = 999e3, 1e3, 320e-9
    parallel = upper * lower / (upper + lower)
    gain = lower / (upper + lower) / abs(1 + 2j * math.pi * frequency * capacitance * parallel)
    return -20 * math.log10(gain)


@pytest.mark.parametrize("at, tolerance", [(1e3, 0.01), (700.0, 0.1)])
def test_psrr_ngspice_divider(capsys, at, tolerance):
    figures = passes(capsys, "psrr", CASES / "psrr_rc.dat", "--freq", "frequency",
                     "--supply", "v(vdd)", "--output", "v(out)", "--at", at)
    assert figures["psrr_db"] == pytest.approx(divider_psrr(at), abs=tolerance)


def test_psrr_single_pole_with_rotated_supply(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    supply = 0.5 * np.exp(-1j * math.radians(40)) * np.ones_like(frequency)
    output = supply * 3e-3 / (1 + 1j * frequency / 200)
    path = write_table(tmp_path / "pole.dat",
                       [("frequency", frequency), ("v(vref)", output), ("v(vdd)", supply)])
    expected = -20 * math.log10(3e-3 / math.sqrt(1 + 25))
    assert passes(capsys, *psrr_args(path))["psrr_db"] == pytest.approx(expected, abs=0.01)
    expected = -20 * math.log10(3e-3 / math.sqrt(1 + 0.25))
    figures = passes(capsys, *psrr_args(path, "--at", 100))
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("at", [5.0, 2e5])
def test_psrr_outside_sweep_fails(capsys, at):
    fails(capsys, "psrr", CASES / "psrr_rc.dat", "--freq", "frequency",
          "--supply", "v(vdd)", "--output", "v(out)", "--at", at)


def test_psrr_needs_complex_columns(capsys):
    error = fails(capsys, "psrr", CASES / "real_ac.dat", "--freq", "frequency",
                  "--supply", "vdb(vdd)", "--output", "vdb(vref)")
    assert "complex" in error


# TIAN

def unilateral_runs(frequency, loop_gain, driver_impedance, load_impedance):
    # Driver: v_og = -G v_pg + Z1 i, with i flowing from the network into og; load: Z2 to ground.
    # G is picked so that the loop gain G Z2 / (Z1 + Z2) is the wanted one.
    ratio = driver_impedance / load_impedance
    forward = loop_gain * (driver_impedance + load_impedance) / load_impedance
    driver_v = -(forward + ratio) / (1 + forward + ratio)
    load_v = driver_v + 1
    probe_v = -load_v / load_impedance
    node_i = driver_impedance / (1 + forward + ratio)
    probe_i = -node_i / load_impedance
    voltage_run = [("frequency", frequency), ("v(og)", driver_v), ("v(pg)", load_v),
                   ("i(vprobe)", probe_v)]
    current_run = [("frequency", frequency), ("v(og)", node_i), ("v(pg)", node_i),
                   ("i(vprobe)", probe_i)]
    return voltage_run, current_run, forward + ratio


def single_injection_misses(frequency, single, figures):
    # Voltage injection alone, -v(og)/v(pg), must not reproduce the answer,
    # or the case would not tell Tian's method from it.
    try:
        margin, _, _, unity_khz = gbmeasure.measure_loop(frequency, single)
    except gbmeasure.MeasureError:
        return True
    return abs(margin - figures["pm_deg"]) > 10 or abs(unity_khz / figures["ugf_khz"] - 1) > 0.5


def write_runs(tmp_path, voltage_run, current_run):
    return (write_table(tmp_path / "tian_v.dat", voltage_run),
            write_table(tmp_path / "tian_i.dat", current_run))


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_tian_ngspice_three_pole_loop(capsys):
    transconductance = 125e-6 * 1e-3 * 1e-3
    parallel, capacitance = 80e3, 2e-9
    stages = [(10e3, 8e-12), (10e3, 2e-12)]

    def loop_gain(frequency):
        value = transconductance * parallel * 10e3 * 10e3
        value /= 1 + 2j * math.pi * frequency * parallel * capacitance
        for resistance, load in stages:
            value /= 1 + 2j * math.pi * frequency * resistance * load
        return value

    def phase(frequency):
        poles = [parallel * capacitance] + [r * c for r, c in stages]
        return -sum(math.degrees(math.atan(2 * math.pi * frequency * t)) for t in poles)

    def bisect(function, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (function(low) > 0) == (function(middle) > 0):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    unity = bisect(lambda f: abs(loop_gain(f)) - 1, 1e3, 1e8)
    inverted = bisect(lambda f: phase(f) + 180, 1e3, 1e9)
    figures = passes(capsys, "tian", CASES / "tian_loop_v.dat", CASES / "tian_loop_i.dat")
    assert figures["pm_deg"] == pytest.approx(180 + phase(unity), abs=0.1)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=3e-3)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(loop_gain(inverted))), abs=0.05)
    assert figures["gm_found"] == 1

    voltage_run = gbmeasure.read_table(str(CASES / "tian_loop_v.dat"))
    single = -voltage_run.complex("v(og)") / voltage_run.complex("v(pg)")
    assert single_injection_misses(voltage_run.real("frequency"), single, figures)


def test_tian_unilateral_two_pole(tmp_path, capsys):
    frequency = np.logspace(-1, 8, 361)
    first, second = 50.0, 300e3
    loop_gain = two_pole(frequency, 2000.0, first, second)
    driver = np.full_like(frequency, 3e6, dtype=complex)
    load = 1e6 / (1 + 2j * math.pi * frequency * 1e6 * 1e-12)
    voltage_run, current_run, single = unilateral_runs(frequency, loop_gain, driver, load)
    paths = write_runs(tmp_path, voltage_run, current_run)

    # |T| = 1 solved on the closed form
    square = (first * second) ** 2
    sum_square = first ** 2 + second ** 2
    unity = math.sqrt((-sum_square + math.sqrt(sum_square ** 2 + 4 * (2000 ** 2 - 1) * square)) / 2)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    figures = passes(capsys, "tian", *paths)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=3e-3)
    assert figures["gm_found"] == 0
    assert figures["gm_db"] == 99

    assert single_injection_misses(frequency, single, figures)


def piecewise_loop(gains):
    # Straight lines in log frequency with a vertex every half decade from 1 Hz to 1 MHz;
    # phase crosses -180 deg halfway along the flat-gain stretches at 10^3.75, 10^4.75, 10^5.75.
    vertices = np.arange(0.0, 6.01, 0.5)
    first, middle, last = gains
    gain_db = [*np.linspace(40, 0, 7), first, first, middle, middle, last, last]
    phase = [*np.linspace(-10, -120, 7), -170, -190, -190, -170, -170, -190]
    exponent = np.linspace(0, 6, 241)
    frequency = 10 ** exponent
    magnitude = 10 ** (np.interp(exponent, vertices, gain_db) / 20)
    angle = np.radians(np.interp(exponent, vertices, phase))
    return frequency, magnitude * np.exp(1j * angle)


@pytest.mark.parametrize("gains", [(-12, -16, -20), (-20, -16, -12), (-16, -12, -20)])
def test_tian_gain_margin_keeps_smallest_in_any_order(tmp_path, capsys, gains):
    frequency, loop_gain = piecewise_loop(gains)
    driver = 2e5 / (1 + 1j * frequency / 1e4)
    load = np.full_like(frequency, 5e4, dtype=complex)
    voltage_run, current_run, _ = unilateral_runs(frequency, loop_gain, driver, load)
    figures = passes(capsys, "tian", *write_runs(tmp_path, voltage_run, current_run))
    assert figures["gm_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["gm_found"] == 1
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.01)
    assert figures["ugf_khz"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("gain, first, reason", [
    (0.1, 10.0, "stays below"),
    (1e4, 1e9, "stays above"),
])
def test_tian_no_unity_crossing_fails(tmp_path, capsys, gain, first, reason):
    frequency = np.logspace(0, 6, 121)
    loop_gain = two_pole(frequency, gain, first, 1e9)
    load = np.full_like(frequency, 1e5, dtype=complex)
    voltage_run, current_run, _ = unilateral_runs(frequency, loop_gain, 2 * load, load)
    assert reason in fails(capsys, "tian", *write_runs(tmp_path, voltage_run, current_run))


def test_tian_double_unity_crossing_fails(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    exponent = np.log10(frequency)
    gain_db = np.interp(exponent, [0, 2, 3, 4, 6], [40, -5, 3, -10, -40])
    loop_gain = 10 ** (gain_db / 20) * np.exp(-1j * np.radians(60 * exponent / 6))
    load = np.full_like(frequency, 1e5, dtype=complex)
    voltage_run, current_run, _ = unilateral_runs(frequency, loop_gain, load, load)
    error = fails(capsys, "tian", *write_runs(tmp_path, voltage_run, current_run))
    assert "crosses 1 3 times" in error


def test_tian_positive_feedback_fails(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    loop_gain = -two_pole(frequency, 100.0, 10.0, 1e5)
    load = np.full_like(frequency, 1e5, dtype=complex)
    voltage_run, current_run, _ = unilateral_runs(frequency, loop_gain, load, load)
    assert "not negative feedback" in fails(capsys, "tian",
                                            *write_runs(tmp_path, voltage_run, current_run))


def test_tian_swapped_runs_fail(capsys):
    fails(capsys, "tian", CASES / "tian_loop_i.dat", CASES / "tian_loop_v.dat")
    fails(capsys, "tian", CASES / "tian_loop_v.dat", CASES / "tian_loop_v.dat")


def test_tian_different_frequencies_fail(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    loop_gain = two_pole(frequency, 100.0, 10.0, 1e5)
    load = np.full_like(frequency, 1e5, dtype=complex)
    voltage_run, _, _ = unilateral_runs(frequency, loop_gain, load, load)
    _, current_run, _ = unilateral_runs(frequency * 1.01, loop_gain, load, load)
    assert "different frequencies" in fails(capsys, "tian",
                                            *write_runs(tmp_path, voltage_run, current_run))


# SUPPLY BAND

def band(capsys, *files, extra=()):
    code = gbmeasure.main(["nonphysical", *[str(CASES / name) for name in files], *extra])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    name, value = captured.out.strip().split(" = ")
    assert name == "nonphysical_mv"
    return float(value), captured.err


def test_band_above_supply_at_its_own_time(capsys):
    # vb is 1.55 V on a 1.0 V supply: inside a 1.8 V supply's band, 250 mV over this one
    value, note = band(capsys, "band_above.dat")
    assert value == pytest.approx(250.0, abs=1e-6)
    assert "v(xdut.xopen.vb) at 1.55 V" in note and "2e-06 s" in note


def test_band_below_ground(capsys):
    value, note = band(capsys, "band_below.dat")
    assert value == pytest.approx(170.0, abs=1e-6)
    assert "v(vref) at -0.47 V" in note


@pytest.mark.parametrize("files", [("band_above.dat", "band_below.dat"),
                                   ("band_below.dat", "band_above.dat")])
def test_band_worst_of_several_runs_in_either_order(capsys, files):
    value, note = band(capsys, *files)
    assert value == pytest.approx(250.0, abs=1e-6)
    assert "band_above.dat" in note


def test_band_inside_is_exactly_zero(capsys):
    value, note = band(capsys, "band_inside.dat", "band_inside.dat")
    assert value == 0
    assert note == ""


def test_band_other_nodes_and_supply(capsys):
    value, _ = band(capsys, "band_above.dat", extra=["--nodes", "v(xdut.xopen.va)", "v(vref)"])
    assert value == pytest.approx(120.0, abs=1e-6)
    # e2 at 0.88 V is 80 mV over a 0.5 V supply and 330 mV over vtop's 0.25 V
    value, _ = band(capsys, "band_below.dat", extra=["--nodes", "v(xdut.xopen.e2)"])
    assert value == pytest.approx(80.0, abs=1e-6)
    value, _ = band(capsys, "band_below.dat", extra=["--supply", "v(xdut.xopen.vtop)",
                                                      "--nodes", "v(xdut.xopen.e2)"])
    assert value == pytest.approx(330.0, abs=1e-6)


def test_band_missing_node_fails(capsys):
    assert "no column v(xdut.xopen.e2)" in fails(capsys, "nonphysical", CASES / "band_no_e2.dat")
    assert "no column v(vcc)" in fails(capsys, "nonphysical", CASES / "band_inside.dat",
                                       "--supply", "v(vcc)")


@pytest.mark.parametrize("name", ["absent.dat", "not_numeric.dat"])
def test_band_one_bad_run_of_several_fails(capsys, name):
    fails(capsys, "nonphysical", CASES / "band_above.dat", CASES / name)
    fails(capsys, "nonphysical", CASES / name, CASES / "band_inside.dat")


# BROKEN INPUTS

BROKEN = [
    ("empty.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("not_numeric.dat", "not numeric"),
    ("short_row.dat", "2 columns"),
    ("not_finite.dat", "not finite"),
    ("no_names.dat", "wr_vecnames"),
    ("blank_inside.dat", "blank"),
    ("many_scales.dat", "wr_singlescale"),
    ("absent.dat", "missing"),
]


def broken_commands(path):
    good_v, good_i = CASES / "tian_loop_v.dat", CASES / "tian_loop_i.dat"
    return [
        settle_args(path, 0, 0.6),
        boxtc_args(path),
        ["boxtc", CASES / "tc_divider.dat", "--x", "temp-sweep", "--column", "v(out)",
         "--check-file", path, "--check-column", "v(vref)", "--check-x", 27],
        psrr_args(path),
        ["tian", path, good_i],
        ["tian", good_v, path],
        ["nonphysical", path],
    ]


@pytest.mark.parametrize("name, reason", BROKEN)
def test_broken_input_fails_every_command(capsys, name, reason):
    for argv in broken_commands(CASES / name):
        assert reason in fails(capsys, *argv), argv


def test_command_line_exit_status():
    good = subprocess.run([sys.executable, str(SCRIPT), "psrr", str(CASES / "psrr_rc.dat"),
                           "--freq", "frequency", "--supply", "v(vdd)", "--output", "v(out)"],
                          capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0
    assert good.stdout.startswith("psrr_db = 67.0")
    bad = subprocess.run([sys.executable, str(SCRIPT), "psrr", str(CASES / "empty.dat"),
                          "--freq", "frequency", "--supply", "v(vdd)", "--output", "v(out)"],
                         capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "empty" in bad.stderr


# SETTLE WITHIN A WINDOW

def two_phase_table(path):
    # first phase settles to 0.9 V, second drops to 0.45 V (a dead reference)
    time = np.linspace(0, 100e-6, 1001)
    first = 0.9 * (1 - np.exp(-time / 5e-6))
    second = 0.9 - 0.45 * (1 - np.exp(-(time - 50e-6) / 5e-6))
    signal = np.where(time < 50e-6, first, second)
    return write_table(path, [("time", time), ("v(vref)", signal)])


def test_settle_window_measures_first_phase_only(tmp_path, capsys):
    path = two_phase_table(tmp_path / "phases.dat")
    figures = passes(capsys, *settle_args(path, 0, 0.9), "--stop", 49.9e-6)
    assert figures["t_en_us"] == pytest.approx(5 * math.log(100), rel=2e-3)


def test_settle_window_second_phase_is_dead(tmp_path, capsys):
    path = two_phase_table(tmp_path / "phases.dat")
    figures = dead(capsys, *settle_args(path, 50e-6, 0.9))
    assert figures["t_en_us"] == pytest.approx(50.0)


@pytest.mark.parametrize("start, stop, message", [(20e-6, 10e-6, "not after"), (0, 200e-6, "before the stop")])
def test_settle_window_bad_stop_fails(tmp_path, capsys, start, stop, message):
    path = two_phase_table(tmp_path / "phases.dat")
    assert message in fails(capsys, *settle_args(path, start, 0.9), "--stop", stop)
