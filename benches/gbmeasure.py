#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# DATA FILES

class Table:
    def __init__(self, path, names, kinds, values):
        self.path = path
        self.names = names            # as written, one entry per vector
        self.kinds = kinds            # "real" or "complex"
        self.values = values          # numpy arrays, in header order

    def _find(self, name):
        matches = [index for index, written in enumerate(self.names)
                   if written.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{self.path}: no column {name} "
                               f"(columns: {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.path}: column {name} appears more than once")
        return matches[0]

    def real(self, name):
        index = self._find(name)
        if self.kinds[index] != "real":
            raise MeasureError(f"{self.path}: column {name} is complex, a real vector was expected")
        return self.values[index]

    def complex(self, name):
        index = self._find(name)
        if self.kinds[index] != "complex":
            raise MeasureError(f"{self.path}: column {name} is real, a complex (AC) vector "
                               "was expected")
        return self.values[index]


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: first line holds no vector names")
    if all(is_number(token) for token in header):
        raise MeasureError(f"{path}: first line holds numbers, not vector names; "
                           "the deck needs 'set wr_vecnames'")

    # Complex vectors come as two adjacent columns under the same name
    # (real, then imaginary); any other repeated name is an error.
    names, kinds, starts = [], [], []
    column = 0
    while column < len(header):
        name = header[column]
        names.append(name)
        starts.append(column)
        if column + 1 < len(header) and header[column + 1] == name:
            kinds.append("complex")
            column += 2
        else:
            kinds.append("real")
            column += 1
    lowered = [name.lower() for name in names]
    for name in names:
        if lowered.count(name.lower()) > 1:
            raise MeasureError(f"{path}: vector {name} appears more than once in the header; "
                               "the deck needs 'set wr_singlescale'")
    if kinds[0] != "real":
        raise MeasureError(f"{path}: the scale {names[0]} is written as complex")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}: line {number} is blank inside the data")
        if len(tokens) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(tokens)} values "
                               f"for {len(header)} columns")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    values = []
    for kind, start in zip(kinds, starts):
        if kind == "complex":
            values.append(data[:, start] + 1j * data[:, start + 1])
        else:
            values.append(data[:, start])
    return Table(path, names, kinds, values)


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def frequency_axis(table, name):
    frequency = table.real(name)
    if len(frequency) < 2:
        raise MeasureError(f"{table.path}: fewer than two frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path}: {name} is not positive and strictly increasing")
    return frequency


def crossing_fraction(low, high, level):
    return (level - low) / (high - low)


# START-UP AND RECOVERY

def measure_settle(table, column, start, nominal, band, valid, stop=None):
    if nominal <= 0 or band <= 0 or valid <= 0:
        raise MeasureError("nominal, band and valid must be positive")
    time = table.real(table.names[0])
    signal = table.real(column)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: {table.names[0]} decreases")

    # window end
    # Phases of one run are measured apart, each ending where the next begins.
    if stop is not None:
        if stop <= start:
            raise MeasureError(f"stop {stop:.4g} s is not after the start {start:.4g} s")
        if time[-1] < stop:
            raise MeasureError(f"{table.path}: ends at {time[-1]:.4g} s, before the stop {stop:.4g} s")
        last = int(np.searchsorted(time, stop, side="right"))
        time = time[:last]
        signal = signal[:last]

    final = signal[-1]
    if time[-1] <= start:
        raise MeasureError(f"{table.path}: ends at {time[-1]:.4g} s, not after the start "
                           f"{start:.4g} s")
    if time[0] > start:
        raise MeasureError(f"{table.path}: begins at {time[0]:.4g} s, after the start "
                           f"{start:.4g} s")

    # dead reference
    # A run that ends away from the nominal never settled, so its time is the whole
    # window and its peak is taken against the nominal, which fails any row it feeds.
    if abs(final - nominal) > valid * nominal:
        print(f"dead reference: final {final:.4g} V against nominal {nominal:.4g} V", file=sys.stderr)
        after = signal[time >= start]
        peak = 100 * (max(after.max(), final) - nominal) / nominal
        return (time[-1] - start) * 1e6, peak, True

    first = int(np.searchsorted(time, start, side="left"))
    window_time = time[first:]
    window_signal = signal[first:]
    if window_time[0] > start:
        at_start = np.interp(start, time, signal)
        window_time = np.concatenate(([start], window_time))
        window_signal = np.concatenate(([at_start], window_signal))

    low = final * (1 - band)
    high = final * (1 + band)
    outside = np.flatnonzero((window_signal < low) | (window_signal > high))
    if outside.size == 0:
        settle = 0.0
    else:
        last = int(outside[-1])
        if last >= len(window_signal) - 2:
            raise MeasureError(f"{column} enters the {100 * band:g} % band only in the last "
                               "sample interval, so it has not been seen to settle")
        level = high if window_signal[last] > high else low
        fraction = crossing_fraction(window_signal[last], window_signal[last + 1], level)
        crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
        settle = crossing - start

    peak = 100 * (window_signal.max() - final) / final
    return settle * 1e6, peak, False


