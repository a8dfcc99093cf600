#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gbmeasure  # noqa: E402
from tc_body import environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "geoband.spice"

# POWER-UP TIMING
# 50 ns as in the other benches: at 100 ns a res_xhigh_po string once jumped to
# a solution hundreds of volts away during the power-up.
STEP = 50e-9
STOP = 120e-6
SETTLED_FROM = 110e-6

OP_TOLERANCE = 1e-3
STATE_FILE = "final.raw"
ERROR = re.compile(r"Error|error:|(?i:timestep too small)|simulation\(s\) aborted|Unable to open|failed!")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RANGES = {"0": "0", "1": "1", "0.0": "0", "1.0": "1"}


class BenchError(Exception):
    pass


# TESTBENCHES
SUPPLY = "vdd vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}}){ac}"
PINS = """ven en_src 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k"""
LOAD = """xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1"""

# Each probe's dc 0 closes its loop for the power-up and the operating point.
TIAN_PROBE = """xdut vdd 0 en range vref og pg vbn vbn_load geoband_vbn_break
vprobe pg og dc 0 ac 1
iinj 0 og dc 0 ac 0
vprobe_vbn vbn_load vbn dc 0 ac 0
iinj_vbn 0 vbn dc 0 ac 0"""

PSRR_ANALYSIS = """save v(vref) v(vdd)
op
let vref_op = v(vref)
print vref_op
ac dec 20 10 100k
wrdata psrr.dat v(vdd) v(vref)"""

LOOP_ANALYSIS = """save v(vref) v(og) v(pg) i(vprobe) v(vbn) v(vbn_load) i(vprobe_vbn)
op
let vref_op = v(vref)
print vref_op
ac dec 40 1 1g
wrdata tian_v.dat v(og) v(pg) i(vprobe)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
wrdata tian_i.dat v(og) v(pg) i(vprobe)
alter iinj acmag = 0
alter vprobe_vbn acmag = 1
ac dec 40 1 1g
wrdata vbn_v.dat v(vbn) v(vbn_load) i(vprobe_vbn)
alter vprobe_vbn acmag = 0
alter iinj_vbn acmag = 1
ac dec 40 1 1g
wrdata vbn_i.dat v(vbn) v(vbn_load) i(vprobe_vbn)"""


def testbench(bench):
    if bench == "psrr":
        dut = [SUPPLY.format(ac=" ac 1"), PINS, "xdut vdd 0 en range vref geoband"]
    elif bench == "loop":
        dut = [SUPPLY.format(ac=""), PINS, TIAN_PROBE]
    else:
        raise BenchError(f"unknown bench {bench!r}, expected psrr or loop")
    return "\n".join(dut + [LOAD])


# VBN BREAK
OPEN_CELL = "geoband_open"
BREAK_CELL = "geoband_vbn_break"
BIAS_CELL = "gb_cbias"
BIAS_PORTS = 8                  # vdd vss en enb pg hold vcp vbn
BROKEN_NET = "vbn"
LOAD_NET = "vbn_load"
COMMENT = re.compile(r"\s\$|;")


def code_part(line):
    return COMMENT.split(line, maxsplit=1)[0]


