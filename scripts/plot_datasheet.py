"""Datasheet plots"""

import argparse
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FormatStrFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.errors import MeasurementError
from ladder.noise import NOISE_BAND_HZ, noise_figure_db
from ladder.post_noise import DATA_FILE as NOISE_FILE, SOURCE_OHM
from ladder.post_p1db import DATA_FILE as COMPRESSION_FILE
from ladder.post_sp import PRODUCT, SKIN
from ladder.report import real_vector
from ladder.sparams import BAND_HZ, STABILITY_BAND_HZ, db, delta, rollett_k
from ladder.touchstone import read_s2p, read_table, read_wrdata
from ladder.transient import COMPRESSION_DB, SMALL_SIGNAL_POINTS, compression_point

SCRIPT = "plot_datasheet"
CONFIG = "signoff/pearl_ladder.toml"
LIMITS = ROOT / "signoff" / "pearl_ladder.limits.toml"
DEFAULT_SPEC = ROOT / "build" / "signoff" / "pearl_ladder" / "spec"
DEFAULT_DOC = ROOT / "doc"
NETLIST = "extracted core with line models"
CELLS_FILE = "cells.spice"
EXTRACTED_LINE = "* da_core, extracted by the project"
DPI = 100
LARGEST_PNG_BYTES = 120_000
COMPRESSION_HZ = 6e9
MODEL_COMPARED_GHZ = (1, 6, 12)
YIELD_FILE = "yield_s21_12g.dat"
YIELD_HZ = 12e9

PRODUCT_FILE = PRODUCT[1]
SKIN_FILE = SKIN[1]
SWEEP_GHZ = (0.0, 40.0)
COLOURS = plt.get_cmap("tab10").colors


class PlotError(Exception):
    pass


@dataclass
class Run:
    spec: Path
    label: str
    corners: dict
    rows: dict

    def colour(self, corner):
        return COLOURS[list(self.corners).index(corner) % len(COLOURS)]


# Run and limits

def read_limits(path=LIMITS):
    if not path.is_file():
        raise PlotError(f"{path}: limits file is missing")
    try:
        data = tomllib.loads(path.read_text())
        corners = {corner["name"]: float(corner["temp"]) for corner in data.get("corner", [])}
    except (tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: corners not readable: {error}") from None
    if not corners:
        raise PlotError(f"{path}: no [[corner]] entries")
    rows = {row["name"]: row for row in data.get("spec", [])}
    return corners, rows


def run_label(spec):
    # name the run from the folder that signoff gave it
    folder = Path(spec).resolve().parent.name
    if folder == "pearl_ladder":
        return f"signoff run {CONFIG}"
    match = re.fullmatch(r"pearl_ladder\.sim\.(\w+)", folder)
    if match:
        return f"signoff sim {CONFIG} {match.group(1)}"
    raise PlotError(f"{spec}: not a folder of signoff run or signoff sim on {CONFIG}, so give --run")


def load_run(spec, label):
    spec = Path(spec)
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder; run 'signoff run {CONFIG}' first")
    corners, rows = read_limits()
    return Run(spec, label, corners, rows)


def limit(run, row, key):
    if row not in run.rows or key not in run.rows[row]:
        raise PlotError(f"{LIMITS}: row {row} has no {key}")
    return float(run.rows[row][key])


def only_corner(run, row):
    corners = run.rows.get(row, {}).get("corners", [])
    if len(corners) != 1:
        raise PlotError(f"{LIMITS}: row {row} names corners {corners}, expected one")
    return corners[0]


def corner_file(run, bench, corner, name):
    folder = run.spec / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, so the {bench} bench has no run at corner {corner}")
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path}: missing, the {bench} run at corner {corner} wrote no {name}")

    # refuse a run of the schematic, since every title says extracted core
    cells = folder / CELLS_FILE
    if not cells.is_file() or EXTRACTED_LINE not in cells.read_text().splitlines():
        raise PlotError(f"{cells}: missing or without the line '{EXTRACTED_LINE}', so not a run of the extracted core")
    return path


def read_networks(run, name):
    networks = {}
    for corner in run.corners:
        path = corner_file(run, "sp", corner, name)
        networks[corner] = read_s2p(path)
        print(f"{SCRIPT}: read {path.relative_to(run.spec)}, {len(networks[corner].f)} points", flush=True)
    return networks


# Drawing helpers

def titled(figure, title, run):
    figure.suptitle(f"pearl-ladder {title}\n{NETLIST}, {run.label}", fontsize=10)


def shade_band(axis, band_hz):
    axis.axvspan(band_hz[0] / 1e9, band_hz[1] / 1e9, color="0.92", zorder=0)