# SUPPLY BAND

# The res_xhigh_po body has a false solution in which a string node sits far
# outside the supplies; a run that lands there is not a circuit figure.
BAND_NODES = ("v(vref)", "v(xdut.xopen.vtop)", "v(xdut.xopen.vtap)", "v(xdut.xopen.va)",
              "v(xdut.xopen.vb)", "v(xdut.xopen.e2)")
BAND_MARGIN = 0.3


class Excursion:
    def __init__(self, volts, path=None, node=None, time=None, value=None, supply=None):
        self.volts = volts
        self.path = path
        self.node = node
        self.time = time
        self.value = value
        self.supply = supply


def measure_band(table, supply_name, nodes):
    time = table.real(table.names[0])
    supply = table.real(supply_name)
    worst = Excursion(0.0)
    for node in nodes:
        signal = table.real(node)
        excess = np.maximum(signal - (supply + BAND_MARGIN), -BAND_MARGIN - signal)
        index = int(np.argmax(excess))
        if excess[index] > worst.volts:
            worst = Excursion(float(excess[index]), table.path, node, float(time[index]),
                              float(signal[index]), float(supply[index]))
    return worst


# TEMPERATURE COEFFICIENT

SPEC_COLD = -20.0
SPEC_HOT = 85.0
MINIMUM_POINTS = 12


def measure_boxtc(table, x_name, column):
    sweep = table.real(x_name)
    signal = table.real(column)
    if len(sweep) < MINIMUM_POINTS:
        raise MeasureError(f"{table.path}: {len(sweep)} points, at least {MINIMUM_POINTS} needed")
    if sweep.min() > SPEC_COLD + 1e-3 or sweep.max() < SPEC_HOT - 1e-3:
        raise MeasureError(f"{table.path}: {x_name} spans {sweep.min():g} to {sweep.max():g}, "
                           f"not {SPEC_COLD:g} to {SPEC_HOT:g}")
    mean = signal.mean()
    if mean <= 0:
        raise MeasureError(f"{table.path}: mean of {column} is not positive")
    tc = (signal.max() - signal.min()) / (mean * (sweep.max() - sweep.min())) * 1e6
    return tc


def check_sweep(table, x_name, column, check_table, check_column, check_x, tolerance):
    sweep = table.real(x_name)
    signal = table.real(column)
    if not sweep.min() <= check_x <= sweep.max():
        raise MeasureError(f"check point {check_x:g} lies outside the swept {x_name} range")
    order = np.argsort(sweep, kind="stable")
    swept = float(np.interp(check_x, sweep[order], signal[order]))
    settled = check_table.real(check_column)[-1]
    if settled == 0:
        raise MeasureError(f"{check_table.path}: last {check_column} is zero")
    difference = (swept - settled) / settled
    if abs(difference) > tolerance:
        raise MeasureError(f"sweep gives {swept:.6g} at {check_x:g} against the settled transient "
                           f"{settled:.6g} ({100 * difference:+.3g} %), beyond "
                           f"{100 * tolerance:g} %: false operating point in the sweep")
    return 100 * difference


# SUPPLY REJECTION

def measure_psrr(table, frequency_name, supply_name, output_name, at):
    frequency = frequency_axis(table, frequency_name)
    supply = table.complex(supply_name)
    output = table.complex(output_name)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{table.path}: {at:g} Hz lies outside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(supply == 0) or np.any(output == 0):
        raise MeasureError(f"{table.path}: zero supply or output response")
    gain_db = 20 * np.log10(np.abs(output / supply))
    return -float(np.interp(math.log10(at), np.log10(frequency), gain_db))


# LOOP GAIN

# Below this the Tian combination is dominated by rounding in the nine-digit
# data, so the sweep is analysed only up to the first point above the unity-gain
# frequency where the loop gain falls under it.
GAIN_FLOOR_DB = -80.0
NO_GAIN_MARGIN_DB = 99.0


