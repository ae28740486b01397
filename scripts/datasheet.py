"""Datasheet tables from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
TARGET = ROOT / "doc" / "datasheet.md"
LIMITS = ROOT / "signoff" / "pearl_ladder.limits.toml"
CONFIG = ROOT / "signoff" / "pearl_ladder.toml"
PENDING = ROOT / "signoff" / "pending"
DEFAULT_SPEC = ROOT / "build" / "signoff" / "pearl_ladder" / "spec"
RUN = "`signoff run signoff/pearl_ladder.toml`"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# Rows of the specification's results table, in the datasheet's order
SPEC_ROWS = ("s21_min", "s21_max", "s11", "s12", "s22", "k_min", "delta_max", "nf", "model_s21")
SINGLE_ROWS = ("gain_typical", "s21_12g_mismatch", "power", "op1db", "model_yield", "core_area")
MODEL_PARAMETERS = (
    ("gm_ms", "gm of M1", "mS"), ("ri_ohm", "ri", "ohm"), ("cgs_ff", "cgs", "fF"), ("cgd_ff", "cgd", "fF"),
    ("cx_ff", "cx", "fF"), ("gm2_ms", "gm2", "mS"), ("cgs2_ff", "cgs2", "fF"), ("cgd2_ff", "cgd2", "fF"),
    ("gout_ms", "gout", "mS"), ("cout_ff", "cout", "fF"), ("cf_ff", "cf", "fF"), ("rs_ohm", "Rs", "ohm"),
    ("cs_pf", "Cs", "pF"), ("rgd_ohm", "Rgd", "ohm"), ("rgx_ohm", "Rgx", "ohm"), ("cl_pf", "Cl", "pF"),
    ("rsn_ohm", "Rsn", "ohm"), ("csn_pf", "Csn", "pF"), ("rterm_gate_ohm", "gate termination", "ohm"), ("rterm_drain_ohm", "drain termination", "ohm"),
)
OWN_ROW_NETLISTS = {
    "cell_gate_loop": "schematic, wired cell",
    "cell_yout": "schematic, wired cell",
    "k_min_wired": "extracted core, drawn ground, wired",
    "delta_max_wired": "extracted core, drawn ground, wired",
    "kick": "extracted core, drawn ground, wired",
    "cell_current": "extracted core",
    "cell_current_last": "extracted core",
    "m1_headroom": "extracted core",
    "rppd_noise": "schematic termination",
    "wire_current": "drawn wires, extracted core's currents",
}
OWN_ROW_NETLISTS.update({name: "extracted core" for name in (
    "startup_gate_early", "startup_gate_early_1us", "startup_gate_late", "startup_gate_early_1ma",
    "startup_gate_early_1ma_1us", "startup_gate_sweep", "startup_gate_sweep_1ma", "startup_gate_fall",
    "startup_gate_fall_1us", "startup_gate_fall_1ma", "startup_gate_fall_1ma_1us", "startup_gate_fall_1ma_10ns",
    "startup_gate_fall_1ma_1ns", "startup_cells_early",
    "startup_cells_early_1us", "startup_cells_late", "startup_cells_early_1ma", "startup_cells_early_1ma_1us",
    "startup_vg2")})
OWN_ROW_NETLISTS.update({name: "extracted core, drawn ground" for name in (
    "ground_s21_min", "ground_s21_max", "ground_s11", "ground_s12", "ground_k_min", "ground_delta_max", "ground_nf",
    "ground_cell1_current", "ground_cell2_current", "ground_cell3_current", "ground_cell4_current", "ground_spread")})
OWN_ROW_NETLISTS.update({f"{case}_{row}": f"extracted core, drawn ground, {joins}"
                         for case, joins in (("split", "ends apart"), ("common", "ends common"), ("own", "ports on their ends"))
                         for row in ("s21_min", "s21_max", "s12", "k_min", "delta_max")})
OWN_ROW_NETLISTS.update({name: "drawn ground network" for name in (
    "ground_source_inductance", "ground_source_resistance", "ground_return_inductance", "ground_port_substrate")})
YIELD_FIGURES = (
    ("yield_pct", "Share of samples with S21 at 12 GHz of at least 5 dB", "%"),
    ("s21_12g_nominal_db", "S21 at 12 GHz, nominal cells", "dB"),
    ("s21_12g_mean_db", "Mean of the samples", "dB"),
    ("s21_12g_sigma_db", "Sigma of the samples", "dB"),
    ("s21_12g_least_db", "Least sample", "dB"),
    ("gm_shared_sigma_pct", "Sigma of gm shared by the four cells", "%"),
    ("gm_cell_sigma_pct", "Sigma of gm of each cell, without its gate length", "%"),
    ("gm_length_sigma_pct", "Sigma of gm from each cell's gate lengths", "%"),
)


class DatasheetError(Exception):
    pass


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run 'make signoff' first")
    values = {}
    with open(path, newline="", encoding="utf-8") as stream:
        for row in csv.DictReader(stream):
            values[(row["row"], row["where"])] = (float(row["value"]), row["unit"], row["netlist"])
    print(f"datasheet: read {len(values)} values from {path}", flush=True)
    return values


def read_figures(spec, bench, corner, log):
    path = spec / bench / corner / log
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the {bench} bench did not run at {corner}")
    figures = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def value(values, row, where):
    if (row, where) not in values:
        raise DatasheetError(f"values.csv has no value of {row} at {where}")
    return values[(row, where)][0]


def corner_value(values, row, corner):
    """A row's value at a corner, where a row run at set parameters is written 'corner name=value ...'."""
    found = [key for key in values if key[0] == row and (key[1] == corner or key[1].startswith(corner + " "))]
    if len(found) != 1:
        raise DatasheetError(f"values.csv has {len(found)} values of {row} at {corner}, expected 1")
    return values[found[0]][0]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "reported"


