import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "acbench"
BENCH = ROOT / "benches" / "acbench.py"

spec = importlib.util.spec_from_file_location("acbench", BENCH)
acbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(acbench)

LATCH_PREAMBLE = ".param vdd=1\n.option num_threads=1"

# latch coupling network
LATCH_CONDUCTANCE = 1e-6
LATCH_COUPLING = 10e-12
LATCH_GROUND = 1e-12


@pytest.fixture(autouse=True)
def own_spiceinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


# RAW FILES
# The final-state files are written by ngspice at test time from state.sp, and the
# broken ones are cut from it here, so no simulator output is kept in the repository.
@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    acbench.run_ngspice(folder, "state", (CASES / "state.sp").read_text())
    text = (folder / "state.raw").read_text()
    lines = text.rstrip("\n").split("\n")
    # last point cut after its time value and first node
    (folder / "truncated.raw").write_text("\n".join(lines[:-3]) + "\n")
    # a value of the last point is not a number
    last_numbers = [index for index, line in enumerate(lines) if line.startswith("\t")]
    garbled = list(lines)
    garbled[last_numbers[-3]] = "\t1.20000000000000x"
    (folder / "garbled.raw").write_text("\n".join(garbled) + "\n")
    return folder


def latch_psrr_db(frequency, held_high):
    # vref over vdd through rlatch, ccouple and cground, with vdd on the far end of rlatch while the latch holds high
    omega = 2 * math.pi * frequency
    numerator = complex(LATCH_CONDUCTANCE if held_high else 0, omega * LATCH_COUPLING)
    denominator = complex(LATCH_CONDUCTANCE, omega * (LATCH_COUPLING + LATCH_GROUND))
    return -20 * math.log10(abs(numerator / denominator))


# FINAL STATE AND NODESETS
def test_final_state_known_answer(raw_files):
    state = acbench.read_final_state(raw_files / "state.raw", stop=10e-6)

    assert set(state) == {"drain", "mid", "vdd"}
    assert state["vdd"] == pytest.approx(1.8, rel=1e-9)
    assert state["mid"] == pytest.approx(1.2, rel=1e-9)
    assert state["drain"] == pytest.approx(1.8 - 20e3 * 50e-6 * 0.7 ** 2, rel=1e-6)


def test_nodeset_lines_known_answer(raw_files):
    lines = acbench.nodeset_lines(acbench.read_final_state(raw_files / "state.raw", stop=10e-6))

    assert lines.split("\n") == [
        ".nodeset",
        "+ v(drain)=1.3099999736",
        "+ v(mid)=1.2",
        "+ v(vdd)=1.8",
    ]


def test_nodeset_skips_device_internal_nodes():
    lines = acbench.nodeset_lines({"xdut.pg": 0.7, "m.xdut.xm1.msky130_fd_pr__nfet_01v8#body": 0.0})

    assert lines == ".nodeset\n+ v(xdut.pg)=0.7"


def test_nodeset_without_nodes_fails():
    with pytest.raises(acbench.BenchError):
        acbench.nodeset_lines({"m.x1#dbody": 0.1})


@pytest.mark.parametrize("name, reason", [
    ("missing.raw", "was not written"),
    ("truncated.raw", "values for 2 points"),
    ("garbled.raw", "point 1 is not numeric"),
])
def test_broken_final_state_fails(raw_files, name, reason):
    with pytest.raises(acbench.BenchError, match=reason):
        acbench.read_final_state(raw_files / name, stop=10e-6)


def test_deck_is_not_a_raw_file():
    with pytest.raises(acbench.BenchError, match="no Values section"):
        acbench.read_final_state(CASES / "state.sp", stop=10e-6)


def test_transient_that_stopped_early_fails(raw_files):
    with pytest.raises(acbench.BenchError, match="ends at"):
        acbench.read_final_state(raw_files / "state.raw")


# OPERATING POINT CHECK
def test_op_one_percent_away_fails():
    with pytest.raises(acbench.BenchError, match="false operating point"):
        acbench.check_operating_point(0.9 * 1.01, 0.9)
    with pytest.raises(acbench.BenchError, match="false operating point"):
        acbench.check_operating_point(0.6 * 0.99, 0.6)


def test_op_within_a_hundredth_of_a_percent_passes():
    acbench.check_operating_point(0.9 * 1.0001, 0.9)
    acbench.check_operating_point(0.6 * 0.9999, 0.6)


