#!/usr/bin/env python3
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("tests/crossings/kisrail_crossings.toml")
OUT = Path("build/crossings")
CORE = "kisrail_core"

# BENCHES
# Each block's shortest bench that shows it working, longest first so three workers finish
# together.
BENCHES = [
    "startup",   # bias, detector and both loops from VDD rising
    "testmode",  # level shifters, switches, test sink and controller state
    "loop",      # OTA loop
    "psrr",      # bias lines and their cascodes
    "buffer",    # buffer loop
    "ota",       # OTA gain, MN and sink headroom
    "dc",        # core, buffer and trim DAC
    "cin",       # node A
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?)")
ROW = re.compile(r"row (\S+), (not measured|measured|met|missed)( on the schematic)?: (.*)")
ROW_VALUE = re.compile(rf"({NUMBER})(?: (\S+))? \((.*)\) at (.+)")
CLOSING = re.compile(r"Not a sign-off\. (.*); runs in (.*)")


class RecordError(ValueError):
    pass


# CROSSINGS
def read_crossings(config):
    """The corners that the crossings configuration adds to the file that it includes."""
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    corners = table.get("corner", [])
    if not corners:
        raise RecordError(f"{config} defines no corner")
    crossings = []
    for corner in corners:
        params = corner.get("params", {})
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        missing += [key for key in ("vrail", "vddd") if key not in params]
        if missing:
            raise RecordError(f"corner {corner.get('name', '?')} in {config} lacks {', '.join(missing)}")
        crossings.append({
            "name": corner["name"],
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "vrail": float(params["vrail"]),
            "vddd": float(params["vddd"]),
            "passives": corner.get("res", "typ"),
        })
    return crossings


# READING SIGNOFF SIM
def parse_figures(summary):
    """Figures of a bench line, or None when the line carries the run's fault instead."""
    items = summary.split(", ")
    matches = [FIGURE.fullmatch(item) for item in items]
    if not all(matches):
        return None
    # A figure printed more than once in a run comes as its range (least..greatest).
    return {match[1]: None if match[2] == "none" else float(match[2]) if ".." not in match[2] else match[2]
            for match in matches}


def parse_sim(text, bench):
    """Runs and rows that one `signoff sim` of one bench printed. Any other line is an error."""
    runs, rows, closing = [], [], None
    bench_line = re.compile(rf"{re.escape(bench)} (\S+)((?: \w+=\S+)*): (.*)")
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := ROW.fullmatch(line):
            name, status, _, rest = match.groups()
            row = {"name": name, "status": status, "value": None, "unit": "", "limit": "", "fault": ""}
            if status == "not measured":
                row["fault"] = rest
            elif value := ROW_VALUE.fullmatch(rest.split("; ")[0]):
                row.update(value=float(value[1]), unit=value[2] or "", limit=value[3])
            else:
                raise RecordError(f"unread row line: {line}")
            rows.append(row)
        elif match := bench_line.fullmatch(line):
            corner, conditions, summary = match.groups()
            figures = parse_figures(summary)
            runs.append({
                "corner": corner,
                "conditions": conditions.strip(),
                "figures": figures or {},
                "fault": "" if figures is not None else summary,
            })
        elif match := CLOSING.fullmatch(line):
            closing = match[2]
        else:
            raise RecordError(f"unread line from signoff sim {bench}: {line}")
    if not runs:
        raise RecordError(f"signoff sim {bench} printed no run")
    if closing is None:
        raise RecordError(f"signoff sim {bench} stopped before its closing line")
    return {"runs": runs, "rows": rows}


def core_view(folder):
    """Which view of the core a run simulated, from the netlist that signoff wrote."""
    netlists = Path(folder) / "netlists"
    if (netlists / f"{CORE}.schematic.spice").exists():
        return "schematic"
    extracted = netlists / f"{CORE}.spice"
    if extracted.exists() and "extracted" in extracted.read_text().splitlines()[0]:
        return "extracted"
    raise RecordError(f"no netlist of {CORE} in {netlists}")


# JUDGING
def row_figures(config):
    """Row name to BENCH.NAME over the configuration and every file that it includes."""
    figures = {}
    pending = [Path(config)]
    while pending:
        with open(pending.pop(), "rb") as stream:
            table = tomllib.load(stream)
        for row in table.get("spec", []):
            figures[row["name"]] = row.get("figure", "")
        includes = table.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
    return figures


def entries(bench, parsed, figures):
    """One line of the record for every printed figure, each row's verdict beside it."""
    lines = []
    judged = set()
    for row in parsed["rows"]:
        source, _, figure = figures.get(row["name"], "").partition(".")
        if source != bench:
            raise RecordError(f"row {row['name']} is not a row of bench {bench} in the configuration")
        if row["status"] == "not measured":
            result = "no figure"
        elif row["status"] == "measured":
            result = "reported"
        else:
            result = "pass" if row["status"] == "met" else "FAIL"
        lines.append({"figure": figure, "row": row["name"], "value": row["value"], "unit": row["unit"],
                      "limit": row["limit"], "result": result, "note": row["fault"]})
        judged.add(figure)
    for run in parsed["runs"]:
        if run["fault"]:
            lines.append({"figure": "", "row": "", "value": None, "unit": "", "limit": "",
                          "result": "did not run", "note": run["fault"]})
            continue
        for name, value in run["figures"].items():
            if name not in judged:
                lines.append({"figure": name, "row": "", "value": value, "unit": "", "limit": "",
                              "result": "no row" if value is not None else "no value", "note": ""})
    return lines


def failed(line):
    return line["result"] in ("FAIL", "no figure", "did not run", "no value", "unreadable")