def tian_loop_gain(voltage_run, current_run, frequency_name, driver, load, probe):
    frequency = frequency_axis(voltage_run, frequency_name)
    other = frequency_axis(current_run, frequency_name)
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9, atol=0):
        raise MeasureError("the two injection runs have different frequencies")

    # Unit injections are assumed below, so check them on the probe's two sides:
    # this also catches swapped files and a reversed probe source.
    injected = voltage_run.complex(load) - voltage_run.complex(driver)
    scale = np.maximum(1.0, np.abs(voltage_run.complex(driver)))
    if np.max(np.abs(injected - 1) / scale) > 1e-6:
        raise MeasureError(f"{voltage_run.path}: {load} - {driver} is not 1, so it is not the "
                           "voltage-injection run with the probe as specified")
    across = current_run.complex(load) - current_run.complex(driver)
    scale = np.maximum(1.0, np.abs(current_run.complex(driver)))
    if np.max(np.abs(across) / scale) > 1e-6:
        raise MeasureError(f"{current_run.path}: {load} differs from {driver}, so it is not the "
                           "current-injection run")

    # Tian's loop gain (Tian et al., "Striving for small-signal stability") for
    # this probe orientation is T = -X / (1 + X) with X below. For a driver G, Z1
    # into a load Z2 it reduces to G Z2 / (Z1 + Z2), where voltage injection
    # alone would read G + Z1 / Z2.
    node_v = voltage_run.complex(driver)
    probe_v = voltage_run.complex(probe)
    node_i = current_run.complex(driver)
    probe_i = current_run.complex(probe)
    combined = 2 * (node_v * probe_i - probe_v * node_i) + node_v + probe_i
    if np.any(combined == -1):
        raise MeasureError("loop gain is infinite at some frequency")
    return frequency, -combined / (combined + 1)


def level_crossings(values, level):
    above = values > level
    return np.flatnonzero(above[:-1] != above[1:])


def interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def measure_loop(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    log_frequency = np.log10(frequency)

    crossings = level_crossings(gain_db, 0.0)
    if crossings.size == 0:
        side = "above" if gain_db[0] > 0 else "below"
        raise MeasureError(f"|T| stays {side} 1 over the sweep, no unity-gain frequency")
    if crossings.size > 1:
        places = ", ".join(f"{frequency[index]:.3g}" for index in crossings)
        raise MeasureError(f"|T| crosses 1 {crossings.size} times (near {places} Hz)")
    unity = int(crossings[0])

    end = len(frequency)
    quiet = np.flatnonzero(gain_db[unity + 2:] < GAIN_FLOOR_DB)
    if quiet.size:
        end = unity + 2 + int(quiet[0])
    frequency = frequency[:end]
    log_frequency = log_frequency[:end]
    gain_db = gain_db[:end]

    phase = np.degrees(np.unwrap(np.angle(loop_gain[:end])))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, so the "
                           "loop is not negative feedback there; start the sweep lower or "
                           "check the loop")
    steps = np.abs(np.diff(phase))
    if np.any(steps > 90):
        index = int(np.argmax(steps))
        raise MeasureError(f"phase of T moves {steps[index]:.0f} deg between "
                           f"{frequency[index]:.3g} and {frequency[index + 1]:.3g} Hz; "
                           "sweep with more points")

    fraction = crossing_fraction(gain_db[unity], gain_db[unity + 1], 0.0)
    unity_frequency = 10 ** interpolate(log_frequency, unity, fraction)
    phase_margin = 180 + interpolate(phase, unity, fraction)

    # Several -180 deg crossings: the smallest margin is kept
    margins = []
    for index in level_crossings(phase, -180.0):
        fraction = crossing_fraction(phase[index], phase[index + 1], -180.0)
        margins.append(-interpolate(gain_db, index, fraction))
    if margins:
        gain_margin, found = min(margins), 1
    else:
        gain_margin, found = NO_GAIN_MARGIN_DB, 0

    return phase_margin, gain_margin, found, unity_frequency / 1e3


# COMMAND LINE

RANGE_NOMINALS = {"0": 0.6, "1": 0.9}


def nominal_from_range():
    setting = os.environ.get("SIGNOFF_RANGE")
    # signoff sim --at writes the value as a float
    if setting in ("0.0", "1.0"):
        setting = setting[0]
    if setting not in RANGE_NOMINALS:
        raise MeasureError(f"no --nominal given and SIGNOFF_RANGE is {setting!r}, not 0 or 1")
    return RANGE_NOMINALS[setting]


def run_settle(arguments):
    nominal = arguments.nominal
    if nominal is None:
        nominal = nominal_from_range()
    table = read_table(arguments.file)
    settle_us, peak_pct, dead = measure_settle(table, arguments.column, arguments.start, nominal,
                                               arguments.band, arguments.valid, arguments.stop)
    return [(f"{arguments.prefix}_us", settle_us), (f"{arguments.prefix}_peak_pct", peak_pct),
            (f"{arguments.prefix}_dead", int(dead))]