def number(figure, digits=2):
    return f"{figure:.{digits}f}"


def table(header, rows):
    def cells(row):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |"

    lines = [cells(header), "|" + "---|" * len(header)]
    lines += [cells(row) for row in rows]
    return "\n".join(lines)


# Sections

def corners_table(limits):
    rows = []
    for corner in limits["corner"]:
        passives = f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "nMOS", "Supply", "Temperature", "Passives"], rows)


def results_table(limits, corners, values):
    rows_by_name = {row["name"]: row for row in limits["spec"]}
    rows = []
    for name in SPEC_ROWS:
        row = rows_by_name[name]
        where = corners if "corners" not in row else row["corners"]
        figures = [number(value(values, name, corner)) if corner in where else "" for corner in corners]
        source = "model" if name.startswith("model") else "extracted core"
        rows.append([row["about"], limit_text(row)] + figures + [source])
    wide = table(["Row", "Limit"] + list(corners) + ["Netlist"], rows)

    # rows judged at one corner or over samples
    single = []
    for name in SINGLE_ROWS:
        row = rows_by_name[name]
        matches = [(where, entry) for (row_name, where), entry in values.items() if row_name == name]
        if not matches:
            raise DatasheetError(f"values.csv has no value of {name}")
        if name == "s21_12g_mismatch":
            where, entry = min(matches, key=lambda item: item[1][0])
            where = f"least of {len(matches)} samples ({where})"
        else:
            where, entry = matches[0]
        source = {"model_yield": "model", "core_area": "drawn core"}.get(name, "extracted core")
        stretch = " (stretch)" if row.get("stretch") and "min" in row else ""
        digits = 0 if name == "core_area" else 2
        single.append([row["about"] + stretch, limit_text(row), f"{entry[0]:.{digits}f} {row.get('unit', '')}".strip(),
                       where, source])
    narrow = table(["Row", "Limit", "Value", "Where", "Netlist"], single)
    return wide + "\n\n" + narrow


