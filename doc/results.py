"""Write the datasheet's results table from what signoff run left for each configuration.

Each configuration's run folder (build/signoff/NAME) gives the values (spec/values.csv), the
verdict of each row (report.json), and, for a row that failed, the figures that its mismatch
samples printed in their own logs (spec/BENCH/CORNER_sample_N/), since values.csv leaves out a
row whose samples did not all give a value.
"""

import argparse
import csv
import glob
import json
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADINGS = ("Row", "Limit", "tt", "ss_cold", "ff_hot", "Status", "View")
LOGS = ("command.log", "post.log", "run.log")
README_START = "<!-- results: written by make datasheet-results (doc/results.py), do not edit by hand -->"
README_END = "<!-- end of results -->"

# VIEW OF EACH ROW
# What each bench simulates, as the configuration and the decks set it up.
VIEWS = {
    "input_noise": "schematic mux and LNA, .noise",
    "input_noise_stretch": "schematic mux and LNA, .noise",
    "chain_noise": "extracted core, .noise estimate",
    "highpass_corner": "schematic LNA and hold",
    "highpass_corner_mismatch": "schematic LNA and hold",
    "lna_stability": "schematic LNA",
    "cmfb_stability": "schematic LNA",
    "artefact_recovery": "schematic mux and LNA, no ring",
    "selftest_function": "extracted core and RTL",
    "selftest_step_symmetry": "extracted core and RTL",
    "testmode_gain": "extracted core, then RTL around the transistor data",
    "testmode_gain_mismatch": "extracted core, then RTL around the transistor data",
    "model_agreement": "model against extracted core",
    "spike_f1": "model",
    "sequencer_bench": "RTL",
    "sequencer_reset": "RTL, four-state",
    "sequencer_reset_flops": "RTL, four-state",
    "sequencer_reset_done": "RTL, four-state",
    "sequencer_setup": "routed sky130hd, slow and fast",
    "sequencer_hold": "routed sky130hd, slow and fast",
    "sequencer_routing": "routed sky130hd",
    "sequencer_slew_violations": "routed sky130hd, slow and fast",
    "sequencer_cap_violations": "routed sky130hd, slow and fast",
    "sequencer_fanout_violations": "routed sky130hd, slow and fast",
    "vco_carrier": "extracted hakea_vco",
    "gm_slope": "extracted hakea_gm",
}
DEFAULT_VIEW = "extracted core"


class ResultsError(ValueError):
    pass


def read_rows(config):
    """The [[spec]] rows of the files that a configuration includes, then its own, in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for path in included:
        rows.extend(read_rows(path))
    return rows + data.get("spec", [])


def read_values(path):
    """{row: {where: value}} from a values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: no row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
                values.setdefault(record["row"], {})[record["where"]] = value
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    return values


def read_verdicts(path):
    """{row: status text} from a report.json: "met", "fails: ..." or the stretch note's words."""
    try:
        with open(path) as handle:
            spec = json.load(handle)["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no spec check ({error})") from None
    verdicts = {}
    for item in items:
        if item.get("status") == "pass":
            verdicts[item["name"]] = "met"
        else:
            # signoff's text starts with what went wrong, then where: "2 of 10 runs gave no value: at ..."
            what = item.get("text", "").split(":", 1)[0].strip()
            text = f"fails: {what}" if what else "fails"
            verdicts[item["name"]] = text + (" (open item)" if "pending" in item else "")
    for note in notes:
        stretch = re.match(r"stretch row (\w+), ([^:]+):", note)
        if stretch:
            verdicts[stretch.group(1)] = f"stretch, {stretch.group(2)}"
    return verdicts


def last_figure(path, line):
    """The number of the last line of a log that matches line, or None where the log has none."""
    found = None
    try:
        with open(path, errors="replace") as handle:
            for text in handle:
                match = line.match(text)
                if match:
                    try:
                        found = float(match.group(1))
                    except ValueError:
                        raise ResultsError(f"{path}: {text.strip()!r} is not a number") from None
    except FileNotFoundError:
        return None
    return found


