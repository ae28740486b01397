"""Corner crossings run"""

import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/crossings")
CONFIG = FOLDER / "pearl_ladder_crossings.toml"
DOC = Path("doc/crossings.md")
PENDING = Path("signoff/pending")
LIMITS = Path("signoff/pearl_ladder.limits.toml")
WORKERS = 2
TIMEOUT_S = 1800

# Crossings that the locked corners leave out
CROSSING_CORNERS = {
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_hot_rc_low": {"process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}

# Each block's shortest bench
SHORTEST = [
    ("cell_stab", "da_cell, cascode_bias"),
    ("power", "mirror_bias"),
    ("noise", "termination"),
    ("sp", "pearl_ladder"),
]
WIRING_NH = ["0.1", "0.3"]

# Figures without a row that the table also shows
REPORTED = {
    "sp": ["s21_1g_db", "s21_12g_db"],
    "cell_stab": ["gate_loop_f_ghz"],
    "noise": ["termination_ohm"],
    "ramp": ["vg2_v", "cell1_rise_ns", "cell4_rise_ns", "vg2_rise_ns"],
}

RAMP_ROWS = """
# Start-up from a 100 ns ramp of vdd and ibias together
[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
as_printed = ["vg2_offset_mv"]
{cells}
[[spec]]
name = "ramp_vg2"
figure = "ramp.vg2_offset_mv"
min = -5.0
max = 5.0
unit = "mV"
about = "vg2 after the ramp against its operating point at full supply"
"""
RAMP_CELL_ROW = """
[[spec]]
name = "ramp_cell{cell}"
figure = "ramp.cell{cell}_ma"
min = 4.75
max = 5.25
unit = "mA"
about = "Current of cell {cell} after the ramp, within 5% of 5 mA"
"""

ROW_LINE = re.compile(
    r"^row (?P<name>\w+), (?P<status>\w+)(?: on the (?P<netlist>[\w ]+?))?: (?P<value>\S+)"
    r"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.+)$"
)
OTHER_ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<reason>.*)$")
RESULTS = {"met": "pass", "missed": "miss", "measured": "reported"}

# signoff names no netlist for the configured ones, so each bench's is given here
CONFIGURED_NETLIST = {"cell_stab": "schematic, wired cell", "power": "extracted core", "noise": "extracted core",
                      "sp": "extracted core", "ramp": "extracted core"}


@dataclass
class Run:
    number: int
    bench: str
    block: str
    corner: str
    crossing: str
    wiring_nh: str = ""
    seconds: float = 0.0
    exit_code: int | None = None
    output: str = ""
    rows: list = field(default_factory=list)

    def command(self):
        words = ["signoff", "sim", str(CONFIG), self.bench, "--corner", self.corner, "--samples", "0", "-j", "1"]
        if self.wiring_nh:
            words += ["--at", f"lwire={self.wiring_nh}n"]
        return words + ["--out", str(FOLDER / "runs" / f"{self.number:02d}")]


def progress(text):
    print(f"crossings: {text}", flush=True)


def locked_corners():
    with open(ROOT / LIMITS, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


# Configuration

def write_config():
    lines = [
        "# pearl-ladder at the corner crossings, written by scripts/crossings.py",
        'include = "signoff/pearl_ladder.toml"',
        "",
    ]
    for name, corner in CROSSING_CORNERS.items():
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{corner["process"]}"',
            f"vdd = {corner['vdd']}",
            f"temp = {corner['temp']}",
            f'res = "{corner["res"]}"',
            f'cap = "{corner["cap"]}"',
            f'hbt = "{corner["hbt"]}"',
            "",
        ]
    cells = "".join(RAMP_CELL_ROW.format(cell=cell) for cell in range(1, 5))
    text = "\n".join(lines) + RAMP_ROWS.format(cells=cells)
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(text)
    progress(f"wrote {CONFIG}")

    # check it before any run
    result = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"crossings: signoff validate {CONFIG} failed:\n{result.stdout}{result.stderr}")


# Runs

