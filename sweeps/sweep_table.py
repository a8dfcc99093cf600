#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?: range=(?P<range>\S+))?: (?P<body>.*)$")
FIGURE = re.compile(rf"^(?P<name>[A-Za-z_]\w*)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?$")
TRAILER = re.compile(r"^Not a sign-off\.\s*(?:Schematic of (?P<schematic>[^;]*))?.*?(?:; runs in (?P<runs>\S+))?$")
MORE = re.compile(r"^(?P<shown>.*) and (?P<count>\d+) more$")
LOG_FIGURE = re.compile(rf"(?m)^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{NUMBER})\s*$")
LOGS = ("run.log", "post.log", "command.log")

# Figures shown for each bench besides those that rows judge. Every name here
# without a wildcard must be printed, or the run counts as failed.
SHOWN = {
    "op": ["vref_err_pct", "idd_ua", "hr_*"],
    "startup": ["t_ramp_us", "t_ramp_peak_pct", "t_ramp_dead",
                "t_en_us", "t_en_peak_pct", "t_en_dead",
                "t_pulse_us", "t_pulse_peak_pct", "t_pulse_dead",
                "release_iop_ramp", "release_iop_en", "release_iop_pulse",
                "pull_iop_ramp", "pull_iop_en", "pull_iop_pulse",
                "startup_na", "vcp_kick_v"],
    "start_x0": ["t_x0_us", "t_x0_peak_pct", "t_x0_dead", "x_forced_v"],
    "loop": ["pm_deg", "gm_db", "gm_found", "ugf_khz", "vbn_loop_gain"],
    "pd": ["ipd_na"],
    "psrr": ["psrr_db"],
    "tc": ["tc_ppm", "tc_unsettled"],
    "tc_body": ["tc_ppm", "tc_unsettled"],
    "dip": ["t_dip09_us", "t_dip12_us", "t_dip13_us", "t_dip14_us", "t_dip15_us",
            "t_dip09_peak_pct", "t_dip12_peak_pct", "t_dip13_peak_pct", "t_dip14_peak_pct",
            "t_dip15_peak_pct",
            "t_dip09_dead", "t_dip12_dead", "t_dip13_dead", "t_dip14_dead", "t_dip15_dead",
            "imir_peak_iop",
            "d09_imir_iop", "d12_imir_iop", "d13_imir_iop", "d14_imir_iop", "d15_imir_iop",
            "d09_release_iop", "d12_release_iop", "d13_release_iop", "d14_release_iop",
            "d15_release_iop"],
    "ramp1ms": ["t_ramp1ms_us", "t_ramp1ms_peak_pct", "vref_peak_pct", "t_ramp1ms_dead"],
}

CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "params")
ERROR_FIGURE = "vref_err_pct"
RELATIVE_AGREEMENT = 1e-6


class TableError(Exception):
    pass


# CONFIGURATIONS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None


def read_configuration(path, root, seen=()):
    # Includes are followed as signoff does, with paths from the project's root.
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    data = read_toml(path)
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise TableError(f"{path}: include is not a path")
        other_rows, other_corners = read_configuration(Path(root) / include, root,
                                                       seen + (path.resolve(),))
        rows += other_rows
        corners += other_corners
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: a row lacks its name or figure")
    return rows, corners


def check_corners(own, locked):
    # A corner retyped from the locked file must stay equal to it.
    locked_by_name = {corner["name"]: corner for corner in locked}
    for corner in own:
        other = locked_by_name.get(corner["name"])
        if other is None:
            continue
        for key in CORNER_KEYS:
            if corner.get(key) != other.get(key):
                raise TableError(f"corner {corner['name']}: {key} is {corner.get(key)!r} here and "
                                 f"{other.get(key)!r} in the locked corners")


