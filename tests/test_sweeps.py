import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweeps"
sys.path.insert(0, str(ROOT / "sweeps"))

import sweep_table  # noqa: E402


# HELPERS

def run(capsys, *argv):
    code = sweep_table.main(["--root", str(ROOT), *[str(item) for item in argv]])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table_args(results, corners="hot,tt", benches="op,startup", config=CASES / "sweeps.toml"):
    return ["table", results, "--rows", CASES / "rows.toml", "--config", config,
            "--benches", benches, "--corners", corners]


def number(text):
    low, _, high = text.partition("..")
    return (float(low), float(high)) if high else float(low)


def verdicts(out):
    found, corner = {}, None
    for line in out.splitlines():
        if re.match(r"^\S+: ", line):
            corner = line.split(":")[0]
            continue
        fields = re.split(r"\s{2,}", line.strip())
        if len(fields) == 7 and fields[0] != "bench":
            bench, value_range, figure, value, _, row, verdict = fields
            found[(corner, bench, int(value_range), figure, row)] = (number(value), verdict)
        elif len(fields) == 5 and fields[-1] == "no row":
            bench, value_range, figure, value, verdict = fields
            found[(corner, bench, int(value_range), figure, "")] = (number(value), verdict)
    return found


def fails(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    return err


def edited_results(tmp_path, change):
    lines = (CASES / "sim.txt").read_text().splitlines()
    path = tmp_path / "sim.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# CROSSINGS TABLE

def test_table_known_verdicts(capsys):
    code, out, err = run(capsys, *table_args(CASES / "sim.txt"))
    assert code == 0, err
    found = verdicts(out)
    assert found[("hot", "op", 0, "vref_err_pct", "vref")] == (-0.54415, "met")
    assert found[("hot", "op", 1, "vref_err_pct", "vref")] == (3.1, "missed")
    assert found[("hot", "op", 0, "hr_tail_mv", "hr_tail")] == (44.995, "missed")
    assert found[("hot", "op", 1, "hr_tail_mv", "hr_tail")] == (60.0, "met")
    assert found[("hot", "startup", 0, "t_en_us", "start_en")] == (40.0, "met")
    assert found[("hot", "startup", 1, "t_en_us", "start_en")] == (80.0, "missed")
    assert found[("tt", "op", 1, "vref_err_pct", "vref_typ")] == (-1.5, "missed")
    assert found[("tt", "op", 1, "vref_err_pct", "vref")] == (-1.5, "met")
    assert "13 met, 5 missed, 68 without a row, 0 runs failed" in out


@pytest.mark.parametrize("schematic, netlist", [
    ("gb_ctl, gb_core, gb_cbias, gb_startup, gb_sel",
     "(gb_ctl, gb_core, gb_cbias, gb_startup, gb_sel schematic)"),
    ("gb_ctl, gb_cbias, gb_startup, gb_sel",
     "(gb_core extracted; gb_ctl, gb_cbias, gb_startup, gb_sel schematic)"),
])
def test_table_names_the_netlists(tmp_path, capsys, schematic, netlist):
    path = edited_results(tmp_path, lambda lines: [
        f"Not a sign-off. Schematic of {schematic}; runs in build/crossings/runs/spec"
        if line.startswith("Not a sign-off.") else line for line in lines])
    code, out, _ = run(capsys, *table_args(path))
    assert code == 0
    assert out.rstrip().endswith(netlist)


def test_table_rows_for_other_corners_are_marked(capsys):
    found = verdicts(run(capsys, *table_args(CASES / "sim.txt"))[1])
    assert found[("hot", "op", 0, "idd_ua", "idd")] == (2.2647, "met (row at tt only)")
    assert found[("hot", "op", 1, "idd_ua", "idd")] == (4.5, "missed (row at tt only)")
    assert found[("tt", "op", 1, "idd_ua", "idd")] == (2.544, "met")
    assert ("hot", "op", 0, "vref_err_pct", "vref_typ") not in found


def test_table_leaves_out_stretch_sampled_and_statistic_rows(capsys):
    found = verdicts(run(capsys, *table_args(CASES / "sim.txt"))[1])
    rows = {key[4] for key in found}
    assert not rows & {"idd_stretch", "start_seeds", "sigma"}
    assert ("hot", "op", 0, "vref", "") not in found
    assert found[("hot", "op", 0, "hr_load_mv", "")] == (878.26, "no row")
    assert found[("hot", "startup", 1, "release_iop_en", "")] == (0.81, "no row")
    assert ("hot", "startup", 1, "x_at_en_v", "") not in found


@pytest.mark.parametrize("spread, verdict", [
    ("30..45", "met"), ("45..30", None), ("30..60", "missed"), ("60..70", "missed"),
])
def test_table_spread_is_judged_at_both_ends(tmp_path, capsys, spread, verdict):
    path = edited_results(tmp_path, lambda lines: [
        line.replace("t_en_us=40,", f"t_en_us={spread},") for line in lines])
    code, out, _ = run(capsys, *table_args(path))
    if verdict is None:
        assert code == 1
        assert f"run failed: unreadable figure t_en_us={spread}" in out
        return
    low, high = (float(value) for value in spread.split(".."))
    assert code == 0
    assert verdicts(out)[("hot", "startup", 0, "t_en_us", "start_en")] == ((low, high), verdict)


def test_table_failed_run_prints_and_fails(tmp_path, capsys):
    path = edited_results(tmp_path, lambda lines: [
        "op hot range=1.0: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log"
        if line.startswith("op hot range=1.0") else line for line in lines])
    code, out, _ = run(capsys, *table_args(path))
    assert code == 1
    assert "run failed: ngspice: ERROR" in out
    assert "1 runs failed" in out


@pytest.mark.parametrize("change, reason", [
    (lambda lines: [line for line in lines if not line.startswith("startup tt range=0.0")],
     "no result printed"),
    (lambda lines: [line.replace("t_en_us=80, ", "") for line in lines], "prints no t_en_us"),
    (lambda lines: [line.replace("release_iop_pulse=0.74, ", "") for line in lines],
     "prints no release_iop_pulse"),
    (lambda lines: [line.replace("hr_tail_mv=60", "hr_tail_mv=nan") for line in lines],
     "unreadable figure hr_tail_mv=nan"),
])
def test_table_incomplete_run_fails(tmp_path, capsys, change, reason):
    code, out, _ = run(capsys, *table_args(edited_results(tmp_path, change)))
    assert code == 1
    assert f"run failed: {reason}" in out


def truncated_results(tmp_path, log):
    # signoff sim shows 30 figures of a run and counts the rest as "and N more"
    runs = tmp_path / "runs" / "spec"
    folder = runs / "startup" / "hot_range_1.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(log)
    hidden = ", t_pulse_us=21.5, t_pulse_peak_pct=0.2, t_pulse_dead=0"

    def change(lines):
        lines = [line.replace(hidden, " and 3 more") if line.startswith("startup hot range=1.0")
                 else line for line in lines]
        return lines[:-1] + [f"Not a sign-off. Schematic of gb_ctl; runs in {runs}"]
    return edited_results(tmp_path, change)


def test_table_reads_figures_left_out_from_the_logs(tmp_path, capsys):
    path = truncated_results(tmp_path, "t_en_us = 80\nt_pulse_us = 21.5\nt_pulse_peak_pct = 0.1\n"
                                       "t_pulse_peak_pct = 0.2\nt_pulse_dead = 0\n")
    code, out, err = run(capsys, *table_args(path))
    assert code == 0, err
    found = verdicts(out)
    assert found[("hot", "startup", 1, "t_pulse_us", "")] == (21.5, "no row")
    assert found[("hot", "startup", 1, "t_pulse_peak_pct", "")] == ((0.1, 0.2), "no row")
    assert found[("hot", "startup", 1, "t_en_us", "start_en")] == (80.0, "missed")


@pytest.mark.parametrize("log", [
    "t_pulse_us = 21.5\nt_pulse_peak_pct = 0.2\n",
    "t_pulse_us = 21.5\nt_pulse_peak_pct = 0.2\nt_pulse_dead = 0\nt_extra = 1\n",
])
def test_table_left_out_figures_must_all_be_found(tmp_path, capsys, log):
    code, out, _ = run(capsys, *table_args(truncated_results(tmp_path, log)))
    assert code == 1
    assert "run failed:" in out and "3 expected" in out


@pytest.mark.parametrize("change, reason", [
    (lambda lines: lines[:-1], "did not finish"),
    (lambda lines: lines + [lines[0]], "repeats"),
    (lambda lines: ["Traceback (most recent call last):"] + lines, "not a result"),
    (lambda lines: [line.replace("op hot", "op nokit") for line in lines], "not a result"),
    (lambda lines: [line.replace("range=1.0", "range=2.0") for line in lines], "not 0 or 1"),
])
def test_table_garbled_output_fails(tmp_path, capsys, change, reason):
    assert reason in fails(capsys, *table_args(edited_results(tmp_path, change)))


def test_table_missing_inputs_fail(tmp_path, capsys):
    assert "missing" in fails(capsys, *table_args(tmp_path / "none.txt"))
    assert "missing" in fails(capsys, *table_args(CASES / "sim.txt", config=tmp_path / "none.toml"))
    assert "no corner cold" in fails(capsys, *table_args(CASES / "sim.txt", corners="hot,cold"))


def test_table_retyped_corner_must_equal_locked(capsys):
    error = fails(capsys, *table_args(CASES / "sim.txt", config=CASES / "retyped_corner.toml"))
    assert "corner tt: vdd" in error


# MISMATCH

SAMPLES = {0: [0.59, 0.60, 0.61], 1: [0.88, 0.90, 0.93]}
NOMINALS = {0: 0.6, 1: 0.9}


def write_mismatch(folder, samples=SAMPLES, ratios=None, count=None):
    runs = folder / "spec" / "op"
    for value_range, values in samples.items():
        for index, value in enumerate(values, start=1):
            run_folder = runs / f"tt_range_{value_range}_sample_{index}"
            run_folder.mkdir(parents=True)
            error = 100 * (value / NOMINALS[value_range] - 1)
            (run_folder / "run.sp").write_text(f"* run at tt\n.option seed={index} method=gear\n")
            (run_folder / "run.log").write_text(
                f"vref                =  {value:e} from=  1.4e-04 to=  1.5e-04\n"
                f"vref = {value:.10e}\nvref_err_pct = {error:.10e}\nidd_ua = 2.5\n")
    ratios = ratios or {0: 0.01 / 0.6, 1: 0.0251661148 / (2.71 / 3)}
    count = count or len(samples[0])
    lines = ["row,where,value,unit,netlist"]
    lines += [f'sigma,"tt range={value_range}, sigma/mean of {count} samples",{ratio!r},,schematic'
              for value_range, ratio in ratios.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def mismatch_args(folder, samples=3):
    return ["mismatch", folder, "--rows", CASES / "rows.toml", "--bench", "op", "--corner", "tt",
            "--samples", samples]


def mismatch_lines(out):
    return {int(fields[0]): fields for fields in
            (re.split(r"\s{2,}", line.strip()) for line in out.splitlines()[2:])}


def test_mismatch_known_answer(tmp_path, capsys):
    code, out, err = run(capsys, *mismatch_args(write_mismatch(tmp_path)))
    assert code == 0, err
    lines = mismatch_lines(out)
    # sample sigma, n - 1: 10 mV; the population sigma would read 8.165 mV
    assert lines[0][1:4] == ["0.60000", "10.000", "1.667%"]
    assert lines[0][4] == "met"
    assert lines[1][1:4] == ["0.90333", "25.166", "2.786%"]
    assert lines[1][4] == "missed"
    assert "sigma/mean at most 2 %" in out
    assert "(schematic netlist)" in out


@pytest.mark.parametrize("values, seed, error", [
    ([0.93, 0.90, 0.88], 1, "+3.333"),
    ([0.88, 0.90, 0.93], 3, "+3.333"),
    ([0.87, 0.90, 0.92], 1, "-3.333"),
    ([0.92, 0.90, 0.87], 3, "-3.333"),
])
def test_mismatch_worst_sample_in_either_order(tmp_path, capsys, values, seed, error):
    mean = sum(values) / 3
    sigma = (sum((value - mean) ** 2 for value in values) / 2) ** 0.5
    folder = write_mismatch(tmp_path, {0: SAMPLES[0], 1: values},
                            ratios={0: 0.01 / 0.6, 1: sigma / mean})
    code, out, err = run(capsys, *mismatch_args(folder))
    assert code == 0, err
    assert mismatch_lines(out)[1][5].startswith(f"seed {seed}: vref {values[seed - 1]:.5f} V, "
                                                f"vref_err_pct {error} %")


def test_mismatch_must_agree_with_signoff(tmp_path, capsys):
    folder = write_mismatch(tmp_path, ratios={0: 0.01 / 0.6, 1: 2 * 0.0251661148 / (2.71 / 3)})
    assert "from signoff" in fails(capsys, *mismatch_args(folder))


def test_mismatch_missing_sample_fails(tmp_path, capsys):
    folder = write_mismatch(tmp_path, count=4)
    assert "sample 4" in fails(capsys, *mismatch_args(folder, samples=4))


def test_mismatch_sample_count_differs_from_signoff(tmp_path, capsys):
    folder = write_mismatch(tmp_path, count=30)
    assert "not 3" in fails(capsys, *mismatch_args(folder))


@pytest.mark.parametrize("log, reason", [
    ("vref = 5.9e-01\nvref = 6.0e-01\nvref_err_pct = 0\n", "printed 2 times"),
    ("vref = 5.9e-0l\nvref_err_pct = 0\n", "printed 0 times"),
    ("", "printed 0 times"),
])
def test_mismatch_garbled_log_fails(tmp_path, capsys, log, reason):
    folder = write_mismatch(tmp_path)
    (folder / "spec" / "op" / "tt_range_1_sample_2" / "run.log").write_text(log)
    assert reason in fails(capsys, *mismatch_args(folder))


def test_mismatch_missing_inputs_fail(tmp_path, capsys):
    folder = write_mismatch(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    assert "values.csv: missing" in fails(capsys, *mismatch_args(folder))
    assert "missing" in fails(capsys, *mismatch_args(tmp_path / "none"))
