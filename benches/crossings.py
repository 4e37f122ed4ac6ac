#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    block benches at the range crossings
# ------------------------------------------------------------------------------
"""Run block benches at the crossings that the signoff corners leave out.

    python3 benches/crossings.py [--jobs 2] [--doc doc/crossings.rst] [BENCH ...]

Each bench first runs once at tt through `signoff sim` (mismatch off), and the
deck that signoff wrote is rerun at each crossing with its process,
temperature, supply and passives changed in the header. A bench with a post
command runs it on each crossing's folder as signoff does. The figures are
judged against the configuration's rows and written to build/crossings/.
With --collect nothing runs, and the table is read back from the runs already
in the output folder.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/quiltra.toml"
BENCHES = ["vco", "bias", "pump", "preset", "output", "gate", "divider", "divider_fmax"]

# benches kept out of CI live in the sweep configuration
SWEEP_CONFIG = "signoff/sweeps/quiltra_sweeps.toml"
SWEEPS = {"divider_fmax"}

# a row at its own temperature or supply is a corner move that the crossing replaces
MOVED = {"temp", "vdd"}

# the output bench's only row takes mismatch, so its rates are asked for here
REFERENCE_AT = {"output": "fout=0.8e9,1.2e9"}

CROSSINGS = [
    # name            process  temp  vdd   passives
    ("ss_cold_lv",    "ss",    -40,  1.71, "nom"),
    ("ff_hot_lv",     "ff",    125,  1.71, "nom"),
    ("ss_cold_lv_rc", "ss",    -40,  1.71, "low"),
    ("ff_hot_lv_rc",  "ff",    125,  1.71, "high"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
UNIT = re.compile(r"_(ghz|pct|ua|na|ma|mw|ns|us|ps|mv|v|vpp|ok|errors|count|fc|dbc)$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"Unable to open input file|^Undefined parameter|^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
FAILED_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed\s*$")


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def retarget(deck, process, temp, vdd, passives):
    """The deck with its models, temperature and supply moved to a crossing.

    signoff writes the supply twice, in the header and again after the
    control block, so every .param vdd line is changed.
    """
    lines = deck.split("\n")
    title = lines[0]
    if not title.startswith("* run at "):
        raise ValueError("the deck does not begin with signoff's header")
    checks = {"fet": False, "temp": False, "vdd": False}
    words = {"nom": "typical", "low": "low", "high": "high"}
    if passives not in words:
        raise ValueError(f"unknown passives corner {passives}")
    out = [f"* run at {process}, {vdd} V, {temp} C, res {passives}, cap {passives}"]
    for line in lines[1:]:
        if line.startswith(".include") and "libs.tech" in line:
            if re.search(r"parameters_fet_\w\w\.spice", line):
                checks["fet"] = True
            line = re.sub(r"parameters_fet_\w\w\.spice", f"parameters_fet_{process}.spice", line)
            line = re.sub(r"corners/\w\w(\.spice|/)", rf"corners/{process}\1", line)
            line = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{passives}.spice", line)
            line = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{passives}.spice", line)
            line = re.sub(r"res_\w+?__cap_\w+?(__lin)?\.spice",
                          rf"res_{words[passives]}__cap_{words[passives]}\1.spice", line)
        elif re.match(r"\.temp\s", line):
            line, checks["temp"] = f".temp {temp}", True
        elif re.match(r"\.param vdd=\S+\s*$", line):
            line, checks["vdd"] = f".param vdd={vdd}", True
        elif re.match(r"\.param vdd\b", line):
            raise ValueError(f"unexpected supply line: {line}")
        out.append(line)
    missing = [name for name, seen in checks.items() if not seen]
    if missing:
        raise ValueError(f"the header has no {', '.join(missing)} line")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------------

def figures(text):
    """{name: last value} of the 'name = number' lines, and the error lines.

    A name whose measure failed even once is nan, because ngspice goes on with
    the value that name held before.
    """
    found, errors, failed = {}, [], set()
    for line in text.split("\n"):
        match = FIGURE.match(line)
        measure = FAILED_MEASURE.match(line) or FAILED_VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
        elif measure:
            failed.add(next(name for name in measure.groups() if name).lower())
        elif ERROR.search(line):
            errors.append(line.strip()[:160])
    for name in failed & found.keys():
        found[name] = math.nan
    return found, errors


def posts(configs=(CONFIG, SWEEP_CONFIG)):
    """{bench: post command} of the benches that have one."""
    commands = {}
    for config in configs:
        with open(ROOT / config, "rb") as stream:
            for bench in tomllib.load(stream).get("bench", []):
                if "post" in bench:
                    commands[bench["name"]] = bench["post"]
    return commands


def rows(config=ROOT / CONFIG):
    """{bench: [(row, figure, min, max)]} from the configuration and its included limits."""
    table = {}
    with open(config, "rb") as stream:
        main = tomllib.load(stream)
    documents = [main]
    if "include" in main:
        with open(ROOT / main["include"], "rb") as stream:
            documents.append(tomllib.load(stream))
    for document in documents:
        for spec in document.get("spec", []):
            if spec.get("stretch") or MOVED.intersection(spec.get("at", {})):
                continue
            bench, _, figure = spec["figure"].partition(".")
            table.setdefault(bench, []).append((spec["name"], figure, spec.get("min"), spec.get("max")))
    return table


def judge(values, errors, bench_rows):
    """[(row, value, verdict)]: met, missed, or not measured."""
    verdicts = []
    for name, figure, low, high in bench_rows:
        value = values.get(figure)
        if errors or value is None or math.isnan(value):
            verdicts.append((name, value, "not measured"))
        elif (low is not None and value < low) or (high is not None and value > high):
            verdicts.append((name, value, "missed"))
        else:
            verdicts.append((name, value, "met"))
    return verdicts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def crossing_runs(runs):
    """The runs that a crossing can retarget, leaving out those at a row's own temperature or supply."""
    return [run for run in runs if not MOVED.intersection(re.findall(r"_(temp|vdd)_", f"_{label(run)}_"))]