def sample_values(run, row, corner):
    """The figure that each of a row's mismatch samples at a corner printed: (values, runs).

    Each sample's figure is the last line NAME = NUMBER of the first log in LOGS that has one.
    """
    bench, name = row["figure"].split(".", 1)
    line = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    folders = glob.glob(os.path.join(run, "spec", bench, f"{corner}_sample_*"))
    values = []
    for folder in folders:
        found = (last_figure(os.path.join(folder, log), line) for log in LOGS)
        value = next((figure for figure in found if figure is not None), None)
        if value is not None:
            values.append(value)
    return values, len(folders)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        raise ResultsError(f"row {row['name']} has no limit")
    return f"{text} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def corner_text(values, corner):
    """The value at a corner, the range over its mismatch samples, or its value at the row's own settings."""
    if corner in values:
        return number(values[corner])
    samples = [value for where, value in values.items() if where.startswith(corner + " sample ")]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
    # A row with settings of its own (at = {...}) is written as "CORNER NAME=VALUE ...".
    settings = {where.split(" ", 1)[1]: value for where, value in values.items()
                if where.startswith(corner + " ") and "=" in where.split(" ", 1)[1]}
    if len(settings) == 1:
        (where, value), = settings.items()
        return f"{number(value)} ({where})"
    if settings:
        return f"{number(min(settings.values()))} to {number(max(settings.values()))} ({len(settings)} settings)"
    return ""


def failed_corner_text(run, row, corner):
    """A failed row's samples at a corner, those that gave a figure and those that did not."""
    values, runs = sample_values(run, row, corner)
    if not runs:
        return ""
    missing = runs - len(values)
    if not values:
        return f"none of {runs} samples gave a value"
    return (f"{number(min(values))} to {number(max(values))} ({len(values)} of {runs} samples, "
            f"{missing} gave no value)")


def records(configs):
    """Name, limit, the three corners' cells, the verdict and the view of every row, in the files' order."""
    for config, run in configs:
        values = read_values(os.path.join(run, "spec", "values.csv"))
        verdicts = read_verdicts(os.path.join(run, "report.json"))
        for row in read_rows(config):
            name = row["name"]
            if name not in verdicts:
                raise ResultsError(f"{run}/report.json: no verdict for row {name}")
            title = name + (" (stretch)" if row.get("stretch") else "")
            cells = [corner_text(values.get(name, {}), corner) for corner in CORNERS]
            if not any(cells) and verdicts[name] != "met" and row.get("samples"):
                cells = [failed_corner_text(run, row, corner) for corner in CORNERS]
            if not any(cells):
                cells[0] = "not measured"
            yield [title, limit_text(row)] + cells + [verdicts[name], VIEWS.get(name, DEFAULT_VIEW)]


def table(configs, run):
    lines = [
        f".. Generated by doc/results.py from the values, verdicts and sample logs of {run}. Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 13 13 13 13 13 17",
        "",
    ]
    for record in [list(HEADINGS)] + list(records(configs)):
        lines.append(f"   * - {record[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in record[1:])
    return "\n".join(lines) + "\n"


def markdown(configs):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(record) + " |" for record in records(configs)]
    return "\n".join(lines) + "\n"


def replace_in_readme(path, text):
    """Put a Markdown table between the README's two results markers."""
    try:
        with open(path) as handle:
            readme = handle.read()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    start, end = readme.find(README_START), readme.find(README_END)
    if start < 0 or end < start:
        raise ResultsError(f"{path}: no results markers")
    return readme[: start + len(README_START)] + "\n" + text + readme[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="what made the values, for the table's first line")
    parser.add_argument("pairs", nargs="+", help="CONFIG=RUN pairs of a configuration and its signoff run folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--markdown", action="store_true", help="a Markdown table, for the README")
    parser.add_argument("--readme", action="store_true",
                        help="with --markdown: put the table between the results markers of the file --out")
    arguments = parser.parse_args(argv)

    configs = []
    for pair in arguments.pairs:
        if "=" not in pair:
            print(f"results: {pair!r} is not CONFIG=RUN", file=sys.stderr)
            return 2
        configs.append(tuple(pair.split("=", 1)))
    try:
        text = markdown(configs) if arguments.markdown else table(configs, arguments.run)
        if arguments.readme:
            text = replace_in_readme(arguments.out, text)
    except (ResultsError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"results: {os.path.relpath(arguments.out)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
