"""Doubled-wire-load report"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sitad.toml"
OUTPUT = ROOT / "doc" / "wire_load_report.md"
GENERATOR = "make wire-report (python -m sitad.wire_report)"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$")
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
BENCH_FOLDERS = ("circuits", "model", "rtl", "signoff", "sitad")
NOT_BENCHES = {"signoff/pending", "sitad/wire_report.py"}
STRETCH_WORDS = {"met": "pass", "missed": "fail", "not measured": "error"}
LIMIT_TEXT = re.compile(r"\((at least [^,()]+)?(?:, )?(at most [^()]+)?\)")


class ReportError(ValueError):
    pass


def say(text):
    print(f"wire_report: {text}", file=sys.stderr, flush=True)


def load_rows(config=CONFIG, root=ROOT):
    """Every [[spec]] row of a configuration and the files it includes, the specification's
    (the included files') first, each with its limits, unit, description and source."""
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = []
    for name in included:
        rows += [dict(row, origin="specification") for row in _spec_rows(Path(root) / name)]
    rows += [dict(row, origin="project") for row in data.get("spec", [])]
    names = [row["name"] for row in rows]
    if not rows:
        raise ReportError(f"{config} holds no [[spec]] rows")
    if len(set(names)) != len(names):
        raise ReportError(f"{config} names a row twice")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ReportError(f"row {row['name']} has no limit")
    return rows


def wire_loads(config=CONFIG, root=ROOT):
    """The wire load cwire in fF at each corner of the configuration's included files."""
    with open(config, "rb") as handle:
        included = tomllib.load(handle).get("include", [])
    loads = {}
    for name in [included] if isinstance(included, str) else included:
        with open(Path(root) / name, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                loads[corner["name"]] = corner["params"]["cwire"] * 1e15
    if not loads:
        raise ReportError(f"{config} states no corner with a wire load")
    return loads


def _spec_rows(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def margin(row, value):
    """Distance of value inside the row's nearer limit, in the row's unit; negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def stated_limits(found):
    """The limits that a report's text states, by key, or None if one is not a number."""
    limits = {}
    for key, part in zip(("min", "max"), found.groups()):
        if part:
            try:
                limits[key] = float(part.split()[-1])
            except ValueError:
                return None
    return limits


def source_of(row):
    """The closing parenthesis of a row's description, which says model or schematic."""
    found = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    return found.group(1) if found else ""


def read_run(folder):
    """A signoff run's spec check: its items by row, worst figures, values by row and corner,
    and the report's date."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is missing or garbled ({error})") from error
    by_name = {}
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise ReportError(f"{path} holds a garbled spec item: {item!r}")
        if item["status"] not in ("pass", "fail", "error"):
            raise ReportError(f"{path}: row {item['name']} has status {item['status']!r}")
        by_name[item["name"]] = item

    # Read stretch rows from the notes, where signoff judges them apart from the binding rows
    for note in report["checks"]["spec"].get("notes", []):
        found = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if found:
            name, word, text = found.groups()
            if word not in STRETCH_WORDS:
                raise ReportError(f"{path}: stretch row {name} is {word!r}")
            by_name[name] = {"name": name, "text": text, "stretch": True,
                             "status": STRETCH_WORDS[word]}
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return {"path": path, "items": by_name, "figures": figures, "verdict": verdict,
            "values": read_values(folder / "spec" / "values.csv"), "date": date,
            "not_run": report.get("not_run"), "logs": read_logs(folder / "spec")}


def read_logs(folder):
    """Each bench log in folder/BENCH/CORNER/command.log as its text, and whether the bench
    ran to its end (no Python traceback in it)."""
    logs = {}
    for path in sorted(Path(folder).glob("*/*/command.log")):
        text = path.read_text(errors="replace")
        logs[path.parent.parent.name, path.parent.name] = {
            "path": path, "text": text, "complete": "Traceback" not in text}
    return logs


def printed(run, row, corner):
    """The values that a row's bench printed at a corner, or None where the bench did not run
    to its end there; a printed value that is no finite number raises."""
    bench, _, name = row["figure"].partition(".")
    log = run["logs"].get((bench, corner))
    if log is None or not log["complete"]:
        return None
    values = []
    for found, text in FIGURE_LINE.findall(log["text"]):
        if found != name:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{log['path']} prints {name} = {text}")
        values.append(value)
    return values or None


def read_values(path):
    """Rows of values.csv as {row: [(corner, value, unit)]}; a garbled line raises."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ReportError(f"{path} is missing ({error})") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path} line {number} has {len(line)} fields: {line}")
        row, corner, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not row or not corner:
            raise ReportError(f"{path} line {number} is garbled: {line}")
        values.setdefault(row, []).append((corner, value, unit))
    return values


def judged(row, run, corners=()):
    """One row of one run: signoff's status and, per corner, the value with the least margin.

    A row that signoff gave no value (status error) takes, at each of the given corners, the
    values that its bench printed where the bench ran to its end.
    """
    name = row["name"]
    item = run["items"].get(name)
    if item is None:
        raise ReportError(f"row {name} is missing from {run['path']}")
    status = {"pass": "met", "fail": "missed", "error": "error"}[item["status"]] \
        if item.get("stretch") else item["status"]
    status += " (stretch)" if item.get("stretch") else " (pending)" if item.get("pending") else ""
    figure = run["figures"].get(f"spec.{name}")
    values = run["values"].get(name, [])
    if item["status"] == "error":
        if figure is not None:
            raise ReportError(f"row {name} in {run['path']} has a figure but no value")
        found = {}
        for corner in corners:
            for value in printed(run, row, corner) or []:
                if corner not in found or margin(row, value) < margin(row, found[corner]):
                    found[corner] = value
        return {"status": status, "corners": found, "text": item["text"], "from_log": True}
    if figure is None:
        if item["status"] == "pass" or values:
            raise ReportError(f"row {name} in {run['path']} has no figure but is judged")
        return {"status": status, "corners": {}, "text": item["text"]}

    # Check the report's limits and worst figure against the row and values.csv
    stated = LIMIT_TEXT.search(item["text"])
    if stated is None or stated_limits(stated) != {key: float(row[key]) for key in ("min", "max")
                                                   if key in row}:
        raise ReportError(f"row {name} in {run['path']} states other limits than "
                          f"'{limit_text(row)}': {item['text']}")
    if not values:
        raise ReportError(f"row {name} has a figure in {run['path']} and no values")
    if any(unit != row.get("unit", "") for _, _, unit in values):
        raise ReportError(f"row {name} in {run['path']} has values in another unit than "
                          f"{row.get('unit', '')!r}")
    if not any(math.isclose(value, figure, rel_tol=1e-4, abs_tol=1e-9) for _, value, _ in values):
        raise ReportError(f"row {name}: the worst figure {figure} of {run['path']} is none of "
                          f"its values")
    found = {}
    for corner, value, _ in values:
        if corner not in found or margin(row, value) < margin(row, found[corner]):
            found[corner] = value

    # Check the reading of bench logs against signoff's own values
    for corner in found:
        logged = printed(run, row, corner)
        listed = sorted(value for where, value, _ in values if where == corner)
        if logged is not None and (len(logged) != len(listed) or not all(
                math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-9)
                for a, b in zip(sorted(logged), listed))):
            raise ReportError(f"row {name} at {corner}: the bench log prints {sorted(logged)}, "
                              f"signoff lists {listed}")
    return {"status": status, "corners": found, "text": item["text"]}


def number(value):
    return f"{value:.4g}"


def table_lines(rows, first, second):
    lines = ["| Row | Source | Corner | Limit | Figure, 1 | Margin, 1 | Figure, 2 | Margin, 2 | "
             "Margin lost | Signoff, 1 | Signoff, 2 |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    reasons = {}
    for row in rows:
        one = judged(row, first)
        two = judged(row, second, corners=list(one["corners"]))
        if one.get("from_log"):
            one = judged(row, first, corners=list(two["corners"]))
        for scale, run in ((1, one), (2, two)):
            if run.get("from_log"):
                reasons.setdefault((scale, reason_of(run["text"])), []).append(row["name"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        corners = list(dict.fromkeys([*one["corners"], *two["corners"]]))
        if not corners:
            lines.append(f"| {row['name']} | {source_of(row)} | | {limit_text(row)}{unit} | "
                         f"{absent(one)} | | {absent(two)} | | | {one['status']} | "
                         f"{two['status']} |")
            continue
        for corner in corners:
            cells = []
            for run in (one, two):
                if corner in run["corners"]:
                    value = run["corners"][corner]
                    mark = " (log)" if run.get("from_log") else ""
                    cells += [number(value) + mark, number(margin(row, value))]
                else:
                    cells += [absent(run), ""]
            lost = ""
            if corner in one["corners"] and corner in two["corners"]:
                before = margin(row, one["corners"][corner])
                after = margin(row, two["corners"][corner])
                if before > 0:
                    lost = f"{round(100 * (before - after) / before) + 0:d}%"
            lines.append(f"| {row['name']} | {source_of(row)} | {corner} | "
                         f"{limit_text(row)}{unit} | {' | '.join(cells)} | {lost} | "
                         f"{one['status']} | {two['status']} |")
    if reasons:
        lines += ["", "Signoff gave these rows no value:", ""]
        lines += [f"- at wire_scale {scale}, {', '.join(names)}: {reason}"
                  for (scale, reason), names in reasons.items()]
    return lines


def absent(run):
    return "no value" if run.get("from_log") else "not measured"


def reason_of(text):
    """Signoff's reason for a missing value, without its pointer to the log."""
    return re.sub(r"; see \S+$", "", text.strip()).rstrip(".") + "."


def run_line(scale, run, command, commit=None):
    return (f"| {scale} | `{command}` | {commit or 'not recorded'} | "
            f"{run['date']:%Y-%m-%d %H:%M} UTC | SIGNOFF {run['verdict']} |")


def changed_files(first, second, root=ROOT):
    """Files of the benches and the design that differ between two commits."""
    for commit in (first, second):
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
            raise ReportError(f"{commit!r} is not a commit")
    try:
        result = subprocess.run(["git", "diff", "--name-only", first, second, "--",
                                 *BENCH_FOLDERS], cwd=root, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git cannot compare {first} with {second}: "
                          f"{getattr(error, 'stderr', '') or error}") from error
    return sorted(line for line in result.stdout.splitlines()
                  if line.strip() and line not in NOT_BENCHES)


def commit_lines(commits, changed):
    """Sentences on the commits of both runs and the bench files that changed between them."""
    if not all(commits):
        return ["The commit of a run marked not recorded is not known, so a difference "
                "between the runs may come from the benches as well as from the wire load.", ""]
    if commits[0] == commits[1] or not changed:
        return ["Both runs use the same benches and design files.", ""]
    files = ", ".join(f"`{name}`" for name in changed)
    return [f"The two runs are on different commits. These files of the benches and the design "
            f"differ between them: {files}. A row whose bench changed can move by that change "
            "as well as by the wire load.", ""]


def write(first, second, commands, rows, path=OUTPUT, loads=None, commits=(None, None),
          changed=()):
    """Write the report from the runs at wire_scale 1 and 2."""
    loads = wire_loads() if loads is None else loads
    if len(set(loads.values())) == 1:
        cwire = f"with cwire at {next(iter(loads.values())):.3g} fF at every corner"
    else:
        cwire = "with cwire at " + ", ".join(f"{value:.3g} fF at {name}"
                                             for name, value in loads.items())
    if first["not_run"] or first["verdict"] == "PARTIAL":
        raise ReportError(f"{first['path']} is not a whole run (verdict {first['verdict']}, "
                          f"not run: {', '.join(first['not_run'] or []) or 'nothing'})")
    groups = {origin: [row for row in rows if row["origin"] == origin]
              for origin in ("specification", "project")}
    lines = [f"<!-- generated by '{GENERATOR}'; do not edit -->",
             "# Doubled wire loads", "",
             "No analog block of SITAD is drawn on ASAP7, so a wire load stands in for layout. "
             "Every local net carries `cwire*cscale*wire_scale`, " + cwire + ". This report sets the sign-off figures at wire_scale 1 beside those of a "
             "run with every net's wire load doubled (wire_scale 2), so you can see which rows "
             "depend on layout parasitics and by how much.", "",
             "## Runs", "",
             "Both runs simulate the schematic with no mismatch, apart from the rows under "
             "fixed-seed mismatch. No layout is extracted. The band records of the DCO keep "
             "their own wire_scale sweep and are not part of either run.", "",
             "| wire_scale | Command | Commit | Report written | Verdict |",
             "|---|---|---|---|---|",
             run_line(1, first, commands[0], commits[0]),
             run_line(2, second, commands[1], commits[1]), "",
             *commit_lines(commits, changed),
             "The figures are read from each run's report and values table. Signoff judges "
             "every row in both runs, and the status columns give its judgement. Margin is the "
             "distance of a figure inside its nearer limit, in the row's unit, and is negative "
             "outside. Where a row holds several values at one corner (the four values of N), "
             "the one with the least margin is shown. Margin lost is the share of the "
             "wire_scale 1 margin that the doubled wire load takes. The source of each row, "
             "model or schematic, is the one its description gives.", "",
             "Signoff gives a row no value (error) when its bench fails at any corner. Such a "
             "row shows, marked (log), the figures that its bench printed at the corners where "
             "it ran to its end, and signoff's reason is listed below the table. A figure "
             "marked (log) is not judged by signoff.", ""]
    for origin, title in (("specification", "Rows of the specification"),
                          ("project", "Rows of the project")):
        lines += [f"## {title}", "", *table_lines(groups[origin], first, second), ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the doubled-wire-load report")
    parser.add_argument("--first", required=True, help="signoff output folder at wire_scale 1")
    parser.add_argument("--first-command", required=True)
    parser.add_argument("--second", required=True, help="signoff output folder at wire_scale 2")
    parser.add_argument("--second-command", required=True)
    parser.add_argument("--first-commit", help="commit the wire_scale 1 run was made from")
    parser.add_argument("--second-commit", help="commit the wire_scale 2 run was made from")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    commits = (args.first_commit or None, args.second_commit or None)
    changed = ()
    if all(commits) and commits[0] != commits[1]:
        changed = changed_files(*commits)
        say(f"{len(changed)} bench and design files changed from {commits[0]} to {commits[1]}")
    rows = load_rows(args.config)
    say(f"{len(rows)} rows from {args.config}")
    first, second = read_run(args.first), read_run(args.second)
    say(f"wire_scale 1 from {first['path']}, wire_scale 2 from {second['path']}")
    path = write(first, second, (args.first_command, args.second_command), rows, args.out,
                 wire_loads(args.config), commits, changed)
    say(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        say(f"error: {error}")
        sys.exit(1)