def statements(lines):
    # Each statement is the list of its physical line indices, continuation lines included.
    # The first line is a .subckt line, so a continuation always has a statement to join.
    grouped = []
    for index, line in enumerate(lines):
        stripped = code_part(line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            grouped[-1].append(index)
        else:
            grouped.append([index])
    return grouped


def statement_tokens(lines, statement):
    tokens = []
    for position, index in enumerate(statement):
        text = code_part(lines[index]).strip()
        tokens += (text[1:] if position else text).split()
    return tokens


def instance_parts(tokens, number):
    if any(token == "=" or token.startswith("=") or token.endswith("=") for token in tokens):
        raise BenchError(f"line {number}: a parameter with a loose '=' is not read here")
    words = [token for token in tokens if "=" not in token]
    if len(words) < 2:
        raise BenchError(f"line {number}: instance {tokens[0]} names no cell")
    return words[1:-1], words[-1]


def rename_node(line, continued, old, new):
    # The instance name and any inline comment are left alone.
    code = code_part(line)
    lead = re.match(r"\s*\+" if continued else r"\s*\S+", code).end()
    pattern = re.compile(rf"(?<!\S){re.escape(old)}(?!\S)", re.I)
    body, count = pattern.subn(new, code[lead:])
    return code[:lead] + body + line[len(code):], count


def break_net(text):
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{OPEN_CELL}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise BenchError(f"the top level defines {OPEN_CELL} {len(heads)} times, once expected")
    head = heads[0]
    finish = None
    for index in range(head + 1, len(lines)):
        words = lines[index].split(maxsplit=1)
        word = words[0].lower() if words else ""
        if word == ".subckt":
            raise BenchError(f"line {index + 1}: a subcircuit defined inside {OPEN_CELL}")
        if word == ".ends":
            finish = index
            break
    if finish is None:
        raise BenchError(f"{OPEN_CELL} has no .ends")

    block = lines[head:finish]
    header, *grouped = statements(block)
    ports = statement_tokens(block, header)[2:]
    split = next((number for number, token in enumerate(ports)
                  if "=" in token or token.lower() == "params:"), len(ports))
    if any(token.lower() in (BROKEN_NET, LOAD_NET) for token in ports[:split]):
        raise BenchError(f"{BROKEN_NET} or {LOAD_NET} is already a port of {OPEN_CELL}")

    # BIAS INSTANCE
    elements = []
    drivers = []
    for statement in grouped:
        tokens = statement_tokens(block, statement)
        number = head + 1 + statement[0]
        if tokens[0].startswith("."):
            continue
        elements.append(statement)
        if any(token.lower() == LOAD_NET for token in tokens):
            raise BenchError(f"line {number}: {LOAD_NET} is already a net of {OPEN_CELL}")
        if tokens[0][0] in "xX":
            nodes, cell = instance_parts(tokens, number)
            if cell.lower() == BIAS_CELL:
                drivers.append((statement, nodes, number))
    if len(drivers) != 1:
        raise BenchError(f"{OPEN_CELL} holds {len(drivers)} instances of {BIAS_CELL}, one expected")
    driver, nodes, number = drivers[0]
    if len(nodes) != BIAS_PORTS or nodes[-1].lower() != BROKEN_NET:
        raise BenchError(f"line {number}: the {BIAS_CELL} instance ({' '.join(nodes)}) does not "
                         f"drive {BROKEN_NET} from its last of {BIAS_PORTS} ports")

    # LOADS
    loads = 0
    for statement in elements:
        if statement is driver:
            continue
        for position, index in enumerate(statement):
            block[index], count = rename_node(block[index], position > 0, BROKEN_NET, LOAD_NET)
            loads += count
    if not loads:
        raise BenchError(f"no load on {BROKEN_NET} in {OPEN_CELL}")

    first = [".subckt", BREAK_CELL, *ports[:split], BROKEN_NET, LOAD_NET, *ports[split:]]
    body = [line for index, line in enumerate(block) if index not in header]
    return "\n".join([" ".join(first), *body, f".ends {BREAK_CELL}", ""])


def write_break_top(folder, top=TOP):
    try:
        text = Path(top).read_text()
    except OSError as error:
        raise BenchError(f"{top}: unreadable ({error})") from None
    path = folder / f"{BREAK_CELL}.spice"
    path.write_text(f"* Written by benches/acbench.py from {Path(top).name}: {OPEN_CELL} with "
                    f"{BROKEN_NET} opened between {BIAS_CELL} and its loads as {BREAK_CELL}\n"
                    f"{text}\n{break_net(text)}")
    return path


# DECKS
def power_up_deck(title, preamble, circuit):
    return f"""{title}
{preamble}
{circuit}

.control
set num_threads=1
save all
tran {STEP:g} {STOP:g} {SETTLED_FROM:g}
set filetype=ascii
write {STATE_FILE}
meas tran vref_tran avg v(vref) from={SETTLED_FROM:g} to={STOP:g}
.endc
.end
"""


def nodeset_lines(state):
    # Device-internal nodes (BSIM4 body nodes, named with '#') cannot be set from a deck.
    lines = [f"+ v({name})={value:.12g}" for name, value in state.items() if "#" not in name and name != "0"]
    if not lines:
        raise BenchError("the final state holds no node voltage to set")
    return "\n".join([".nodeset"] + lines)


def small_signal_deck(title, preamble, circuit, state, analysis):
    return f"""{title}
{preamble}
{circuit}
{nodeset_lines(state)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


# FINAL STATE
def read_final_state(path, stop=STOP):
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise BenchError(f"{path} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None

    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise BenchError(f"{path}: no Values section, not an ASCII raw file")
    fields = {}
    variables = []
    lines = head.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = [line.split() for line in lines[index + 1:] if line.strip()]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no readable variable or point count") from None
    if fields.get("Flags") != "real":
        raise BenchError(f"{path}: flags {fields.get('Flags')!r}, a real transient was expected")
    if len(variables) != count or any(len(entry) < 3 or entry[0] != str(number)
                                      for number, entry in enumerate(variables)):
        raise BenchError(f"{path}: the variable list does not match its count of {count}")
    if points < 1 or variables[0][1:3] != ["time", "time"]:
        raise BenchError(f"{path}: not a transient with points")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise BenchError(f"{path}: point {point} is numbered {tokens[start]}")
        try:
            values = [float(token) for token in tokens[start + 1:start + count + 1]]
        except ValueError:
            raise BenchError(f"{path}: point {point} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: point {point} holds a value that is not finite")
    if abs(values[0] - stop) > 1e-6 * stop:
        raise BenchError(f"{path}: the transient ends at {values[0]:.6g} s, not {stop:.6g} s")

    state = {}
    for (_, name, kind, *_), value in zip(variables[1:], values[1:]):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        state[match[1] if match else name] = value
    if not state:
        raise BenchError(f"{path}: no node voltage")
    return state


# NGSPICE
def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=environment(folder))
    lines = log.read_text(errors="replace").split("\n")
    problems = [line.strip() for line in lines if ERROR.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason} (see {log})")
    return lines


def printed(lines, name, source):
    pattern = re.compile(rf"^\s*{name}\s*=\s*({NUMBER})(?:\s|$)")
    values = [float(match[1]) for match in map(pattern.match, lines) if match]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"{source}: {name} printed {len(values)} times, once expected")
    return values[0]


# OPERATING POINT
def check_operating_point(vref_op, vref_tran, tolerance=OP_TOLERANCE):
    if not vref_tran or not abs(vref_op / vref_tran - 1) <= tolerance:
        raise BenchError(f"false operating point: op gives vref {vref_op:.6g} V, the power-up "
                         f"settles at {vref_tran:.6g} V, more than {100 * tolerance:g} % apart")


def settle_then_analyse(folder, name, preamble, circuit, analysis):
    (folder / STATE_FILE).unlink(missing_ok=True)
    lines = run_ngspice(folder, f"{name}_tran",
                        power_up_deck(f"{name}: power-up transient", preamble, circuit))
    vref_tran = printed(lines, "vref_tran", f"{name}_tran.log")
    state = read_final_state(folder / STATE_FILE)

    lines = run_ngspice(folder, f"{name}_ac",
                        small_signal_deck(f"{name}: small signal from the settled state",
                                          preamble, circuit, state, analysis))
    vref_op = printed(lines, "vref_op", f"{name}_ac.log")
    check_operating_point(vref_op, vref_tran)
    return vref_op, vref_tran


# FIGURES
def psrr_figures(folder):
    table = gbmeasure.read_table(folder / "psrr.dat")
    return [(name, gbmeasure.measure_psrr(table, "frequency", "v(vdd)", "v(vref)", at))
            for name, at in (("psrr_db", 1e3), ("psrr_10k_db", 1e4))]


def tian_run(folder, prefix, driver, load, probe):
    voltage_run = gbmeasure.read_table(folder / f"{prefix}_v.dat")
    current_run = gbmeasure.read_table(folder / f"{prefix}_i.dat")
    return gbmeasure.tian_loop_gain(voltage_run, current_run, "frequency", driver, load, probe)


def gain_at(frequency, loop_gain, at):
    # Magnitude and phase are interpolated on log frequency, as the unity-gain frequency is.
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.6g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise BenchError("loop gain is zero at some frequency")
    position = math.log10(at)
    axis = np.log10(frequency)
    gain_db = np.interp(position, axis, 20 * np.log10(magnitude))
    phase = np.interp(position, axis, np.unwrap(np.angle(loop_gain)))
    return 10 ** (gain_db / 20) * complex(math.cos(phase), math.sin(phase))


def vbn_loop_gain(folder, unity_hz):
    frequency, loop_gain = tian_run(folder, "vbn", "v(vbn)", "v(vbn_load)", "i(vprobe_vbn)")
    return gain_at(frequency, loop_gain, unity_hz)


def loop_figures(folder):
    frequency, loop_gain = tian_run(folder, "tian", "v(og)", "v(pg)", "i(vprobe)")
    phase_margin, gain_margin, found, unity_khz = gbmeasure.measure_loop(frequency, loop_gain)
    vbn_gain = vbn_loop_gain(folder, 1e3 * unity_khz)
    return [("pm_deg", phase_margin), ("gm_db", gain_margin), ("gm_found", found),
            ("ugf_khz", unity_khz), ("vbn_loop_gain", abs(vbn_gain))]


BENCHES = {
    "psrr": (PSRR_ANALYSIS, psrr_figures, ["psrr.dat"]),
    "loop": (LOOP_ANALYSIS, loop_figures, ["tian_v.dat", "tian_i.dat", "vbn_v.dat", "vbn_i.dat"]),
}


# MAIN
def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number_setting(name):
    value = setting(name)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} is {value!r}, not a number") from None


def preamble(header, netlist, vdd, temp, range_value, top=TOP):
    return "\n".join([
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f".param vdd={vdd} range={range_value}",
        f".temp {temp}",
        ".option num_threads=1",
    ])


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchError("usage: acbench.py psrr|loop")
    bench = argv[0]
    analysis, figures, outputs = BENCHES[bench]

    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    vdd = number_setting("SIGNOFF_VDD")
    temp = number_setting("SIGNOFF_TEMP")
    range_value = RANGES.get(setting("SIGNOFF_RANGE"))
    if range_value is None:
        raise BenchError(f"SIGNOFF_RANGE is {os.environ['SIGNOFF_RANGE']!r}, not 0 or 1")
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # The loop bench reads its own copy of the top level, with vbn broken for the second probe.
    top = write_break_top(folder) if bench == "loop" else TOP
    text = preamble(header, netlist, vdd, temp, range_value, top)
    vref_op, vref_tran = settle_then_analyse(folder, bench, text, testbench(bench), analysis)
    results = figures(folder)
    gbmeasure.print_figures(results + [("vref_op", vref_op), ("vref_tran", vref_tran)])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, gbmeasure.MeasureError) as error:
        sys.stdout.flush()
        print(f"acbench: {error}", file=sys.stderr)
        sys.exit(1)
