#!/usr/bin/env python3
"""Each block's shortest bench, once and outside CI, at the crossings of the specification's ranges
of process, supplies and temperature.

Run from the project root: python3 tools/crossings.py [BENCH ...]. The table always holds every
bench: those not named keep the figures of their last logs in build/crossings/logs, and with
--from-logs the script runs nothing.
"""
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
CONFIGS = {"bacorda": "signoff/bacorda.toml", "cdac_pair": "signoff/cdac_pair.toml"}
# runs at a time; CROSSINGS_WORKERS raises it on an idle machine
WORKERS = int(os.environ.get("CROSSINGS_WORKERS", "2"))
TIMED_OUT = "crossings: timed out after"

NOMINAL = {"vdd": 1.2, "vddh": 3.3, "temp": 27}
WORST = {"res": "wcs", "cap": "wcs", "hbt": "wcs"}
BEST = {"res": "bcs", "cap": "bcs", "hbt": "bcs"}
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.08, "vddh": 3.0, "temp": -40, **WORST},
    "ff_hot_low_supply": {"process": "ff", "vdd": 1.08, "vddh": 3.0, "temp": 85, **BEST},
    "vdd_low_vddh_high_cold": {"process": "tt", "vdd": 1.08, "vddh": 3.6, "temp": -40},
    "vdd_low_vddh_high_hot": {"process": "tt", "vdd": 1.08, "vddh": 3.6, "temp": 85},
    "vdd_high_vddh_low_cold": {"process": "tt", "vdd": 1.32, "vddh": 3.0, "temp": -40},
    "vdd_high_vddh_low_hot": {"process": "tt", "vdd": 1.32, "vddh": 3.0, "temp": 85},
    "sf": {"process": "sf", **NOMINAL},
    "fs": {"process": "fs", **NOMINAL},
    "ss_passives_bcs": {"process": "ss", **NOMINAL, **BEST},
    "ff_passives_wcs": {"process": "ff", **NOMINAL, **WORST},
}

# bench, configuration, figure, extra arguments, time-out in minutes
BENCHES = [
    ("stability", "bacorda", "pm_deg", [], 15),
    ("startup", "bacorda", "start_us", [], 30),
    ("crossed", "bacorda", "deviation_lsb", [], 60),
    ("carry", "cdac_pair", "dnl_abs_lsb", [], 20),
    ("supply", "bacorda", "current_ua", [], 90),
    ("trim", "bacorda", "offset_trimmed_lsb", ["--samples", "0"], 30),
]
LEFT_OUT = ["function", "dnl", "hold", "settle", "production"]
INPUTS = ["signoff/*.toml", "benches/*.sp", "benches/*.json", "measure/*.py", "build/cells/*.spice",
          "build/layout/*.gds", "build/rtl/*.vvp"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML for {value!r}")


def toml_table(header, table):
    return [header, *(f"{key} = {toml_value(value)}" for key, value in table.items()), ""]


def read_config(path):
    """A configuration and the files it includes, the configuration first."""
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include", [])
    names = [included] if isinstance(included, str) else included
    return [config, *(tomllib.loads((ROOT / name).read_text()) for name in names)]


def spec_row(parts, bench, figure):
    """The specification's binding row that a bench figure feeds."""
    found = [row for part in parts for row in part.get("spec", [])
             if row["figure"] == f"{bench}.{figure}" and not row.get("stretch")]
    if len(found) != 1:
        raise SystemExit(f"error: {len(found)} binding rows for {bench}.{figure} in {CONFIGS}, one expected")
    return found[0]


def write_config(source, benches):
    """The crossings as corners, with the source's cells, netlists, options and benches, and the
    rows that the chosen benches feed, without their own corners, conditions and samples."""
    parts = read_config(CONFIGS[source])
    config = parts[0]
    lines = [f'name = "{source}_crossings"']
    for key in ("kind", "kit"):
        lines.append(f"{key} = {toml_value(next(part[key] for part in parts if key in part))}")
    lines.append("")
    for part in parts:
        if "models" in part:
            lines += toml_table("[models]", part["models"])
    lines += toml_table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    if "spice" in config:
        lines += toml_table("[spice]", config["spice"])
    for name, settings in CROSSINGS.items():
        corner = {"name": name, **{key: value for key, value in settings.items() if key != "vddh"},
                  "params": {"vddh": settings["vddh"]}}
        lines += toml_table("[[corner]]", corner)
    for bench in config["bench"]:
        lines += toml_table("[[bench]]", bench)
    rows = {}
    for bench, _, figure, _, _ in benches:
        row = spec_row(parts, bench, figure)
        lines += toml_table("[[spec]]", {key: row[key] for key in ("name", "figure", "min", "max", "unit", "cell")
                                         if key in row})
        rows[bench] = row
    path = OUT / f"{source}.toml"
    path.write_text("\n".join(lines))
    return path, rows


def run(config, bench, extra, minutes, corner):
    """One bench at one crossing; its log holds the command, all that signoff printed, and a last
    line if it timed out."""
    folder = OUT / "runs" / bench / corner
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
               "--out", str(folder.relative_to(ROOT)), *extra]
    log = OUT / "logs" / f"{bench}.{corner}.log"
    log.unlink(missing_ok=True)
    started = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, env={**os.environ, "OMP_NUM_THREADS": "1"}, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
        text, _ = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        # the run's own group, so that its ngspice stops too
        os.killpg(process.pid, signal.SIGKILL)
        text = process.communicate()[0] + f"\n{TIMED_OUT} {minutes} minutes\n"
    except OSError as error:
        text = f"error: {error}\n"
    log.write_text(" ".join(command) + "\n" + text)
    return log, (time.monotonic() - started) / 60


