"""Results table of the modulator bench from its `signoff sim` out folder.

Usage: python3 tools/sim_table.py OUT_FOLDER
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/skodel.limits.toml", "signoff/skodel.toml"]
BENCH = "modulator"

# figures without a row take their unit from the end of their name
SUFFIX_UNITS = {"v": "V", "mv": "mV", "us": "us", "ns": "ns", "mw": "mW", "db": "dB",
                "dbc": "dBc", "deg": "deg", "s": "s"}

# a figure line of the deck's echo or of the post step; ngspice pads a meas result and puts
# two spaces after its =, so the bench's intermediate measures do not match
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def entries(key, configs=CONFIGS):
    tables = []
    for name in configs:
        with open(ROOT / name, "rb") as f:
            tables += tomllib.load(f).get(key, [])
    return tables


def read_values(path):
    """(row, where, value, unit) of every line of spec/values.csv."""
    try:
        with open(path, newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as e:
        raise TableError(f"cannot read {path}: {e.strerror}")
    if not records:
        raise TableError(f"{path} holds no values")
    values = []
    for n, rec in enumerate(records, 2):
        try:
            row, where, text, unit = rec["row"], rec["where"], rec["value"], rec["unit"]
            value = float(text)
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}, line {n}, is garbled: {rec}")
        if not row or not where or not math.isfinite(value):
            raise TableError(f"{path}, line {n}, is garbled: {rec}")
        values.append((row, where, value, unit))
    return values


def read_figures(path):
    """Figure name to printed text, in the order printed."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise TableError(f"cannot read {path}: {e.strerror}")
    figures = {}
    for line in lines:
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = match[2]
    return figures


def run_folder(out, bench, where):
    # signoff names a run's folder after its point with every other character made _
    return out / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def bounds(spec):
    words = []
    if "min" in spec:
        words.append(f"min {spec['min']}")
    if "max" in spec:
        words.append(f"max {spec['max']}")
    text = ", ".join(words)
    return f"{text} (stretch)" if spec.get("stretch") else text


def within(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def netlists(cells):
    """(cell, netlist, how) for each cell of the configuration."""
    rows = []
    for cell in cells:
        if "extracted" in cell:
            rows.append((cell["name"], cell["extracted"], "extracted from its layout"))
        else:
            rows.append((cell["name"], ", ".join(cell["schematic"]), "schematic"))
    return rows


def build(out, bench, specs, cells):
    """Lines of the results table of bench's runs in out."""
    values = read_values(out / "spec" / "values.csv")
    specs = {spec["name"]: spec for spec in specs if spec["figure"].startswith(bench + ".")}
    points = list(dict.fromkeys(where for row, where, _, _ in values if row in specs))
    if not points:
        raise TableError(f"{out / 'spec' / 'values.csv'} has no row of bench {bench}")

    printed = {}
    for where in points:
        folder = run_folder(out, bench, where)
        deck = read_figures(folder / "run.log")
        post = read_figures(folder / "post.log") if (folder / "post.log").exists() else {}
        if not deck and not post:
            raise TableError(f"{folder} holds no figure that {bench} printed")
        for name, text in deck.items():
            printed.setdefault(name, ("deck", {}))[1][where] = text
        for name, text in post.items():
            printed.setdefault(name, ("post", {}))[1][where] = text

    extracted = [name for name, _, how in netlists(cells) if how != "schematic"]
    circuit = (f"{', '.join(extracted)} extracted, rest schematic" if extracted
               else "schematic")
    source = {"deck": circuit, "post": "model, with block runs of the same cells"}

    table = [["Figure", *points, "Unit", "Limit", "Status", "Netlist"]]
    for name, (kind, texts) in printed.items():
        rows = [spec for spec in specs.values() if spec["figure"] == f"{bench}.{name}"]
        unit = next((spec.get("unit", "") for spec in rows), None)
        if unit is None:
            unit = SUFFIX_UNITS.get(name.rsplit("_", 1)[-1], "") if "_" in name else ""
        limit = "; ".join(dict.fromkeys(bounds(spec) for spec in rows))
        judged = [within(spec, value) for row, _, value, _ in values if row in specs
                  for spec in rows if spec["name"] == row and not spec.get("stretch")]
        status = "" if not judged else "met" if all(judged) else "missed"
        table.append([name, *(texts.get(where, "none") for where in points), unit, limit,
                      status, source[kind]])

    widths = [max(len(line[i]) for line in table) for i in range(len(table[0]))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in table]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")

    lines += ["", "| Cell | Netlist |", "|---|---|"]
    lines += [f"| {name} | {path} ({how}) |" for name, path, how in netlists(cells)]
    lines += ["", f"Full table: {out / 'spec' / 'table.md'} and {out / 'spec' / 'values.csv'}"]
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        lines = build(out, BENCH, entries("spec"), entries("cell"))
    except TableError as e:
        print(f"sim_table.py: {e}", file=sys.stderr)
        return 1
    print(f"Results of the {BENCH} bench (signoff sim, not a sign-off)")
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
