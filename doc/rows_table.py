"""Every row of a sign-off configuration at every corner, as a Markdown table.

Reads the rows and limits from the configuration and the files that it
includes, and the figures from spec/values.csv of the last `signoff run` of that
configuration, and prints the table. The datasheet's table of rows is this
script's output for signoff/scoria_buffer.toml (`make rows`).
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# Figures and benches that come from the Verilog-A model, the logic or a
# schematic reference. Every other bench of the configuration simulates the
# buffer, whose core is drawn.
FIGURE_VIEWS = {"logic.unknown_outputs": "RTL", "compare.improvement_db": "E and S"}
BENCH_VIEWS = {"model": "M and E", "logic": "M", "flow": "L"}


def specs(config: Path) -> list[dict]:
    """The [[spec]] rows of a configuration and of every file it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for included in data.get("include", []) if isinstance(data.get("include"), list) else (
            [data["include"]] if "include" in data else []):
        found += specs(Path(included))
    return found + data.get("spec", [])


def view(row: dict, drawn: bool) -> str:
    if row["figure"] in FIGURE_VIEWS:
        return FIGURE_VIEWS[row["figure"]]
    bench = row["figure"].split(".")[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    return "E" if drawn else "S"


def limit(row: dict) -> str:
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def main() -> int:
    config = Path(sys.argv[1] if len(sys.argv) > 1 else "signoff/scoria_buffer.toml")
    name = config.stem
    drawn = any("layout" in cell for cell in tomllib.loads(config.read_text()).get("cell", []))
    values_path = Path("build/signoff") / name / "spec" / "values.csv"
    if not values_path.is_file():
        raise SystemExit(f"rows: {values_path} is missing, run signoff first")
    with open(values_path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SystemExit(f"rows: {values_path} does not hold row, where, value, unit, netlist")

    # gather each row's figures by corner; mismatch samples keep their worst
    figures: dict[str, dict[str, list[float]]] = {}
    for record in records:
        corner = record["where"].split()[0].split("/")[0].rstrip(",")
        try:
            value = float(record["value"])
        except ValueError:
            raise SystemExit(f"rows: unreadable value '{record['value']}' of "
                             f"{record['row']}") from None
        figures.setdefault(record["row"], {}).setdefault(corner, []).append(value)

    print("| Row | Limit | View | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 3) + "|")
    for row in specs(config):
        found = figures.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            values = found.get(corner)
            if not values:
                cells.append("")
                continue
            worst = (max if "max" in row else min)(values)
            more = f", worst of {len(values)}" if len(values) > 1 else ""
            cells.append(f"{worst:.4g}{more}")
        if not any(cells):
            cells[0] = "not run"
        print(f"| {row['name']} | {limit(row)} | {view(row, drawn)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
