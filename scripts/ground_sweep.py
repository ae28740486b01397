"""Ground inductance sweep"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pearl_ladder.toml"
LIMITS = ROOT / "signoff" / "pearl_ladder.limits.toml"
FOLDER = Path("build/ground_sweep")
DOC = ROOT / "doc" / "ground_sweep.md"
BENCH = "sp_ends"
WORKERS = 2

# Inductance of each end's own join and of the common join, in pH
SPLIT_PH = (0, 10, 25, 50, 100)
COMMON_PH = (0, 50, 100, 150, 200)

# One line a combination: "sp_ends CORNER lcommon=... lsplit=...: name=value, ..."
RESULT_LINE = re.compile(rf"^{BENCH} (?P<corner>\w+) (?P<at>[^:]*): (?P<figures>.*)$")
FIGURES = ("k_min", "delta_max", "s21_min_db", "s21_max_db", "s12_max_db")


def progress(text):
    print(f"ground_sweep: {text}", flush=True)


def henry(ph):
    return f"{ph}p" if ph else "0"


def command(corner):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
            "--at", "lsplit=" + ",".join(henry(ph) for ph in SPLIT_PH),
            "--at", "lcommon=" + ",".join(henry(ph) for ph in COMMON_PH),
            "--out", str(FOLDER / corner)]


def parse_at(text):
    """pH of lsplit and lcommon from 'lcommon=1e-10 lsplit=2.5e-11' or '...=100p'."""
    values = {}
    for word in text.split():
        name, _, value = word.partition("=")
        number = float(value[:-1]) * 1e-12 if value.endswith("p") else float(value)
        values[name] = round(number * 1e12, 3)
    if set(values) != {"lsplit", "lcommon"}:
        raise ValueError(f"expected lsplit and lcommon, read {text!r}")
    return values["lsplit"], values["lcommon"]


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        figures[name.strip()] = float(value)
    return figures


def run_corner(corner):
    # put this interpreter's folder first, because the post steps run python3 -m ladder
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    result = subprocess.run(command(corner), cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        sys.exit(f"ground_sweep: signoff sim at {corner} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    grid = {}
    for line in result.stdout.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match["corner"] != corner or "mismatch" in match["at"]:
            continue
        figures = parse_figures(match["figures"])
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            sys.exit(f"ground_sweep: {corner} {match['at']} printed no {', '.join(missing)}")
        grid[parse_at(match["at"])] = figures
    expected = {(float(split), float(common)) for split in SPLIT_PH for common in COMMON_PH}
    if set(grid) != expected:
        sys.exit(f"ground_sweep: {corner} gave {len(grid)} of {len(expected)} combinations:\n{result.stdout}")
    progress(f"{corner}: {len(grid)} combinations, least K {min(f['k_min'] for f in grid.values()):.3f}")
    return corner, grid


def table(title, value):
    lines = [title, "", "| lsplit \\ lcommon | " + " | ".join(f"{ph} pH" for ph in COMMON_PH) + " |",
             "|---" * (len(COMMON_PH) + 1) + "|"]
    for split in SPLIT_PH:
        lines.append(f"| {split} pH | " + " | ".join(value(float(split), float(common)) for common in COMMON_PH) + " |")
    return lines + [""]


def write_doc(grids, corners):
    def worst(name, pick):
        return lambda split, common: f"{pick(grids[c][(split, common)][name] for c in corners):.2f}"

    def holds(split, common):
        points = [grids[c][(split, common)] for c in corners]
        ok = all(p["k_min"] > 1 and p["delta_max"] < 1 and 5.5 <= p["s21_min_db"] and p["s21_max_db"] <= 9.5
                 and p["s12_max_db"] <= -20 for p in points)
        return "holds" if ok else "fails"

    lines = [
        "# Ground inductance sweep",
        "",
        "The extracted core on its drawn ground, with each end's vss pins joined to a common node through lsplit "
        "and that node joined to the bench's ground through lcommon (`benches/sp_ends.sp`). Every figure is the worst "
        f"over the corners {', '.join(corners)}, on the worse of the two inductor models for K and abs(delta). "
        "Written by `make ground-sweep` (`scripts/ground_sweep.py`) from one `signoff sim` run a corner.",
        "",
    ]
    lines += table("Least Rollett K, 0.1 to 40 GHz:", worst("k_min", min))
    lines += table("Greatest abs(delta), 0.1 to 40 GHz:", worst("delta_max", max))
    lines += table("Least S21, 1 to 12 GHz, in dB:", worst("s21_min_db", min))
    lines += table("Greatest S21, 1 to 12 GHz, in dB:", worst("s21_max_db", max))
    lines += table("Greatest S12, 1 to 12 GHz, in dB:", worst("s12_max_db", max))
    lines += table("K above 1, abs(delta) below 1, S21 from 5.5 to 9.5 dB and S12 at most -20 dB at every corner:", holds)
    DOC.write_text("\n".join(lines))
    progress(f"wrote {DOC.relative_to(ROOT)}")


def main():
    with open(LIMITS, "rb") as stream:
        corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    progress(f"{len(SPLIT_PH) * len(COMMON_PH)} combinations at {len(corners)} corners, {WORKERS} at a time")
    with ThreadPoolExecutor(WORKERS) as pool:
        grids = dict(pool.map(run_corner, corners))
    write_doc(grids, corners)


if __name__ == "__main__":
    main()