def band_limit(axis, value, band_hz):
    axis.hlines(value, band_hz[0] / 1e9, band_hz[1] / 1e9, colors="k", linestyles="--", linewidth=1.0, zorder=3)


def save(figure, target):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store a 256-colour palette, because full-colour antialiased curves of five corners take about 130 kB
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(256).save(target, optimize=True)
    size = Path(target).stat().st_size
    if size > LARGEST_PNG_BYTES:
        raise PlotError(f"{target}: {size} bytes, more than {LARGEST_PNG_BYTES}")
    print(f"{SCRIPT}: wrote {target}, {size / 1e3:.0f} kB", flush=True)


# Figures

def sparams_figure(run, target):
    networks = read_networks(run, PRODUCT_FILE)
    panels = [
        ("S21", (1, 0), [limit(run, "s21_min", "min"), limit(run, "s21_max", "max")]),
        ("S11", (0, 0), [limit(run, "s11", "max")]),
        ("S22", (1, 1), []),
        ("S12", (0, 1), [limit(run, "s12", "max")]),
    ]
    gain_window = panels[0][2]

    # draw each parameter at every corner
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.4), sharex=True)
    curves = {}
    for axis, (label, (row, column), limits) in zip(axes.flat, panels):
        curves[label] = {}
        for corner, network in networks.items():
            ghz = network.f / 1e9
            values = db(network.s[:, row, column])
            axis.plot(ghz, values, color=run.colour(corner), linewidth=1.0, label=corner)
            curves[label][corner] = (ghz, values)
        shade_band(axis, BAND_HZ)
        for value in limits:
            band_limit(axis, value, BAND_HZ)
        axis.set_title(label + (" (reported, no limit)" if not limits else ""), fontsize=9)
        axis.set_xlim(*SWEEP_GHZ)
        axis.set_ylabel("dB")
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")

    # Clip S21 15 dB under the window, because its full fall to 40 GHz would flatten the window
    axes[0, 0].set_ylim(gain_window[0] - 15, gain_window[1] + 4)
    axes[1, 1].legend(loc="lower right", fontsize=7)

    titled(figure, "S-parameters at every corner, limits over 1 to 12 GHz", run)
    figure.tight_layout()
    save(figure, target)
    return curves


def noise_figure(run, target):
    nf_max = limit(run, "nf", "max")

    # compute the noise figure at each corner's temperature
    curves = {}
    for corner, temp_c in run.corners.items():
        path = corner_file(run, "noise", corner, NOISE_FILE)
        freq, vectors = read_wrdata(path, ["inoise_spectrum"], scale_name="frequency")
        noise = real_vector(path, vectors, "inoise_spectrum")
        curves[corner] = (freq / 1e9, noise_figure_db(noise, SOURCE_OHM, temp_c))
        print(f"{SCRIPT}: read {path.relative_to(run.spec)}, {len(freq)} points, source at {temp_c:g} C, "
              f"noise figure up to {np.max(curves[corner][1]):.2f} dB", flush=True)

    # draw every corner against the limit
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for corner, (ghz, figure_db) in curves.items():
        axis.plot(ghz, figure_db, color=run.colour(corner), linewidth=1.2, label=corner)
    band_limit(axis, nf_max, NOISE_BAND_HZ)
    axis.set_xlim(NOISE_BAND_HZ[0] / 1e9, NOISE_BAND_HZ[1] / 1e9)
    axis.set_ylim(0, nf_max + 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)

    titled(figure, f"noise figure at every corner from .noise, {SOURCE_OHM:g} ohm source referred to 290 K", run)
    figure.tight_layout()
    save(figure, target)
    return curves