def test_op_against_zero_fails():
    with pytest.raises(acbench.BenchError, match="false operating point"):
        acbench.check_operating_point(0.0, 0.0)


# END TO END ON A LATCH
def test_latch_op_follows_the_transient(tmp_path):
    circuit = (CASES / "latch.cir").read_text()

    vref_op, vref_tran = acbench.settle_then_analyse(tmp_path, "latch", LATCH_PREAMBLE, circuit,
                                                     acbench.PSRR_ANALYSIS)
    figures = dict(acbench.psrr_figures(tmp_path))

    assert vref_tran == pytest.approx(1.0, abs=1e-4)
    assert vref_op == pytest.approx(1.0, abs=1e-6)
    assert figures["psrr_db"] == pytest.approx(latch_psrr_db(1e3, held_high=True), abs=1e-3)
    assert figures["psrr_10k_db"] == pytest.approx(latch_psrr_db(1e4, held_high=True), abs=1e-3)


def test_latch_plain_op_lands_low(tmp_path):
    circuit = (CASES / "latch.cir").read_text()
    deck = (f"latch plain op\n{LATCH_PREAMBLE}\n{circuit}\n.control\nset num_threads=1\n"
            f"set wr_singlescale\nset wr_vecnames\n{acbench.PSRR_ANALYSIS}\n.endc\n.end\n")

    vref_op = acbench.printed(acbench.run_ngspice(tmp_path, "plain", deck), "vref_op", "plain.log")
    figures = dict(acbench.psrr_figures(tmp_path))

    assert vref_op == pytest.approx(0.0, abs=1e-6)
    assert figures["psrr_db"] == pytest.approx(latch_psrr_db(1e3, held_high=False), abs=1e-3)
    with pytest.raises(acbench.BenchError, match="false operating point"):
        acbench.check_operating_point(vref_op, 1.0)


# FAILURES
def test_ngspice_error_fails(tmp_path):
    deck = "bad cell\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(acbench.BenchError, match="ngspice failed"):
        acbench.run_ngspice(tmp_path, "bad", deck)


def test_missing_printed_value_fails():
    with pytest.raises(acbench.BenchError, match="printed 0 times"):
        acbench.printed(["vref_tran = failed"], "vref_tran", "run.log")


def test_power_up_without_state_file_fails(tmp_path):
    circuit = "vdd vdd 0 dc 1\nr1 vdd vref 1k\nr2 vref 0 1k"
    deck = acbench.power_up_deck("no state", ".option num_threads=1", circuit)
    acbench.run_ngspice(tmp_path, "nostate", deck.replace("write final.raw", "write other.raw"))
    with pytest.raises(acbench.BenchError, match="was not written"):
        acbench.read_final_state(tmp_path / acbench.STATE_FILE)


@pytest.mark.parametrize("variables, reason", [
    ({}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_RANGE": "2"}, "SIGNOFF_RANGE is '2'"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is 'high'"),
])
def test_bad_settings_fail(tmp_path, monkeypatch, variables, reason):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_RANGE"):
        monkeypatch.delenv(name, raising=False)
    if variables:
        (tmp_path / "header.spice").write_text("* header\n")
        (tmp_path / "cells.spice").write_text("* cells\n")
        settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                    "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8",
                    "SIGNOFF_TEMP": "27", "SIGNOFF_RANGE": "1.0"}
        for name, value in (settings | variables).items():
            monkeypatch.setenv(name, value)
    with pytest.raises(acbench.BenchError, match=reason):
        acbench.main(["psrr"])


def test_unknown_bench_fails():
    with pytest.raises(acbench.BenchError, match="usage"):
        acbench.main(["noise"])


# VBN BREAK
BREAK_LINES = {
    "bias": "xbias vdd vss en_i enb pg hold vcp vbn gb_cbias",
    "core": "xcore vdd vss en_i enb pg og vcp vbn va gb_core",
    "start": "xstart vdd vss en_i enb pg va\n+ VBN park parkb gb_startup $ vbn gate",
    "wire": "cwire vbn vss 10f",
}