def s21_table(spec, corners):
    rows = []
    for corner in corners:
        transistors = read_figures(spec, "sp", corner, "post.log")
        model = read_figures(spec, "model", corner, "command.log")
        cells = []
        for frequency in ("1g", "6g", "12g"):
            cells.append(f"{transistors[f's21_{frequency}_db']:.2f} / {model[f's21_{frequency}_db']:.2f} dB")
        cells.append(f"{model['s21_error_db']:.3f} dB")
        rows.append([corner] + cells)
    return table(["Corner", "1 GHz, transistors / model", "6 GHz", "12 GHz", "Largest error"], rows)


def own_rows_table(limits, config, corners, values):
    rows = []
    for row in config.get("spec", []):
        if row["name"] not in OWN_ROW_NETLISTS:
            raise DatasheetError(f"row {row['name']} has no netlist named in OWN_ROW_NETLISTS")
        figures = [number(corner_value(values, row["name"], corner), 3) for corner in corners]
        rows.append([row["about"], limit_text(row)] + figures + [OWN_ROW_NETLISTS[row["name"]]])
    return table(["Row", "Limit"] + list(corners) + ["Netlist"], rows)


def model_table(spec, corners):
    figures = {corner: read_figures(spec, "model", corner, "command.log") for corner in corners}
    rows = []
    for key, name, unit in MODEL_PARAMETERS:
        missing = [corner for corner in corners if key not in figures[corner]]
        if missing:
            raise DatasheetError(f"the model bench printed no {key} at {', '.join(missing)}")
        rows.append([name, unit] + [f"{figures[corner][key]:.3g}" for corner in corners])
    return table(["Parameter", "Unit"] + list(corners), rows)


def yield_table(spec, limits):
    row = next(row for row in limits["spec"] if row["name"] == "model_yield")
    corner = row["corners"][0]
    figures = read_figures(spec, "yield", corner, "command.log")
    rows = []
    for key, name, unit in YIELD_FIGURES:
        if key not in figures:
            raise DatasheetError(f"the yield bench printed no {key} at {corner}")
        rows.append([name, f"{figures[key]:.3g} {unit}"])
    return f"At {corner}, from {RUN}:\n\n" + table(["Figure", "Value"], rows)


def pending_list():
    if not PENDING.is_file():
        raise DatasheetError(f"{PENDING}: no such file")
    lines = [line for line in PENDING.read_text(encoding="utf-8").splitlines() if line.strip()]
    if not lines:
        return "Nothing is open."
    return "\n".join(f"- `{line.split()[0]}`: {line.split(None, 1)[1]}" for line in lines)


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec folder of the run (default: %(default)s)")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)

    try:
        limits = read_toml(LIMITS)
        config = read_toml(CONFIG)
        corners = [corner["name"] for corner in limits["corner"]]
        values = read_values(spec)
        sections = {
            "run": RUN,
            "core_area": f"{value(values, 'core_area', 'the bounding box of da_core'):,.0f} um2".replace(",", " "),
            "power": f"{value(values, 'power', 'tt'):.1f} mW",
            "corners": corners_table(limits),
            "results": results_table(limits, corners, values),
            "s21_points": s21_table(spec, corners),
            "own_rows": own_rows_table(limits, config, corners, values),
            "model_parameters": model_table(spec, corners),
            "yield": yield_table(spec, limits),
            "pending": pending_list(),
        }
        if not TEMPLATE.is_file():
            raise DatasheetError(f"{TEMPLATE}: no such file")
        template = TEMPLATE.read_text(encoding="utf-8")
        unknown = sorted(set(PLACEHOLDER.findall(template)) - set(sections))
        if unknown:
            raise DatasheetError(f"{TEMPLATE}: unknown placeholders {', '.join(unknown)}")
        text = PLACEHOLDER.sub(lambda match: sections[match.group(1)], template)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    # write the datasheet with a line that names its generator
    note = ("<!-- Generated by scripts/datasheet.py from doc/datasheet_template.md and the run's "
            "spec folder; edit the template, then run make datasheet. -->\n")
    TARGET.write_text(text.replace("\n", "\n" + note, 1), encoding="utf-8")
    print(f"datasheet: wrote {TARGET.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
