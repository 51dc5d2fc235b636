"""The datasheet's electrical characteristics, from spec/values.csv of a sign-off run of signoff/hamstim.toml.

    python3 tools/datasheet_table.py [FOLDER] --run "CI sign-off run of COMMIT"

FOLDER is the run's build/signoff/hamstim (default). Writes doc/characteristics.rst, which doc/datasheet.rst
includes: the worst value of every row at each corner, over its mismatch samples and its supply and temperature
points, with its limit and the view that made it.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
TARGET = ROOT / "doc" / "characteristics.rst"


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows.update(rows_of(ROOT / path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def corner_of(where, row):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " "):
            return corner
    # a bench with no corners gives its row's one corner
    if row.get("corners") == ["tt"]:
        return "tt"
    raise SystemExit(f"row {row['name']}: no corner in {where!r}")


def views(names, row):
    words = {"schematic": "schematic blocks, extracted core", "extracted": "extracted", "model": "model",
             "configured": "RTL in Icarus" if row["figure"].startswith("sequencer.") else "routed sequencer"}
    text = ", ".join(sorted({words.get(name, name) for name in names}))
    return f"model against {text}" if row["figure"].startswith("model.") else text


MODEL_FIGURES = [
    ("model_gain_cath", "Cathodic gain at full scale, against 2 mA / 63 a code", "{:.5f}"),
    ("model_gain_anod", "Anodic gain at full scale", "{:.5f}"),
    ("model_gain_asymmetry_pct", "Gain asymmetry, anodic over cathodic, %", "{:+.3f}"),
    ("model_droop_cath", "Cathodic gain change towards code 0", "{:+.5f}"),
    ("model_droop_anod", "Anodic gain change towards code 0", "{:+.5f}"),
    ("model_offset", "Offset at trim code 0, A", "{:+.3e}"),
    ("model_trim_step", "Trim step, A a code", "{:.3e}"),
    ("model_trim_bow", "Trim curvature, A a code squared", "{:+.2e}"),
    ("model_edge_cath", "Cathodic compliance edge, V from RET", "{:+.3f}"),
    ("model_knee_cath", "Cathodic compliance knee, V", "{:.4f}"),
    ("model_edge_anod", "Anodic compliance edge, V from RET", "{:+.3f}"),
    ("model_knee_anod", "Anodic compliance knee, V", "{:.4f}"),
    ("model_start_cath", "Cathodic start lag, s", "{:.3e}"),
    ("model_end_cath", "Cathodic end lag, s", "{:.3e}"),
    ("model_start_anod", "Anodic start lag, s", "{:.3e}"),
    ("model_end_anod", "Anodic end lag, s", "{:.3e}"),
    ("transistor_transfer_shift_ua_1u", "Push-pull DC shift, 1 uA drive at X, uA at ELEC (transistors)", "{:.4f}"),
    ("transistor_transfer_second_ua_1u", "Push-pull second harmonic, 1 uA drive, uA (transistors)", "{:.4f}"),
    ("transistor_transfer_shift_ua_16u", "Push-pull DC shift, 16 uA drive, uA (transistors)", "{:.4f}"),
    ("transistor_transfer_second_ua_16u", "Push-pull second harmonic, 16 uA drive, uA (transistors)", "{:.4f}"),
    ("transistor_transfer_shift_ua_250u", "Push-pull DC shift, 250 uA drive, uA (transistors)", "{:.4f}"),
    ("transistor_transfer_second_ua_250u", "Push-pull second harmonic, 250 uA drive, uA (transistors)", "{:.4f}"),
    ("transistor_net_charge_pct", "Net charge of the full-scale pulse, % (transistors)", "{:+.4f}"),
    ("model_net_charge_pct", "Net charge of the full-scale pulse, % (model)", "{:+.4f}"),
]


def model_parameters(run):
    """The model bench's parameters and transfer figures at each corner, nominal sample."""
    figures = {}
    for corner in CORNERS:
        log = run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no model bench run at {corner}, nominal: {log}")
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if value:
                figures[(corner, name.strip())] = float(value)
    lines = ["", ".. _model-parameters:", "", "Model parameters", "^^^^^^^^^^^^^^^^", "",
             "The model bench's nominal run at each corner, the same run as the table above.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 52 16 16 16", "",
             "   * - Parameter", "     - tt", "     - slow_cold", "     - fast_hot"]
    for name, label, form in MODEL_FIGURES:
        missing = [c for c in CORNERS if (c, name) not in figures]
        if missing:
            raise SystemExit(f"the model bench printed no {name} at {missing}")
        lines += [f"   * - {label}"] + [f"     - {form.format(figures[(c, name)])}" for c in CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "hamstim"))
    parser.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    arguments = parser.parse_args()
    values = Path(arguments.folder) / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"no {values}")
    rows = rows_of(ROOT / "signoff" / "hamstim.toml")

    found = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows:
                raise SystemExit(f"{values}: row {record['row']!r} is not in the configuration")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{values}: row {record['row']} has no value at {record['where']}") from None
            entry = found.setdefault(record["row"], {"corners": {}, "views": set(), "count": 0})
            entry["views"].add(record["netlist"])
            entry["count"] += 1
            corner = corner_of(record["where"], rows[record["row"]])
            low = "min" in rows[record["row"]] and "max" not in rows[record["row"]]
            best = entry["corners"].get(corner)
            if best is None or (value < best if low else value > best):
                entry["corners"][corner] = value

    lines = [f".. generated by tools/datasheet_table.py from spec/values.csv of the {arguments.run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 12 10 10 10 18", "",
             "   * - Parameter", "     - Limit", "     - tt", "     - slow_cold", "     - fast_hot", "     - Values, view"]
    for name, row in rows.items():
        if name not in found:
            continue
        entry = found[name]
        unit = row.get("unit", "")
        if "max" in row and "min" in row:
            limit = f"{row['min']} to {row['max']} {unit}"
        elif "max" in row:
            limit = f"at most {row['max']} {unit}"
        else:
            limit = f"at least {row['min']} {unit}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = [f"{entry['corners'][c]:.4g}" if c in entry["corners"] else "" for c in CORNERS]
        lines += [f"   * - {row['about'][0].upper()}{row['about'][1:]}", f"     - {limit.strip()}"]
        lines += [f"     - {cell}" for cell in cells]
        lines.append(f"     - {entry['count']}, {views(entry['views'], row)}")
    lines += model_parameters(Path(arguments.folder))
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"written {TARGET}")


if __name__ == "__main__":
    main()