def plan(locked):
    runs = []

    def add(bench, block, corner, crossing, wiring_nh=""):
        runs.append(Run(len(runs) + 1, bench, block, corner, crossing, wiring_nh))

    # shortest benches and the ramp at the new corners
    for corner in CROSSING_CORNERS:
        for bench, block in SHORTEST:
            add(bench, block, corner, corner)
        add("ramp", "cascode_bias, mirror_bias", corner, f"{corner}, 100 ns ramp")

    # gate wiring and start-up at the locked corners
    for corner in locked:
        for wiring in WIRING_NH:
            add("cell_stab", "da_cell", corner, f"{corner}, {wiring} nH vg2 wiring", wiring)
        add("ramp", "cascode_bias, mirror_bias", corner, f"{corner}, 100 ns ramp")

    # 0.1 nH at the new corners, which already ran with the bench's 0.3 nH
    for corner in CROSSING_CORNERS:
        add("cell_stab", "da_cell", corner, f"{corner}, 0.1 nH vg2 wiring", "0.1")
    return runs


def execute(run):
    # put this interpreter's folder first, because the post steps run python3 -m ladder
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"

    start = time.monotonic()
    try:
        result = subprocess.run(run.command(), cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
        run.exit_code = result.returncode
        run.output = result.stdout + result.stderr
    except subprocess.TimeoutExpired as expired:
        run.exit_code = None
        run.output = f"timed out after {TIMEOUT_S} s\n{expired.stdout or ''}"
    run.seconds = time.monotonic() - start
    run.rows = read_rows(run)
    missed = sum(row["result"] == "miss" for row in run.rows)
    state = f"failed, {failure(run)}" if failure(run) else f"{len(run.rows)} figures, {missed} missed"
    progress(f"run {run.number:02d} {run.bench} at {run.crossing}: {state}, {run.seconds:.0f} s")
    return run


def read_rows(run):
    rows = []
    figures = {}
    for line in run.output.splitlines():
        match = ROW_LINE.match(line.strip())
        other = OTHER_ROW_LINE.match(line.strip())
        if match:
            rows.append({
                "name": match["name"],
                "value": match["value"],
                "unit": match["unit"] or "",
                "limit": match["limit"],
                "result": RESULTS.get(match["status"], match["status"]),
                "netlist": match["netlist"] or CONFIGURED_NETLIST.get(run.bench, "configured"),
            })
        elif other:
            # keep a row that signoff could not judge, with its reason
            rows.append({"name": other["name"], "value": "", "unit": "", "limit": "", "result": other["status"],
                         "netlist": "", "reason": other["reason"]})
        elif line.startswith(f"{run.bench} ") and ": " in line:
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()

    # add the figures that no row judges, and flag any the bench did not print
    netlist = next((row["netlist"] for row in rows if row["netlist"]), "")
    for name in REPORTED.get(run.bench, []):
        if name in figures:
            rows.append({"name": name, "value": figures[name], "unit": "", "limit": "none",
                         "result": "reported", "netlist": netlist})
        else:
            rows.append({"name": name, "value": "", "unit": "", "limit": "none", "result": "not printed",
                         "netlist": "", "reason": f"the {run.bench} bench printed no {name}"})
    return rows


def failure(run):
    # signoff sim exits 1 when a row is missed, which is a result and no failure
    if run.exit_code is None:
        return f"timed out after {TIMEOUT_S} s"
    unjudged = [row for row in run.rows if row["result"] not in RESULTS.values()]
    if unjudged:
        return "; ".join(f"{row['name']} {row['result']}: {row['reason']}" for row in unjudged)
    if not run.rows:
        return "no figure printed"
    missed = any(row["result"] == "miss" for row in run.rows)
    if run.exit_code not in (0, 1) or (run.exit_code == 1 and not missed):
        return f"exit {run.exit_code} with no missed row"
    return ""


# Document

def source_state():
    # name the commit and any uncommitted change to what the runs simulate
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches", "ladder"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        return "The runs are not tied to a commit, because git could not read the tree."
    state = "with uncommitted changes" if changed.stdout.strip() else "with no uncommitted change"
    return f"The runs used circuits, benches and measurements of commit {commit.stdout.strip()}, {state}."


def pending_keys():
    text = (ROOT / PENDING).read_text()
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def cell(text):
    return str(text).replace("|", "/")


def write_doc(runs, locked, total_s):
    lines = [
        "# Corner crossings",
        "",
        "This record is written by `make crossings` (scripts/crossings.py). It holds one run of each block's shortest "
        "bench at the crossings that the locked corners leave out, the cascode-gate wiring at 0.1 and 0.3 nH, and a "
        "100 ns ramp of vdd and ibias together. Every figure comes from `signoff sim`, one ngspice thread a run and "
        "two runs at once, on the netlist named in its row: the extracted core with the line models attached, or the "
        "bench's own wired copy of the cell schematic in cell_stab. Each row is "
        "judged by signoff against the specification's limit or the project's own row, applied at the crossing, and "
        "the ramp rows come from the configuration that the script writes to "
        f"`{CONFIG}`.",
        "",
        "## Crossings",
        "",
        "| Corner | Process | Supply | Temperature | Resistors, capacitors |",
        "|---|---|---|---|---|",
    ]
    corners = [(name, "locked", corner) for name, corner in locked.items()]
    corners += [(name, "crossing", corner) for name, corner in CROSSING_CORNERS.items()]
    for name, kind, corner in corners:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        lines.append(f"| {name} ({kind}) | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{passives} |")
    lines += [
        "",
        "The cell_stab bench's vg2 path holds 0.3 nH of wiring, and the crossing sets its `lwire` parameter to 0.1 nH. "
        "The ramp bench (benches/ramp.sp) raises vdd and the 0.5 mA bias current from zero over 100 ns, then takes "
        "each cell's current and vg2 over the last 100 ns of a 1.1 us transient and compares vg2 with the "
        "operating point at full supply. Its rise times are the last crossing of 95% of each final value, counted "
        "from the start of the ramp.",
        "",
        "## Results",
        "",
        "| Bench | Blocks | Crossing | Row or figure | Value | Limit | Result | Netlist | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        if failure(run) and all(row["result"] in RESULTS.values() for row in run.rows):
            lines.append(f"| {run.bench} | {run.block} | {run.crossing} | none | | | run failed | | "
                         f"{run.number:02d} |")
        for row in run.rows:
            value = f"{row['value']} {row['unit']}".strip()
            lines.append(f"| {run.bench} | {run.block} | {run.crossing} | {row['name']} | {cell(value)} | "
                         f"{cell(row['limit'])} | {row['result']} | {row['netlist']} | {run.number:02d} |")

    # misses and failures, plainly
    misses = [(run, row) for run in runs for row in run.rows if row["result"] == "miss"]
    failed = [run for run in runs if failure(run)]
    lines += ["", "## Misses and failures", ""]
    if not misses and not failed:
        lines.append("Every row passed and every run printed its figures.")
    pending = pending_keys()
    for run, row in misses:
        listed = " The row stands in signoff/pending." if f"pearl_ladder:spec:{row['name']}" in pending else ""
        value = f"{row['value']} {row['unit']}".strip()
        lines.append(f"- Run {run.number:02d}: {row['name']} missed at {run.crossing}, {value} against "
                     f"{row['limit']}.{listed}")
    for run in failed:
        lines.append(f"- Run {run.number:02d}: {run.bench} at {run.crossing} failed, {cell(failure(run))}. "
                     f"Its last line: {cell(last_line(run.output))}")

    lines += [
        "",
        "## Runs",
        "",
        f"The {len(runs)} runs took {total_s:.0f} s in all. {source_state()}",
        "",
        "| Run | Command | Seconds | Exit |",
        "|---|---|---|---|",
    ]
    for run in runs:
        exit_text = "time-out" if run.exit_code is None else str(run.exit_code)
        lines.append(f"| {run.number:02d} | `{' '.join(run.command())}` | {run.seconds:.0f} | {exit_text} |")
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    progress(f"wrote {DOC}")
    return misses, failed


def main():
    write_config()
    locked = locked_corners()
    runs = plan(locked)
    progress(f"{len(runs)} runs, {WORKERS} at once")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(execute, runs))
    misses, failed = write_doc(runs, locked, time.monotonic() - start)

    # a run that failed fails the record; a miss is recorded
    progress(f"{len(misses)} rows missed, {len(failed)} runs failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