def run_boxtc(arguments):
    table = read_table(arguments.file)
    tc = measure_boxtc(table, arguments.x, arguments.column)
    figures = [("tc_ppm", tc)]
    check = [arguments.check_file, arguments.check_column, arguments.check_x]
    if any(item is not None for item in check):
        if any(item is None for item in check):
            raise MeasureError("the check needs --check-file, --check-column and --check-x")
        check_table = read_table(arguments.check_file)
        difference = check_sweep(table, arguments.x, arguments.column, check_table,
                                 arguments.check_column, arguments.check_x, arguments.check_tol)
        figures.append(("tc_check_pct", difference))
    return figures


def run_psrr(arguments):
    table = read_table(arguments.file)
    psrr = measure_psrr(table, arguments.freq, arguments.supply, arguments.output, arguments.at)
    return [("psrr_db", psrr)]


def run_tian(arguments):
    voltage_run = read_table(arguments.voltage_file)
    current_run = read_table(arguments.current_file)
    frequency, loop_gain = tian_loop_gain(voltage_run, current_run, arguments.freq,
                                          arguments.driver, arguments.load, arguments.probe)
    phase_margin, gain_margin, found, unity_khz = measure_loop(frequency, loop_gain)
    return [("pm_deg", phase_margin), ("gm_db", gain_margin), ("gm_found", found),
            ("ugf_khz", unity_khz)]


def run_nonphysical(arguments):
    worst = Excursion(0.0)
    for path in arguments.files:
        excursion = measure_band(read_table(path), arguments.supply, arguments.nodes)
        if excursion.volts > worst.volts:
            worst = excursion
    if worst.volts > 0:
        print(f"outside the supply band: {worst.node} at {worst.value:.4g} V with the supply at "
              f"{worst.supply:.4g} V, {worst.time:.4g} s into {worst.path}", file=sys.stderr)
    return [("nonphysical_mv", worst.volts * 1e3)]


def build_parser():
    parser = argparse.ArgumentParser(prog="gbmeasure",
                                     description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time and overshoot of a transient")
    settle.add_argument("file")
    settle.add_argument("--column", required=True)
    settle.add_argument("--start", type=float, required=True, help="T0 in seconds")
    settle.add_argument("--nominal", type=float,
                        help="expected final value in V; by default 0.6 or 0.9 from SIGNOFF_RANGE")
    settle.add_argument("--stop", type=float, help="end of the phase in seconds; default: end of file")
    settle.add_argument("--prefix", required=True)
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--valid", type=float, default=0.10)
    settle.set_defaults(handler=run_settle)

    boxtc = commands.add_parser("boxtc", help="box-method temperature coefficient")
    boxtc.add_argument("file")
    boxtc.add_argument("--x", required=True, help="temperature vector, e.g. temp-sweep")
    boxtc.add_argument("--column", required=True)
    boxtc.add_argument("--check-file")
    boxtc.add_argument("--check-column")
    boxtc.add_argument("--check-x", type=float)
    boxtc.add_argument("--check-tol", type=float, default=0.002)
    boxtc.set_defaults(handler=run_boxtc)

    psrr = commands.add_parser("psrr", help="supply rejection at one frequency")
    psrr.add_argument("file")
    psrr.add_argument("--freq", required=True)
    psrr.add_argument("--supply", required=True)
    psrr.add_argument("--output", required=True)
    psrr.add_argument("--at", type=float, default=1e3)
    psrr.set_defaults(handler=run_psrr)

    tian = commands.add_parser("tian", help="loop gain margins by Tian's method")
    tian.add_argument("voltage_file", help="run with the probe source at AC 1")
    tian.add_argument("current_file", help="run with the injection current at AC 1")
    tian.add_argument("--freq", default="frequency")
    tian.add_argument("--driver", default="v(og)")
    tian.add_argument("--load", default="v(pg)")
    tian.add_argument("--probe", default="i(vprobe)")
    tian.set_defaults(handler=run_tian)

    band = commands.add_parser("nonphysical",
                               help="how far VREF and the string's nodes left VSS - 0.3 V to VDD + 0.3 V")
    band.add_argument("files", nargs="+", help="transient runs; the worst over all of them is printed")
    band.add_argument("--supply", default="v(vdd)")
    band.add_argument("--nodes", nargs="+", default=list(BAND_NODES))
    band.set_defaults(handler=run_nonphysical)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = arguments.handler(arguments)
    except MeasureError as error:
        print(f"gbmeasure {arguments.command}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