def stability_figure(run, target):
    k_min = limit(run, "k_min", "min")
    delta_max = limit(run, "delta_max", "max")
    models = {"Q = 10 at 10 GHz": (PRODUCT_FILE, "-"), "skin effect": (SKIN_FILE, "--")}
    networks = {model: read_networks(run, name) for model, (name, _) in models.items()}

    # draw K and abs(delta) for both inductor models
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4.2))
    curves = {"K": {}, "delta": {}}
    for model, (_, style) in models.items():
        for corner, network in networks[model].items():
            ghz = network.f / 1e9
            k = rollett_k(network.s)
            magnitude = np.abs(delta(network.s))
            left.semilogy(ghz, k, color=run.colour(corner), linestyle=style, linewidth=1.0)
            right.plot(ghz, magnitude, color=run.colour(corner), linestyle=style, linewidth=1.0)
            curves["K"][(corner, model)] = (ghz, k)
            curves["delta"][(corner, model)] = (ghz, magnitude)
    band_limit(left, k_min, STABILITY_BAND_HZ)
    band_limit(right, delta_max, STABILITY_BAND_HZ)
    left.set_ylabel("Rollett K")
    right.set_ylabel("abs(delta)")
    right.set_ylim(0, 1.1 * delta_max)

    # Use a log frequency axis, because abs(delta) peaks at the sweep's 0.1 GHz end
    for axis in (left, right):
        axis.set_xscale("log")
        axis.set_xlim(STABILITY_BAND_HZ[0] / 1e9, STABILITY_BAND_HZ[1] / 1e9)
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3, which="both")

    # label corners by colour and inductor models by line style
    handles = [Line2D([], [], color=run.colour(corner), label=corner) for corner in run.corners]
    handles += [Line2D([], [], color="k", linestyle=style, label=model) for model, (_, style) in models.items()]
    right.legend(handles=handles, loc="center", fontsize=7)

    titled(figure, "stability at every corner, both inductor models", run)
    figure.tight_layout()
    save(figure, target)
    return curves


def compression_figure(run, target):
    corner = only_corner(run, "op1db")
    goal = limit(run, "op1db", "min")

    # read the sweep and find the 1 dB point as the bench's post step does
    path = corner_file(run, "p1db", corner, COMPRESSION_FILE)
    columns = read_table(path, ["pin_dbm", "pout_dbm"])
    pin, pout = columns["pin_dbm"], columns["pout_dbm"]
    print(f"{SCRIPT}: read {path.relative_to(run.spec)}, {len(pin)} input powers", flush=True)
    op1db = compression_point(pin, pout)
    gain = pout - pin
    small_signal = float(np.mean(gain[:SMALL_SIGNAL_POINTS]))
    pin_1db = op1db - (small_signal - COMPRESSION_DB)
    print(f"{SCRIPT}: output 1 dB compression {op1db:.2f} dBm at {pin_1db:.2f} dBm in", flush=True)

    # draw output power against the small-signal line
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4.2))
    left.plot(pin, pout, "o-", color=COLOURS[0], markersize=3, linewidth=1.2, label="output power")
    left.plot(pin, pin + small_signal, ":", color="0.4", linewidth=1.0, label=f"small signal, {small_signal:.2f} dB")
    left.axhline(goal, color="k", linestyle="--", linewidth=1.0, label=f"stretch goal, {goal:g} dBm")
    left.plot(pin_1db, op1db, "s", color=COLOURS[3], markersize=7, label=f"OP1dB {op1db:.2f} dBm")
    left.set_ylabel("output power (dBm)")
    left.legend(loc="upper left", fontsize=7)

    # draw gain with the 1 dB line
    right.plot(pin, gain, "o-", color=COLOURS[0], markersize=3, linewidth=1.2)
    right.axhline(small_signal - COMPRESSION_DB, color="0.4", linestyle=":", linewidth=1.0)
    right.plot(pin_1db, small_signal - COMPRESSION_DB, "s", color=COLOURS[3], markersize=7)
    right.annotate(f"1 dB down at {pin_1db:.1f} dBm in", (pin_1db, small_signal - COMPRESSION_DB),
                   textcoords="offset points", xytext=(-120, -25), fontsize=8)
    right.set_ylabel("gain (dB)")
    for axis in (left, right):
        axis.set_xlabel("available input power (dBm)")
        axis.grid(alpha=0.3)

    titled(figure, f"compression at {COMPRESSION_HZ / 1e9:g} GHz, {corner}, from a transient", run)
    figure.tight_layout()
    save(figure, target)
    return {"pin_dbm": pin, "pout_dbm": pout, "op1db_dbm": op1db, "pin_1db_dbm": pin_1db}