def outcome(log, bench, corner, figure):
    """The figure that signoff printed for the bench's run, or the first line of why there is none."""
    result = {"bench": bench, "corner": corner, "log": str(log.relative_to(ROOT))}
    if not log.exists():
        return {**result, "error": f"no log {result['log']}"}
    text = log.read_text(errors="replace").split("\n", 1)[-1]
    result["netlists"] = netlists(text)
    if timed_out := re.search(rf"(?m)^{TIMED_OUT} .*$", text):
        return {**result, "error": timed_out.group(0)}
    runs = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if len(runs) != 1:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        wrong = [line for line in lines if re.search(r"error|fail|abort|trace", line, re.IGNORECASE)]
        return {**result, "error": (wrong or lines or ["signoff printed nothing"])[0]}
    words = dict(re.findall(r"(\w+)=([^,\s]+)", runs[0]))
    if figure not in words:
        return {**result, "error": runs[0]}
    try:
        value = float(words[figure])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        unmeasured = re.search(r"(?m)^row \S+, not measured: (.*)$", text)
        return {**result, "error": unmeasured.group(1) if unmeasured else f"{figure} printed as {words[figure]}"}
    return {**result, "value": value}


def netlists(text):
    found = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", text)
    return found.group(1) if found else ""


def verdict(row, value):
    return "met" if row.get("min", -math.inf) <= value <= row.get("max", math.inf) else "missed"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}{unit}")
    return " and ".join(bounds)


def crossing_text(settings):
    passives = f", passives {settings['res']}" if "res" in settings else ""
    return (f"{settings['process']}, VDD {settings['vdd']:.2f} V, VDDH {settings['vddh']:.1f} V, "
            f"{settings['temp']:g} C{passives}")


def inputs():
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest()
            for pattern in INPUTS for path in sorted(ROOT.glob(pattern))}


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def changed(snapshots):
    paths = {path for snapshot in snapshots for path in snapshot}
    return sorted(path for path in paths if len({snapshot.get(path) for snapshot in snapshots}) > 1)


def tree_text(tree, benches):
    """Which commit each bench's runs saw, and which inputs changed while they went on."""
    names = [bench for bench, *_ in benches]
    if missing := [bench for bench in names if bench not in tree]:
        return f"There is no record of the work tree for {', '.join(missing)}."
    states = {}
    for bench in names:
        state = f"commit {tree[bench]['commit'] or 'unknown'}"
        if tree[bench]["uncommitted"]:
            state += f" with uncommitted changes in {tree[bench]['uncommitted']} files"
        states.setdefault(state, []).append(bench)
    if len(states) == 1:
        text = f"The runs saw {next(iter(states))}."
    else:
        text = "The runs saw " + "; ".join(f"{state} ({', '.join(group)})" for state, group in states.items()) + "."
    moved = {bench: tree[bench]["changed"] for bench in names if tree[bench]["changed"]}
    if not moved:
        return text + " No input changed while the runs of one bench went on."
    return text + (" Inputs changed while the runs of one bench went on, so its runs saw different versions: "
                   + "; ".join(f"{bench} ({', '.join(paths)})" for bench, paths in moved.items()) + ".")


def ended(results):
    times = sorted(datetime.fromtimestamp((ROOT / result["log"]).stat().st_mtime)
                   for result in results if (ROOT / result["log"]).exists())
    if not times:
        return "without a log"
    return f"between {times[0]:%Y-%m-%d %H:%M} and {times[-1]:%Y-%m-%d %H:%M}"