def open_top(*lines, ports="vdd vss en range vref og pg"):
    return "\n".join(["* top", f".subckt geoband_open {ports}", *lines, ".ends geoband_open",
                      "", ".subckt geoband vdd vss en range vref",
                      "xopen vdd vss en range vref pg pg geoband_open", ".ends geoband", ""])


@pytest.mark.parametrize("order", [["bias", "core", "start", "wire"], ["wire", "start", "core", "bias"]])
def test_break_renames_every_load_in_either_order(order):
    text = acbench.break_net(open_top(*(BREAK_LINES[name] for name in order)))
    lines = text.split("\n")

    expected = {
        "bias": [BREAK_LINES["bias"]],
        "core": ["xcore vdd vss en_i enb pg og vcp vbn_load va gb_core"],
        "start": ["xstart vdd vss en_i enb pg va", "+ vbn_load park parkb gb_startup $ vbn gate"],
        "wire": ["cwire vbn_load vss 10f"],
    }
    assert lines[0] == ".subckt geoband_vbn_break vdd vss en range vref og pg vbn vbn_load"
    assert lines[1:-2] == [line for name in order for line in expected[name]]
    assert lines[-2:] == [".ends geoband_vbn_break", ""]


def test_break_reads_a_continued_header():
    text = open_top(BREAK_LINES["bias"], BREAK_LINES["core"], ports="vdd vss en\n* pins\n+ range vref og pg")
    lines = acbench.break_net(text).split("\n")

    assert lines[:4] == [".subckt geoband_vbn_break vdd vss en range vref og pg vbn vbn_load",
                         "* pins", BREAK_LINES["bias"],
                         "xcore vdd vss en_i enb pg og vcp vbn_load va gb_core"]


def test_break_of_the_product_top_level():
    text = acbench.break_net(acbench.TOP.read_text())
    header, *body, ends, _ = text.split("\n")
    bias = [line for line in body if line.split() and line.split()[-1] == "gb_cbias"]

    assert header.split()[-2:] == ["vbn", "vbn_load"]
    assert len(bias) == 1 and bias[0].split()[-2] == "vbn"
    assert "vbn_load" in " ".join(body)
    assert ends == ".ends geoband_vbn_break"


@pytest.mark.parametrize("text, reason", [
    (open_top(BREAK_LINES["core"], BREAK_LINES["start"]), "0 instances of gb_cbias"),
    (open_top(*BREAK_LINES.values(), BREAK_LINES["bias"].replace("xbias", "xbias2")), "2 instances"),
    (open_top(BREAK_LINES["bias"].replace("vbn", "vbias"), BREAK_LINES["core"]), "does not drive vbn"),
    (open_top(BREAK_LINES["bias"]), "no load on vbn"),
    (open_top(BREAK_LINES["bias"], BREAK_LINES["core"], ports="vdd vss en range vref og pg vbn"),
     "already a port"),
    (open_top(BREAK_LINES["bias"], BREAK_LINES["core"], "rlink vbn vbn_load 1"), "already a net"),
    (open_top(*BREAK_LINES.values()).replace("geoband_open", "geoband_closed"), "defines geoband_open 0"),
])
def test_break_without_its_nets_fails(text, reason):
    with pytest.raises(acbench.BenchError, match=reason):
        acbench.break_net(text)


@pytest.mark.parametrize("text, reason", [
    (open_top(*BREAK_LINES.values()).split(".ends")[0], "has no .ends"),
    (open_top(BREAK_LINES["bias"].replace("vcp ", ""), BREAK_LINES["core"]), "does not drive vbn"),
    (open_top(BREAK_LINES["bias"], "xcore", BREAK_LINES["core"]), "names no cell"),
    (open_top(BREAK_LINES["bias"], "xcore vdd vss pg og vbn gb_core m = 2"), "loose '='"),
    (open_top(".subckt inner a b", BREAK_LINES["bias"], ".ends inner"), "inside geoband_open"),
])
def test_garbled_top_level_fails(text, reason):
    with pytest.raises(acbench.BenchError, match=reason):
        acbench.break_net(text)


def test_missing_top_level_fails(tmp_path):
    with pytest.raises(acbench.BenchError, match="unreadable"):
        acbench.write_break_top(tmp_path, tmp_path / "geoband.spice")


# GAIN AT A FREQUENCY
def single_pole(frequency):
    return -10 / (1 + 1j * frequency / 1e3)