def reference(bench, out, reuse=False):
    """Run the bench at tt through signoff and return its run folders."""
    folder = out / "tt" / bench
    runs = crossing_runs(sorted(path.parent for path in (folder / "spec" / bench).rglob("run.sp")))
    if reuse and runs:
        return folder / "spice", runs
    config = SWEEP_CONFIG if bench in SWEEPS else CONFIG
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    if bench in REFERENCE_AT:
        command += ["--at", REFERENCE_AT[bench]]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"tt_{bench}.log").write_text(done.stdout + done.stderr)
    runs = crossing_runs(sorted(path.parent for path in (folder / "spec" / bench).rglob("run.sp")))
    if not runs:
        raise RuntimeError(f"signoff sim of {bench} wrote no deck; see {out / f'tt_{bench}.log'}")
    return folder / "spice", runs


def label(run):
    """A run's name from its folder below the bench: "single" or fout_8e8 for tt_fout_8e8."""
    parts = run.parts
    name = "_".join(parts[parts.index("spec") + 2:])
    return re.sub(r"^tt_?", "", name) or "single"


def crossing(bench, run, init, cross, out, post=None):
    """Rerun one deck at one crossing, then the bench's post command. Returns (values, errors)."""
    name, process, temp, vdd, passives = cross
    target = out / name / bench / label(run)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(run, target, ignore=shutil.ignore_patterns("*.log", "*.raw", "*.txt", "exit_code"))
    deck = target / "run.sp"
    deck.write_text(retarget(deck.read_text(), process, temp, vdd, passives))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=target, env=env,
                          capture_output=True, text=True)
    (target / "run.log").write_text(done.stdout + done.stderr)
    code = done.returncode
    if post and code == 0:
        told = {"SIGNOFF_DIR": str(target), "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": str(temp),
                "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": name, "OPENBLAS_NUM_THREADS": "1"}
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=dict(env, **told),
                              capture_output=True, text=True)
        (target / "post.log").write_text(done.stdout + done.stderr)
        code = done.returncode
    (target / "exit_code").write_text(f"{code}\n")
    return outcome(target, post is not None)


