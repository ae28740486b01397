"""gm/ID table of the gain-cell device"""

import math
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow_hot", "fast_cold", "slow_cold"]
COLUMNS = ["v(g)", "id", "gm", "gds", "cgg", "vdsat", "vth", "ft"]

# Matches w=10u in benches/gmid.sp
BENCH_WIDTH_UM = 10.0

DENSITIES = np.round(np.arange(0.02, 0.2001, 0.02), 2)
CURRENTS_MA = [5.0, 6.0, 7.0]
NOMINAL_MA = 5.0
TARGET_GM_MS = 26.0
BUDGET_FF = (60.0, 120.0)


class TableError(Exception):
    pass


def read_corner(path):
    if not path.is_file():
        raise TableError(f"{path}: file is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: file is empty")

    # Map header names to columns
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TableError(f"{path}: header lacks column(s) {', '.join(missing)}")
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")

    # Parse the data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    data = np.array(rows)
    corner = {name: data[:, names.index(name)] for name in COLUMNS}

    # Check the sweep is usable for interpolation
    if np.any(corner["id"] <= 0) or np.any(np.diff(corner["id"]) <= 0):
        raise TableError(f"{path}: drain current is not positive and rising along the sweep")
    if np.any(corner["cgg"] <= 0):
        raise TableError(f"{path}: gate capacitance is not positive")

    corner["density"] = corner["id"] * 1e3 / BENCH_WIDTH_UM
    corner["gmid"] = corner["gm"] / corner["id"]
    return corner


def at_density(corner, key, density):
    inside = corner["density"][0] <= density <= corner["density"][-1]
    if not inside:
        return math.nan
    return float(np.interp(density, corner["density"], corner[key]))


def spread_db(corners, density):
    values = [at_density(corners[name], "gmid", density) for name in CORNERS]
    if any(math.isnan(value) for value in values):
        return math.nan
    return 20 * math.log10(max(values) / min(values))


def density_for_gmid(corner, gmid, label):
    # Use the falling part of gm/ID, from its peak upward in current
    start = int(np.argmax(corner["gmid"]))
    falling = corner["gmid"][start:]
    if np.any(np.diff(falling) >= 0):
        raise TableError(f"{label}: gm/ID does not fall steadily above its peak")
    if not falling[-1] <= gmid <= falling[0]:
        raise TableError(f"{label}: gm/ID of {gmid:.2f} /V lies outside the sweep")
    return float(np.interp(gmid, falling[::-1], corner["density"][start:][::-1]))


def size_cell(corners, current_ma):
    tt = corners["tt"]
    gmid = TARGET_GM_MS / current_ma
    density = density_for_gmid(tt, gmid, f"tt at {current_ma:g} mA")
    width = current_ma / density
    cgg = at_density(tt, "cgg", density) * width / BENCH_WIDTH_UM
    return {
        "current": current_ma,
        "gmid": gmid,
        "density": density,
        "width": width,
        "spread": spread_db(corners, density),
        "cgg_ff": cgg * 1e15,
    }


def cell(value, digits):
    return "n/a" if math.isnan(value) else f"{value:.{digits}f}"


def density_table(corners):
    header = ["ID/W (mA/um)"]
    for name in CORNERS:
        header += [f"{name} gm/ID (1/V)", f"{name} fT (GHz)", f"{name} VGS (V)", f"{name} VDSAT (V)"]
    header.append("gm spread (dB)")
    lines = ["| " + " | ".join(header) + " |", "|" + "---:|" * len(header)]

    for density in DENSITIES:
        row = [f"{density:.2f}"]
        for name in CORNERS:
            corner = corners[name]
            row += [
                cell(at_density(corner, "gmid", density), 2),
                cell(at_density(corner, "ft", density) / 1e9, 1),
                cell(at_density(corner, "v(g)", density), 3),
                cell(at_density(corner, "vdsat", density), 3),
            ]
        row.append(cell(spread_db(corners, density), 2))
        lines.append("| " + " | ".join(row) + " |")
    return lines


