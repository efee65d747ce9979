# ------------------------------------------------------------------
# characteristics.py: datasheet table from a sign-off run
# ------------------------------------------------------------------

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]

# netlist behind each bench's figures
SOURCES = {
    "line":         "schematic",
    "line_steps":   "schematic",
    "line_carries": "schematic",
    "register":     "schematic",
    "ripple":       "schematic",
    "detector":     "extracted",
    "model":        "model, extracted detector",
    "loop":         "schematic, extracted detector",
    "mismatch":     "schematic legs, extracted detector",
    "search":       "schematic, extracted detector",
    "noise":        "schematic, estimate",
    "power":        "schematic, extracted detector, routed controller",
    "logic":        "RTL",
    "flow":         "routed controller",
}


class Garbled(Exception):
    pass


def rows_of(config_path):
    """Rows of a configuration and of every file that it includes."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = []
    include = config.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        rows += rows_of(path)
    rows += config.get("spec", [])
    return rows


def values_of(csv_path):
    """Figures of a run as {row: {where: value}}."""
    values = {}
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise Garbled(f"{csv_path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise Garbled(f"{csv_path}: {record['row']} at {record['where']} is not a number")
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    return values


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {low:g}{unit}"
        if low == -high:
            return f"within ±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise Garbled(f"row {row['name']} has no limit")


def met(row, value):
    if row.get("min") is not None and value < row["min"]:
        return False
    if row.get("max") is not None and value > row["max"]:
        return False
    return True


def cells(row, found):
    """Figure text for each corner, and whether every figure is met."""
    texts = {corner: "" for corner in CORNERS}
    if not found:
        return texts, None
    verdict = True
    for where, numbers in found.items():
        corner = where.split(",")[0].strip()
        if corner not in texts:
            raise Garbled(f"row {row['name']} has a figure at an unknown corner {where}")
        if len(numbers) == 2:
            # a statistic prints its two bounds
            text = f"{min(numbers):.4g} to {max(numbers):.4g}"
        elif len(numbers) == 1:
            text = f"{numbers[0]:.4g}"
        else:
            raise Garbled(f"row {row['name']} has {len(numbers)} figures at {where}")
        texts[corner] = text
        verdict = verdict and all(met(row, number) for number in numbers)
    return texts, verdict


def run_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise Garbled("the commit of the run can't be read from git")
    return f"the working tree after commit {commit}" if dirty else f"commit {commit}"


def table(configurations):
    lines = []
    for config_path, csv_path in configurations:
        values = values_of(csv_path)
        for row in rows_of(config_path):
            bench = row["figure"].split(".")[0]
            if bench not in SOURCES:
                raise Garbled(f"row {row['name']} comes from an unknown bench {bench}")
            texts, verdict = cells(row, values.get(row["name"], {}))
            status = {True: "met", False: "not met", None: "not measured"}[verdict]
            # a sampled row runs at tt alone
            expected = row.get("corners") or (CORNERS[:1] if row.get("samples") else CORNERS)
            missing = [corner for corner in expected if not texts[corner]]
            if verdict is not None and missing:
                status = f"{status}, not measured at {', '.join(missing)}"
            if row.get("stretch"):
                status += " (stretch)"
            lines.append([row["name"], row["about"], limit_text(row)]
                         + [texts[corner] for corner in CORNERS]
                         + [bench, SOURCES[bench], status])
    return lines


def markdown(lines, run):
    """The README's table: limit, figure at each corner and netlist."""
    print(f"Written by `scripts/characteristics.py --markdown` from the sign-off run of {run}.")
    print()
    header = ["row", "limit"] + CORNERS + ["netlist", "status"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for line in lines:
        cells = [line[0], line[2]] + line[3:6] + [line[7], line[8]]
        print("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")


def main(arguments):
    style = "rst"
    if arguments[:1] == ["--markdown"]:
        style = "markdown"
        arguments = arguments[1:]
    if len(arguments) % 2 or not arguments:
        raise Garbled("usage: characteristics.py [--markdown] CONFIG VALUES_CSV [CONFIG VALUES_CSV ...]")
    pairs = list(zip(arguments[0::2], arguments[1::2]))
    for config_path, csv_path in pairs:
        for path in (config_path, csv_path):
            if not Path(path).is_file():
                raise Garbled(f"{path} is missing")
    lines = table(pairs)

    run = run_name()
    if style == "markdown":
        markdown(lines, run)
        return
    print(".. Written by scripts/characteristics.py (make plots). Do not edit.")
    print()
    print(f"Every figure in the table below comes from the sign-off run of {run}.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["row", "description", "limit"] + CORNERS + ["bench", "netlist", "status"]
    for line in [header] + lines:
        print(f"   * - {line[0]}")
        for cell in line[1:]:
            print(f"     - {cell}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Garbled as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)