def test_gain_at_known_answer():
    frequency = np.logspace(0, 6, 241)
    value = acbench.gain_at(frequency, single_pole(frequency), 7e3)

    assert abs(value) == pytest.approx(abs(single_pole(7e3)), rel=1e-3)
    assert np.angle(value, deg=True) == pytest.approx(np.angle(single_pole(7e3), deg=True), abs=0.05)


@pytest.mark.parametrize("at", [0.5, 2e6])
def test_gain_outside_the_sweep_fails(at):
    frequency = np.logspace(0, 6, 241)
    with pytest.raises(acbench.BenchError, match="outside the sweep"):
        acbench.gain_at(frequency, single_pole(frequency), at)


def test_zero_gain_fails():
    frequency = np.logspace(0, 6, 241)
    gain = single_pole(frequency)
    gain[100] = 0
    with pytest.raises(acbench.BenchError, match="zero"):
        acbench.gain_at(frequency, gain, 7e3)


# TWO LOOPS END TO END
# Element values of vbn_loops.spice
OUTPUT = (1e6, 2e-12, 20e-12)             # Ro, Co, Cpg
BIAS = (10e-6, 100e3, 1e-12, 3e-12)       # gb, Rb, Cb, loads on vbn
OTA_GM, SINK_GM = 100e-6, 60e-6


def two_loops(frequency):
    s = 2j * math.pi * frequency
    resistance, capacitance, pg_capacitance = OUTPUT
    bias_gm, bias_resistance, bias_capacitance, load_capacitance = BIAS
    main = resistance / (1 + s * resistance * (capacitance + pg_capacitance))
    vbn = bias_resistance / (1 + s * bias_resistance * (bias_capacitance + load_capacitance))
    main_loop = (OTA_GM - SINK_GM * bias_gm * vbn) * main
    vbn_loop = -bias_gm * SINK_GM * vbn * main / (1 + OTA_GM * main)
    return main_loop, vbn_loop


def test_two_loops_known_answer(tmp_path):
    top = acbench.write_break_top(tmp_path, CASES / "vbn_loops.spice")
    preamble = f'.include "{top}"\n.param vdd=1 range=0\n.option num_threads=1'
    circuit = "\n".join([acbench.SUPPLY.format(ac=""), acbench.PINS, acbench.TIAN_PROBE])

    vref_op, vref_tran = acbench.settle_then_analyse(tmp_path, "loop", preamble, circuit,
                                                     acbench.LOOP_ANALYSIS)
    figures = dict(acbench.loop_figures(tmp_path))

    # |T_main| = 1 by bisection on the closed form
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_loops(middle)[0]) > 1 else (low, middle)
    main_loop, vbn_loop = two_loops(low)

    assert vref_op == pytest.approx(0.5 * 40 / 41, rel=1e-5)
    assert figures["ugf_khz"] == pytest.approx(low / 1e3, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 + np.angle(main_loop, deg=True), abs=0.1)
    assert figures["vbn_loop_gain"] == pytest.approx(abs(vbn_loop), rel=5e-3)
    measured = acbench.vbn_loop_gain(tmp_path, low)
    assert np.angle(measured, deg=True) == pytest.approx(np.angle(vbn_loop, deg=True), abs=0.5)

    # Voltage injection alone reads the vbn loop about twice too high here.
    voltage_run = acbench.gbmeasure.read_table(tmp_path / "vbn_v.dat")
    frequency = voltage_run.real("frequency")
    single = -voltage_run.complex("v(vbn)") / voltage_run.complex("v(vbn_load)")
    assert abs(acbench.gain_at(frequency, single, low)) > 1.5 * abs(vbn_loop)


def test_missing_vbn_run_fails(tmp_path):
    top = acbench.write_break_top(tmp_path, CASES / "vbn_loops.spice")
    preamble = f'.include "{top}"\n.param vdd=1 range=0\n.option num_threads=1'
    circuit = "\n".join([acbench.SUPPLY.format(ac=""), acbench.PINS, acbench.TIAN_PROBE])
    acbench.settle_then_analyse(tmp_path, "loop", preamble, circuit, acbench.LOOP_ANALYSIS)

    (tmp_path / "vbn_i.dat").unlink()
    with pytest.raises(acbench.gbmeasure.MeasureError, match="vbn_i.dat: missing"):
        acbench.loop_figures(tmp_path)