def sizing_table(sizes):
    header = ["ID (mA)", "gm/ID at tt (1/V)", "W (um)", "ID/W (mA/um)", "gm spread (dB)", "Cgg at tt (fF)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---:|" * len(header)]
    for size in sizes:
        row = [
            f"{size['current']:g}",
            f"{size['gmid']:.2f}",
            f"{size['width']:.1f}",
            f"{size['density']:.3f}",
            cell(size["spread"], 2),
            f"{size['cgg_ff']:.0f}",
        ]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def unreached_note(corners):
    notes = []
    for name in CORNERS:
        corner = corners[name]
        beyond = [f"{density:.2f}" for density in DENSITIES if density > corner["density"][-1]]
        if beyond:
            notes.append(
                f"The {name} corner stays below {beyond[0]} mA/um up to its last VGS of "
                f"{corner['v(g)'][-1]:.2f} V, so its cells there are marked n/a."
            )
    return notes


def conclusion(sizes):
    valid = [size for size in sizes if not math.isnan(size["spread"])]
    if not valid:
        raise TableError("no current in the sizing table has a gm spread over all corners")
    best = min(valid, key=lambda size: size["spread"])
    nominal = next(size for size in sizes if size["current"] == NOMINAL_MA)

    if best is nominal:
        text = (
            f"The nominal {NOMINAL_MA:g} mA at {best['density']:.3f} mA/um (W = {best['width']:.1f} um) "
            f"gives the least gm spread, {best['spread']:.2f} dB, so a lower gm/ID does not pay for the extra current."
        )
    else:
        text = (
            f"The least gm spread within the allowed currents is {best['spread']:.2f} dB, at {best['current']:g} mA, "
            f"{best['density']:.3f} mA/um and W = {best['width']:.1f} um, against {nominal['spread']:.2f} dB "
            f"at the nominal {NOMINAL_MA:g} mA."
        )

    low, high = BUDGET_FF
    outside = [size for size in sizes if not low <= size["cgg_ff"] <= high]
    if outside:
        listed = ", ".join(f"{size['current']:g} mA" for size in outside)
        text += f" The gate capacitance at {listed} falls outside the {low:.0f} to {high:.0f} fF cell budget."
    else:
        text += f" Every row stays within the {low:.0f} to {high:.0f} fF cell input budget."
    return text


def write_markdown(path, corners, sizes):
    lines = [
        "Generated by scripts/gmid_table.py from benches/gmid.sp. Do not edit by hand.",
        "",
        "# gm/ID table of sg13_lv_nmos at L = 0.13 um",
        "",
        "Each value is interpolated at the given current density ID/W. "
        "The gm spread is 20 log10(max/min) of gm over the four corners when the current and width are held.",
        "",
    ]
    lines += density_table(corners)
    notes = unreached_note(corners)
    if notes:
        lines += [""] + notes

    lines += [
        "",
        "## M1 sizing",
        "",
        f"Each width gives {TARGET_GM_MS:g} mS at tt. "
        f"Cgg is the total gate capacitance at tt, scaled from the {BENCH_WIDTH_UM:g} um bench device.",
        "",
    ]
    lines += sizing_table(sizes)
    lines += ["", conclusion(sizes), ""]
    path.write_text("\n".join(lines))


def write_figure(path, corners):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)
    for name in CORNERS:
        corner = corners[name]
        left.plot(corner["density"], corner["gmid"], label=name)
        right.plot(corner["gmid"], corner["ft"] / 1e9, label=name)

    left.set_xscale("log")
    left.set_xlabel("ID/W (mA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.grid(True, which="both", alpha=0.3)
    left.legend()

    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    right.grid(True, alpha=0.3)
    right.legend()

    figure.suptitle("sg13_lv_nmos, L = 0.13 um")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: gmid_table.py INPUT_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    source = Path(argv[1])
    target = Path(argv[2])

    # Read the corners
    corners = {}
    for name in CORNERS:
        path = source / f"{name}.dat"
        corners[name] = read_corner(path)
        print(f"read {path} ({len(corners[name]['id'])} points)")

    # Size M1
    sizes = [size_cell(corners, current) for current in CURRENTS_MA]

    # Write the table and figure
    target.mkdir(parents=True, exist_ok=True)
    table_path = target / "gmid_table.md"
    write_markdown(table_path, corners, sizes)
    print(f"wrote {table_path}")

    figure_path = target / "gmid.png"
    write_figure(figure_path, corners)
    print(f"wrote {figure_path} ({figure_path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TableError as error:
        print(f"gmid_table: error: {error}", file=sys.stderr)
        sys.exit(1)