def outcome(target, post=False):
    """(values, errors) of a crossing folder from its logs and exit code."""
    logs = [target / "run.log"] + ([target / "post.log"] if post else [])
    missing = [path.name for path in logs + [target / "exit_code"] if not path.is_file()]
    if missing:
        return {}, [f"not run ({', '.join(missing)} missing in {target})"]
    values, errors = {}, []
    for path in logs:
        found, failed = figures(path.read_text())
        values.update(found)
        errors += failed
    code = target.joinpath("exit_code").read_text().strip()
    if code != "0":
        errors.append(f"exit code {code}")
    return values, errors


def shown_figure(name):
    """A figure for the table: a unit or count in its name, not a per-band point."""
    return UNIT.search(name) is not None and not name.startswith(("f_b", "kv_b", "kvf_b"))


def table_rst(results):
    """The list-table of every bench, run and crossing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Bench (run)",
             "     - Figures", "     - Rows"]
    for (name, bench, run), (values, errors, verdicts) in results.items():
        shown = ", ".join(f"{key} {value:.4g}" for key, value in values.items() if shown_figure(key))
        state = "; ".join(f"{row} {verdict}" + ("" if value is None or math.isnan(value) else f" ({value:.4g})")
                          for row, value, verdict in verdicts) or "no row"
        if errors:
            state = f"run failed ({errors[0]})"
        lines += [f"   * - {name}", f"     - ``{bench}`` ({run})", f"     - {shown or 'none'}", f"     - {state}"]
    return "\n".join(lines) + "\n"


def write_doc(doc, table):
    """Replace the table between the two markers of the document."""
    text = doc.read_text()
    start, end = ".. crossings table start", ".. crossings table end"
    if start not in text or end not in text:
        raise ValueError(f"{doc} has no table markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    doc.write_text(f"{head}{start}\n\n{table}\n{end}{tail}")


def runs_of(bench, out):
    """The tt run folders of a bench from an earlier invocation."""
    return crossing_runs(sorted(path.parent for path in (out / "tt" / bench / "spec" / bench).rglob("run.sp")))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc")
    parser.add_argument("--reuse", action="store_true", help="keep the tt decks of an earlier run")
    parser.add_argument("--collect", action="store_true", help="run nothing, read the runs already in OUT")
    options = parser.parse_args(arguments)
    unknown = [bench for bench in options.benches if bench not in BENCHES]
    if unknown:
        print(f"error: no crossing runs for {', '.join(unknown)}", file=sys.stderr)
        return 1
    if not options.collect and (shutil.which("signoff") is None or shutil.which("ngspice") is None):
        print("error: signoff and ngspice are needed", file=sys.stderr)
        return 1
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    limits = rows()
    commands = posts()

    # reference runs at tt
    if options.collect:
        references = {bench: (out / "tt" / bench / "spice", runs_of(bench, out)) for bench in options.benches}
    else:
        with ThreadPoolExecutor(options.jobs) as pool:
            references = dict(zip(options.benches,
                                  pool.map(lambda bench: reference(bench, out, options.reuse), options.benches)))

    # every deck at every crossing
    jobs = [(cross, bench, run) for cross in CROSSINGS for bench in options.benches for run in references[bench][1]]
    if options.collect:
        found = [outcome(out / cross[0] / bench / label(run), bench in commands) for cross, bench, run in jobs]
    else:
        with ThreadPoolExecutor(options.jobs) as pool:
            found = list(pool.map(lambda job: crossing(job[1], job[2], references[job[1]][0], job[0], out,
                                                       commands.get(job[1])), jobs))

    results, failed = {}, 0
    for (cross, bench, run), (values, errors) in zip(jobs, found):
        verdicts = judge(values, errors, limits.get(bench, []))
        results[(cross[0], bench, label(run))] = (values, errors, verdicts)
        failed += bool(errors)
    missing = [bench for bench in options.benches if not references[bench][1]]
    for bench in missing:
        for cross in CROSSINGS:
            results[(cross[0], bench, "none")] = ({}, [f"no tt run in {out / 'tt' / bench}"], [])
            failed += 1

    with open(out / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "bench", "run", "figure", "value"])
        for (name, bench, run), (values, _, _) in results.items():
            writer.writerows([name, bench, run, key, value] for key, value in values.items())
    table = table_rst(results)
    (out / "table.rst").write_text(table)
    if options.doc:
        write_doc(ROOT / options.doc, table)
    print(table)
    if failed:
        print(f"error: {failed} runs failed; see {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