def model_figure(run, target):
    transistors, model = {}, {}
    for corner in run.corners:
        for name, store in (("transistors.s2p", transistors), ("model.s2p", model)):
            path = corner_file(run, "model", corner, name)
            store[corner] = read_s2p(path)
            print(f"{SCRIPT}: read {path.relative_to(run.spec)}, {len(store[corner].f)} points", flush=True)
    bound = limit(run, "model_s21", "max")

    # draw S21 of both, then the model's error
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4.2))
    for corner in run.corners:
        colour = run.colour(corner)
        ghz = transistors[corner].f / 1e9
        s21_transistors = db(transistors[corner].s[:, 1, 0])
        s21_model = db(model[corner].s[:, 1, 0])
        left.plot(ghz, s21_transistors, color=colour, linewidth=1.2, label=corner)
        left.plot(ghz, s21_model, color=colour, linewidth=1.0, linestyle="--")
        right.plot(ghz, s21_model - s21_transistors, color=colour, linewidth=1.2, label=corner)
    for axis in (left, right):
        for ghz in MODEL_COMPARED_GHZ:
            axis.axvline(ghz, color="0.6", linewidth=0.6, linestyle=":")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    right.axhline(bound, color="k", linestyle="--", linewidth=1.0)
    right.axhline(-bound, color="k", linestyle="--", linewidth=1.0)
    left.set_ylabel("S21 (dB), transistors solid, model dashed")
    right.set_ylabel("model - transistors (dB)")
    right.set_ylim(-1.5 * bound, 1.5 * bound)
    left.legend(loc="lower left", fontsize=7)

    titled(figure, "model against transistors, judged at 1, 6 and 12 GHz", run)
    figure.tight_layout()
    save(figure, target)
    return {"transistors": transistors, "model": model}


def yield_figure(run, target):
    corner = only_corner(run, "model_yield")
    floor = limit(run, "s21_12g_mismatch", "min")
    samples = int(run.rows["s21_12g_mismatch"].get("samples", 0))

    # read the model's draws and the transistor samples
    path = corner_file(run, "yield", corner, YIELD_FILE)
    model = np.loadtxt(path, comments="#")
    if model.ndim != 1 or not np.all(np.isfinite(model)):
        raise PlotError(f"{path}: expected one finite value a line")
    print(f"{SCRIPT}: read {path.relative_to(run.spec)}, {len(model)} model samples", flush=True)
    transistors = []
    for number in range(1, samples + 1):
        network = read_s2p(corner_file(run, "sp", f"{corner}_sample_{number}", PRODUCT_FILE))
        index = int(np.argmin(np.abs(network.f - YIELD_HZ)))
        if abs(network.f[index] - YIELD_HZ) > 1e-6 * YIELD_HZ:
            raise PlotError(f"{corner} sample {number}: no point at {YIELD_HZ / 1e9:g} GHz in the sp sweep")
        transistors.append(float(db(network.s[index, 1, 0])))
    print(f"{SCRIPT}: read {len(transistors)} transistor samples of the sp bench", flush=True)

    # draw the histogram with the transistor samples beneath
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    axis.hist(model, bins=40, color=COLOURS[0], alpha=0.8, label=f"model, {len(model)} samples")
    axis.plot(transistors, np.zeros(len(transistors)), "|", color=COLOURS[3], markersize=18, markeredgewidth=1.5,
              label=f"transistors, {len(transistors)} samples")
    axis.axvline(floor, color="k", linestyle="--", linewidth=1.0, label=f"floor, {floor:g} dB")
    axis.set_xlabel(f"S21 at {YIELD_HZ / 1e9:g} GHz (dB)")
    axis.set_ylabel("model samples")
    axis.legend(loc="upper left", fontsize=7)
    axis.grid(alpha=0.3)
    share = 100 * float(np.mean(model >= floor))
    titled(figure, f"S21 spread at {YIELD_HZ / 1e9:g} GHz, {corner}, model yield {share:.1f}%", run)
    figure.tight_layout()
    save(figure, target)
    return {"model": model, "transistors": np.array(transistors)}


FIGURES = {
    "sparams": (sparams_figure, "sparams_corners.png"),
    "noise": (noise_figure, "noise_figure.png"),
    "stability": (stability_figure, "stability.png"),
    "compression": (compression_figure, "compression.png"),
    "model": (model_figure, "model_vs_transistors.png"),
    "yield": (yield_figure, "yield_histogram.png"),
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a run of " + CONFIG)
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec folder of the run (default: %(default)s)")
    parser.add_argument("--doc", default=str(DEFAULT_DOC), help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--run", help="the command that made the run, for the titles (default: from --spec)")
    parser.add_argument("--figure", action="append", choices=list(FIGURES), help="draw only this figure")
    arguments = parser.parse_args()

    try:
        if not Path(arguments.doc).is_dir():
            raise PlotError(f"{arguments.doc}: no such folder for the PNGs")
        label = arguments.run or run_label(arguments.spec)
        run = load_run(arguments.spec, label)
        print(f"{SCRIPT}: {arguments.spec}, {label}, corners {', '.join(run.corners)}", flush=True)
        for name in arguments.figure or list(FIGURES):
            function, file_name = FIGURES[name]
            print(f"{SCRIPT}: drawing {name}", flush=True)
            function(run, Path(arguments.doc) / file_name)
    except (PlotError, MeasurementError) as error:
        sys.exit(f"{SCRIPT}: {error}")


if __name__ == "__main__":
    main()