def describe(corner):
    words = [corner.get("process", "?"), f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        words.append(f"{corner['res']} R")
    if "cap" in corner:
        words.append(f"{corner['cap']} C")
    return ", ".join(words)


# LIMITS

def binding_rows(rows, bench, name, corner):
    # Stretch rows gate nothing and sampled rows judge mismatch runs, so both are left out.
    # A row limited to other corners is still shown, marked, where no other row binds.
    figure = f"{bench}.{name}"
    candidates = [row for row in rows if row["figure"] == figure and not row.get("stretch")
                  and "samples" not in row and "statistic" not in row]
    binding = [row for row in candidates if corner in row.get("corners", [corner])]
    if binding:
        return [(row, "") for row in binding]
    return [(row, "row at " + ", ".join(row["corners"]) + " only") for row in candidates]


def judged_figures(rows, bench):
    prefix = f"{bench}."
    return {row["figure"][len(prefix):] for row in rows
            if row["figure"].startswith(prefix) and "statistic" not in row}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise TableError(f"row {row['name']} has neither min nor max")


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise TableError(f"row {row['name']} has neither min nor max")
    return (low is None or value >= low) and (high is None or value <= high)


# SIGNOFF SIM OUTPUT

def range_key(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"range {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise TableError(f"range {text!r} is not 0 or 1")
    return int(value)


def parse_body(body):
    # Returns the figures, or the reason the run gave none. A name printed more than
    # once comes as its least and greatest value (low..high), and both are kept.
    items = [item.strip() for item in body.split(", ")]
    if not all(re.match(r"^[A-Za-z_]\w*=\S+$", item) for item in items):
        return None, body
    figures = {}
    for item in items:
        match = FIGURE.match(item)
        if not match:
            return None, f"unreadable figure {item}"
        low = float(match["low"])
        high = float(match["high"]) if match["high"] is not None else low
        if not (math.isfinite(low) and math.isfinite(high)) or high < low:
            return None, f"unreadable figure {item}"
        if match["name"] in figures:
            return None, f"{match['name']} printed twice"
        figures[match["name"]] = (low, high)
    return figures, None


def hidden_figures(folder, shown, count):
    # signoff sim shows the first 30 figures of a run, so the rest are read back
    # from the lines 'name = number' of the run's own logs
    values = {}
    for name in LOGS:
        log = folder / name
        if log.is_file():
            for match in LOG_FIGURE.finditer(log.read_text(errors="replace")):
                values.setdefault(match["name"].lower(), []).append(float(match["value"]))
    hidden = {name: (min(numbers), max(numbers)) for name, numbers in values.items()
              if name not in shown and all(map(math.isfinite, numbers))}
    if len(hidden) != count:
        return None, (f"{len(hidden)} figures beyond those shown in the logs of {folder}, "
                      f"{count} expected")
    return hidden, None


def read_results(path, benches, corners, ranges, root="."):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None

    results, failures, truncated = {}, {}, {}
    trailer = None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if TRAILER.match(line):
            trailer = TRAILER.match(line)
            continue
        match = RESULT.match(line)
        if not match or match["bench"] not in benches or match["corner"] not in corners:
            raise TableError(f"{path}: line {number} is not a result of the expected runs: {line[:80]}")
        if match["range"] is None:
            # a run that failed before its parameters were set names no range
            for value in ranges:
                failures[(match["bench"], match["corner"], value)] = match["body"]
            continue
        key = (match["bench"], match["corner"], range_key(match["range"]))
        if key[2] not in ranges:
            raise TableError(f"{path}: line {number} is for range {key[2]}, which was not asked for")
        if key in results or key in failures:
            raise TableError(f"{path}: line {number} repeats {key[0]} at {key[1]}, range {key[2]}")
        more = MORE.match(match["body"])
        figures, reason = parse_body(more["shown"] if more else match["body"])
        if figures is None:
            failures[key] = reason
        else:
            results[key] = figures
        if figures is not None and more:
            truncated[key] = (match["range"], int(more["count"]))
    if trailer is None:
        raise TableError(f"{path}: no closing line from signoff sim, so the run did not finish")

    for key, (range_text, count) in truncated.items():
        if trailer["runs"] is None:
            raise TableError(f"{path}: figures are left out and the closing line names no run folder")
        bench, corner, _ = key
        folder = (Path(root) / trailer["runs"] / bench
                  / re.sub(r"[^\w.+-]", "_", f"{corner} range={range_text}"))
        hidden, reason = hidden_figures(folder, set(results[key]), count)
        if hidden is None:
            del results[key]
            failures[key] = reason
        else:
            results[key] |= hidden
    schematic = trailer["schematic"] or ""
    return results, failures, [name.strip() for name in schematic.split(",") if name.strip()]


def netlist_text(cells, schematic):
    # signoff names the cells it simulated as schematics; the others came from their layouts
    extracted = [cell for cell in cells if cell not in schematic]
    words = []
    if extracted:
        words.append(", ".join(extracted) + " extracted")
    if schematic:
        words.append(", ".join(schematic) + " schematic")
    return "; ".join(words) or "no netlist named"


# CROSSINGS TABLE

WIDTHS = (8, 5, 18, 10, 14, 16)


def cells(*values):
    # Columns are kept two spaces apart, so a reader can split on any double space.
    padded = [f"{value:>{width}}" if index == 3 else f"{value:<{width}}"
              for index, (value, width) in enumerate(zip(values, WIDTHS))]
    return ("  " + "  ".join(padded + list(values[len(WIDTHS):]))).rstrip()


def table_lines(results, failures, rows, benches, corners, ranges):
    lines, counts = [], {"met": 0, "missed": 0, "no row": 0, "failed": 0}
    for corner in corners:
        lines.append(f"{corner['name']}: {describe(corner)}")
        lines.append(cells("bench", "range", "figure", "value", "limit", "row", "verdict"))
        for bench in benches:
            if bench not in SHOWN:
                raise TableError(f"no figure list for bench {bench}")
            for value_range in ranges:
                key = (bench, corner["name"], value_range)
                figures = results.get(key)
                required = judged_figures(rows, bench) | {
                    name for name in SHOWN[bench] if "*" not in name}
                if key in failures:
                    reason = failures[key]
                elif figures is None:
                    reason = "no result printed"
                elif required - set(figures):
                    reason = "prints no " + ", ".join(sorted(required - set(figures)))
                else:
                    reason = None
                if reason is not None:
                    lines.append(cells(bench, str(value_range), "run failed: " + reason))
                    counts["failed"] += 1
                    continue

                names = [name for name in figures
                         if name in required or any(fnmatch.fnmatchcase(name, pattern)
                                                    for pattern in SHOWN[bench])]
                for name in names:
                    low, high = figures[name]
                    value = f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"
                    judged = binding_rows(rows, bench, name, corner["name"])
                    if not judged:
                        lines.append(cells(bench, str(value_range), name, value, "", "", "no row"))
                        counts["no row"] += 1
                    for row, note in judged:
                        verdict = "met" if meets(row, low) and meets(row, high) else "missed"
                        counts[verdict] += 1
                        unit = f" {row['unit']}" if row.get("unit") else ""
                        shown = f"{verdict} ({note})" if note else verdict
                        lines.append(cells(bench, str(value_range), name, value,
                                           limit_text(row) + unit, row["name"], shown))
        lines.append("")
    return lines, counts


def run_table(arguments):
    rows, locked_corners = read_configuration(arguments.rows, arguments.root)
    _, own_corners = read_configuration(arguments.config, arguments.root)
    check_corners(own_corners, locked_corners)
    by_name = {corner["name"]: corner for corner in own_corners}
    names = arguments.corners.split(",")
    missing = [name for name in names if name not in by_name]
    if missing:
        raise TableError(f"{arguments.config}: no corner {', '.join(missing)}")
    corners = [by_name[name] for name in names]
    benches = arguments.benches.split(",")
    ranges = [range_key(text) for text in arguments.ranges.split(",")]

    results, failures, schematic = read_results(arguments.results, set(benches), set(names),
                                                ranges, arguments.root)
    cells = read_toml(arguments.config).get("library", {}).get("cells", [])
    lines, counts = table_lines(results, failures, rows, benches, corners, ranges)
    print("\n".join(lines))
    print(f"{counts['met']} met, {counts['missed']} missed, {counts['no row']} without a row, "
          f"{counts['failed']} runs failed ({netlist_text(cells, schematic)})")
    return 1 if counts["failed"] else 0


# MISMATCH

def sample_folder(out, bench, corner, value_range, sample):
    folders = [out / "spec" / bench / f"{corner}_range_{text}_sample_{sample}"
               for text in (str(value_range), f"{value_range:.1f}")]
    found = [folder for folder in folders if folder.is_dir()]
    if len(found) != 1:
        raise TableError(f"{out}: no run folder for {bench} at {corner}, range {value_range}, "
                         f"sample {sample}")
    return found[0]


def printed_value(text, name, source):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", re.M)
    values = [float(match) for match in pattern.findall(text)]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise TableError(f"{source}: {name} printed {len(values)} times, once expected")
    return values[0]


def read_sample(folder, name):
    log, deck = folder / "run.log", folder / "run.sp"
    for path in (log, deck):
        if not path.is_file():
            raise TableError(f"{path}: missing")
    text = log.read_text(errors="replace")
    seeds = re.findall(r"(?mi)^\.option\b.*\bseed=(\d+)", deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise TableError(f"{deck}: no single seed option")
    return int(seeds[0]), printed_value(text, name, log), printed_value(text, ERROR_FIGURE, log)


def statistics(values):
    if len(values) < 2:
        raise TableError("fewer than two samples")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise TableError("the mean is not positive")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, sigma / mean


def worst_sample(samples):
    # largest error against the nominal; the first of equals is kept
    return max(samples, key=lambda sample: abs(sample[2]))


def signoff_figures(out, row_name, corner, count):
    path = out / "spec" / "values.csv"
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: missing") from None
    pattern = re.compile(rf"^{re.escape(corner)} range=(\S+), sigma/mean of (\d+) samples$")
    figures, netlists = {}, set()
    for record in records:
        match = pattern.match(record.get("where") or "")
        if record.get("row") != row_name or not match:
            continue
        netlists.add(record.get("netlist") or "no netlist named")
        if int(match[2]) != count:
            raise TableError(f"{path}: row {row_name} holds {match[2]} samples, not {count}")
        try:
            figures[range_key(match[1])] = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {row_name} has no number for {record['where']}") from None
    return figures, ", ".join(sorted(netlists))


def run_mismatch(arguments):
    rows, _ = read_configuration(arguments.rows, arguments.root)
    sigma_rows = [row for row in rows if row.get("statistic") == "sigma/mean"
                  and row["figure"].startswith(f"{arguments.bench}.")]
    if len(sigma_rows) != 1:
        raise TableError(f"{arguments.rows}: {len(sigma_rows)} sigma/mean rows on bench "
                         f"{arguments.bench}, one expected")
    row = sigma_rows[0]
    name = row["figure"].split(".", 1)[1]
    limit = row.get("max")
    if limit is None:
        raise TableError(f"row {row['name']} has no max")
    out = Path(arguments.out)
    ranges = [range_key(text) for text in arguments.ranges.split(",")]
    reported, netlist = signoff_figures(out, row["name"], arguments.corner, arguments.samples)

    lines = [f"{arguments.bench}.{name} at {arguments.corner}, {arguments.samples} mismatch samples "
             f"in each range ({netlist} netlist), row {row['name']}: sigma/mean at most "
             f"{100 * limit:g} %",
             "  " + "  ".join(["range", f"{'mean (V)':>9}", f"{'sigma (mV)':>10}",
                               f"{'sigma/mean':>10}", f"{'verdict':<7}", "worst sample"])]
    for value_range in ranges:
        samples = [read_sample(sample_folder(out, arguments.bench, arguments.corner, value_range,
                                             index), name)
                   for index in range(1, arguments.samples + 1)]
        mean, sigma, ratio = statistics([sample[1] for sample in samples])
        if value_range not in reported:
            raise TableError(f"{out}: signoff reported no {row['name']} figure for range {value_range}")
        if abs(reported[value_range] / ratio - 1) > RELATIVE_AGREEMENT:
            raise TableError(f"range {value_range}: sigma/mean {ratio:.6g} here, "
                             f"{reported[value_range]:.6g} from signoff")
        seed, value, error = worst_sample(samples)
        verdict = "met" if ratio <= limit else "missed"
        worst = (f"seed {seed}: {name} {value:.5f} V, {ERROR_FIGURE} {error:+.3f} %, "
                 f"{(value - mean) / sigma:+.2f} sigma")
        lines.append("  " + "  ".join([f"{value_range:<5}", f"{mean:>9.5f}", f"{1e3 * sigma:>10.3f}",
                                       f"{100 * ratio:>9.3f}%", f"{verdict:<7}", worst]))
    print("\n".join(lines))
    return 0


# COMMAND LINE

def build_parser():
    parser = argparse.ArgumentParser(prog="sweep_table",
                                     description="Tables of signoff sim results against the project's rows.")
    parser.add_argument("--root", default=".", help="project root, for include paths")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("table", help="figures of single runs against the rows")
    table.add_argument("results", help="what signoff sim printed")
    table.add_argument("--rows", required=True, help="configuration holding the rows")
    table.add_argument("--config", required=True, help="configuration that was simulated")
    table.add_argument("--benches", required=True)
    table.add_argument("--corners", required=True)
    table.add_argument("--ranges", default="0,1")
    table.set_defaults(handler=run_table)

    mismatch = commands.add_parser("mismatch", help="mean, sigma and worst sample of a mismatch run")
    mismatch.add_argument("out", help="the --out folder of signoff sim")
    mismatch.add_argument("--rows", required=True)
    mismatch.add_argument("--bench", required=True)
    mismatch.add_argument("--corner", required=True)
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--ranges", default="0,1")
    mismatch.set_defaults(handler=run_mismatch)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except TableError as error:
        sys.stdout.flush()
        print(f"sweep_table {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