# RUNNING
def simulate(crossing, bench, out, config):
    folder = out / crossing["name"] / bench
    log = out / crossing["name"] / f"{bench}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", crossing["name"], "--samples", "0",
               "--at", f"vrail={crossing['vrail']:g}", "--out", str(folder), "-j", "1"]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return {"crossing": crossing["name"], "bench": bench, "command": " ".join(command),
            "exit": process.returncode, "cpu_s": usage.ru_utime + usage.ru_stime, "log": str(log),
            "folder": str(folder)}


def read_run(run, figures):
    """The record of one run. A run that cannot be read is a failure, never a pass."""
    try:
        parsed = parse_sim(Path(run["log"]).read_text(), run["bench"])
        run["lines"] = entries(run["bench"], parsed, figures)
        run["view"] = core_view(run["folder"])
        if run.get("exit") and not any(failed(line) for line in run["lines"]):
            raise RecordError(f"signoff sim exited with {run['exit']} but printed no failure")
    except (OSError, RecordError) as error:
        run["lines"] = [{"figure": "", "row": "", "value": None, "unit": "", "limit": "",
                         "result": "unreadable", "note": str(error)}]
        run["view"] = run.get("view", "unknown")
    return run


# RECORD
def cell(value):
    return "" if value is None else value if isinstance(value, str) else f"{value:.5g}"


def table(header, body):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{item:<{width}}" for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{str(item):<{width}}" for item, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule])


def write_record(record, out):
    names = [c["name"] for c in record["crossings"]]
    crossings = table(
        ["Crossing", "Process", "VDD (V)", "Temp (C)", "Rail (V)", "VDDD (V)", "Passives"],
        [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", f"{c['vrail']:g}", f"{c['vddd']:g}", c["passives"]]
         for c in record["crossings"]])

    # One line per row or figure, one column per crossing
    judged, printed, cpu, faults, views = {}, {}, {}, [], {}
    for run in record["runs"]:
        views[run["view"]] = views.get(run["view"], 0) + 1
        cpu.setdefault(run["bench"], {})[run["crossing"]] = f"{run['cpu_s']:.0f}"
        for line in run["lines"]:
            if line["result"] == "no row":
                printed.setdefault((run["bench"], line["figure"]), {})[run["crossing"]] = cell(line["value"])
                continue
            if not line["row"]:
                faults.append(f"- {run['crossing']} {run['bench']}: {line['result']}, {line['note']}")
                continue
            key = (run["bench"], line["row"], line["limit"], line["unit"])
            mark = "" if line["result"] in ("pass", "reported") else f" {line['result']}"
            judged.setdefault(key, {})[run["crossing"]] = ((cell(line["value"]) + mark).strip(), not failed(line))
            if failed(line):
                faults.append(f"- {run['crossing']} {run['bench']} {line['row']}: {line['result']} {line['note']}".rstrip())
    rows = []
    for (bench, row, limit, unit), values in judged.items():
        missing = [name for name in names if not values.get(name, ("", False))[1]]
        verdict = "pass" if not missing else "FAIL at " + ", ".join(missing)
        rows.append([bench, row, limit, unit, *[values.get(name, ("not run",))[0] for name in names], verdict])
    figures = table(["Bench", "Row", "Limit", "Unit", *names, "Result"], rows)
    others = table(["Bench", "Figure", *names],
                   [[bench, figure, *[values.get(name, "") for name in names]] for (bench, figure), values in printed.items()])
    times = table(["Bench", *names], [[bench, *[values.get(name, "") for name in names]] for bench, values in cpu.items()])
    view = ", ".join(f"{view} in {count} runs" for view, count in views.items())
    text = "\n\n".join([
        f"Run of {record['date']} by ``{record['made_by']}``, {record['cpu_s'] / 60:.1f} CPU-minutes. "
        f"Core view: {view}.",
        crossings, figures, "\n".join(faults) or "No run failed and no row was missed.", others, times]) + "\n"
    (out / "crossings.rst").write_text(text)
    (out / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reread", action="store_true", help="read the logs of the last run again, simulate nothing")
    args = parser.parse_args(argv)

    crossings = read_crossings(args.config)
    figures = row_figures(args.config)
    if args.crossing:
        unknown = set(args.crossing) - {c["name"] for c in crossings}
        if unknown:
            parser.error(f"no crossing {', '.join(sorted(unknown))}")
        crossings = [c for c in crossings if c["name"] in args.crossing]
    benches = args.bench or list(BENCHES)
    if unknown := set(benches) - set(BENCHES):
        parser.error(f"no bench {', '.join(sorted(unknown))} among {', '.join(BENCHES)}")
    jobs = [(c, bench) for bench in benches for c in crossings]

    args.out.mkdir(parents=True, exist_ok=True)
    if args.reread:
        previous = json.loads((args.out / "record.json").read_text())
        runs = [read_run(run, figures) for run in previous["runs"]]
        crossings, date, made_by = previous["crossings"], previous["date"], previous["made_by"]
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        lock = threading.Lock()

        def work(job):
            run = read_run(simulate(*job, args.out, args.config), figures)
            with lock:
                verdict = "failures" if any(failed(line) for line in run["lines"]) else "ok"
                print(f"{run['crossing']} {run['bench']}: {verdict}, {run['cpu_s']:.0f} s CPU", flush=True)
            return run

        with ThreadPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(work, jobs))

        made_by = " ".join(["python3 scripts/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    record = {"date": date, "made_by": made_by, "config": str(args.config), "crossings": crossings, "runs": runs,
              "cpu_s": sum(run["cpu_s"] for run in runs)}
    print(write_record(record, args.out))
    return int(any(failed(line) for run in runs for line in run["lines"]))


if __name__ == "__main__":
    sys.exit(main())