def write_doc(benches, rows, results, tree):
    by_key = {(result["bench"], result["corner"]): result for result in results}
    header = ["crossing"]
    for bench, _, figure, _, _ in benches:
        row = rows[bench]
        only = f" ({', '.join(row['corners'])} only)" if row.get("corners") and bench == "supply" else ""
        header.append(f"{bench}: {figure}, {row['name']} {limit_text(row)}{only}")
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This file is generated by tools/crossings.py. CI runs the three locked corners only; before they "
        "count as closed, each block's shortest bench runs once at the crossings of process, supplies "
        "(VDD 1.08 to 1.32 V, VDDH 3.0 to 3.6 V) and temperature (-40 to 85 C) that the specification's "
        "ranges allow, through `signoff sim` on the cells, netlists, options and benches of "
        "signoff/bacorda.toml and signoff/cdac_pair.toml. `make crossings` runs it again, outside CI, "
        "whenever a block, a bench or a locked corner changes. Each figure is marked met or missed "
        "against the specification's row that it feeds; a run that fails or times out is marked failed "
        f"to run, with the first line of its failure. The runs below ended {ended(results)}; their logs "
        "are in build/crossings/logs.",
        "",
        "| " + " | ".join(header) + " |",
        "|---" * len(header) + "|",
    ]
    for name, settings in CROSSINGS.items():
        cells = [f"{name}: {crossing_text(settings)}"]
        for bench, *_ in benches:
            result = by_key[(bench, name)]
            if "error" in result:
                reason = re.sub(r"; see [^;\s]+|^\d+ of \d+ runs gave no value: at [^,]+, ", "", result["error"])
                cells.append("failed to run: " + reason.replace("|", "/"))
            else:
                cells.append(f"{result['value']:.4g}, {verdict(rows[bench], result['value'])}")
        lines.append("| " + " | ".join(cells) + " |")
    used = {bench: next((result["netlists"] for result in results if result["bench"] == bench and result.get("netlists")), "")
            for bench, *_ in benches}
    ran = {bench for bench, *_ in benches}
    notes = ["Passives not named are typical."]
    if "crossed" in ran:
        notes.append("The crossed bench runs at each crossing's own supplies, so at ss_cold with VDDH at 3.0 V, "
                     "where the locked row raises it to 3.6 V.")
    if "supply" in ran:
        notes.append("The supply current row binds at tt alone, so its figures here are compared with the same "
                     "limit for reference.")
    if "trim" in ran:
        notes.append("The trim bench trims at 27 C and nominal supplies and reads the offset across both supplies "
                     "and temperature itself, so of a crossing only its process and passives bear on it; it ran "
                     "one sample, without mismatch (`--samples 0`).")
    notes.append(f"Left out as too long for this run: {', '.join(LEFT_OUT)}.")
    notes.append(tree_text(tree, benches))
    lines += [
        "",
        " ".join(notes),
        "",
        "| bench | netlists, as signoff reports them |",
        "|---|---|",
        *(f"| {bench} | {text or 'not reported'} |" for bench, text in used.items()),
        "",
    ]
    DOC.write_text("\n".join(lines))


def report(result, minutes):
    said = f"{result['value']:.6g}" if "value" in result else f"failed: {result['error']}"
    sys.stdout.write(f"{result['bench']:>10} {result['corner']:<26} {said} ({minutes:.1f} min)\n")
    sys.stdout.flush()
    return result


def main(argv):
    from_logs = "--from-logs" in argv
    chosen = [word for word in argv if word != "--from-logs"]
    known = [bench for bench, *_ in BENCHES]
    if unknown := [bench for bench in chosen if bench not in known]:
        raise SystemExit(f"error: no bench {', '.join(unknown)}; there are {', '.join(known)}")
    running = [] if from_logs else [bench for bench in known if not chosen or bench in chosen]
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    configs, rows = {}, {}
    for source in CONFIGS:
        configs[source], found = write_config(source, [entry for entry in BENCHES if entry[1] == source])
        rows.update(found)
    snapshots = {bench: [] for bench in running}

    # benches not run this time keep the figures of their last logs
    def one(job):
        bench, source, figure, extra, minutes, corner = job
        log, taken = OUT / "logs" / f"{bench}.{corner}.log", 0
        if bench in running:
            snapshots[bench].append(inputs())
            log, taken = run(configs[source], bench, extra, minutes, corner)
            snapshots[bench].append(inputs())
        return report(outcome(log, bench, corner, figure), taken)

    record = OUT / "logs" / "tree.json"
    tree = json.loads(record.read_text()) if record.exists() else {}
    state = {"commit": git("rev-parse", "--short", "HEAD"),
             "uncommitted": len(git("status", "--porcelain", "--untracked-files=no").splitlines())}
    jobs = [(*entry, corner) for entry in BENCHES for corner in CROSSINGS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, jobs))
    if running:
        tree |= {bench: {**state, "changed": changed(seen)} for bench, seen in snapshots.items()}
        record.write_text(json.dumps(tree, indent=1))
    write_doc(BENCHES, rows, results, tree)
    failed = sum("error" in result for result in results)
    missed = sum("value" in result and verdict(rows[result["bench"]], result["value"]) == "missed"
                 for result in results)
    print(f"{len(results)} runs: {failed} failed to run, {missed} missed; table in {DOC.relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
