"""README results table"""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results.py -->"
END = "<!-- end of results table -->"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def rows(table_path):
    # Read the table that signoff wrote for the run
    lines = Path(table_path).read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        sys.exit(f"error: {table_path} does not start with signoff's results header")
    body = [line for line in lines[2:] if line.startswith("|")]
    if not body:
        sys.exit(f"error: {table_path} holds no rows")
    return lines[:2] + body


def specs():
    # Collect every row of the project configuration and its limits file
    entries = []
    for path in ("signoff/carrierrail.limits.toml", "signoff/carrierrail.toml"):
        entries += tomllib.loads(Path(path).read_text()).get("spec", [])
    return {entry["name"]: entry for entry in entries}


def characteristics(values_path):
    # Give each row's least, typical and greatest value over corners and samples
    with open(values_path, newline="") as handle:
        records = [record for record in csv.DictReader(handle) if record["row"] != "row"]
    if not records:
        sys.exit(f"error: {values_path} holds no values")
    rows, order = {}, []
    for record in records:
        try:
            value = float(record["value"])
        except ValueError:
            sys.exit(f"error: {values_path}: unreadable value {record['value']!r} in row {record['row']}")
        if record["row"] not in rows:
            order.append(record["row"])
        rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    known = specs()
    lines = ["| Parameter | Least | Typical | Greatest | Unit | Limit | Taken at |", "|---|---|---|---|---|---|---|"]
    for name in order:
        entry = known.get(name, {})
        found = rows[name]
        values = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where.split()[0] == "tt" and "sample" not in where]
        statistic = entry.get("statistic")
        if statistic:
            where = f"{found[0][0]}"
        elif any("sample" in where for where, _, _ in found):
            where = f"{len(found)} mismatch samples"
        else:
            where = ", ".join(sorted({where.split()[0] for where, _, _ in found}))
        limit = " to ".join(str(entry[key]) for key in ("min", "max") if key in entry)
        if "min" in entry and "max" not in entry:
            limit = f"at least {entry['min']}"
        elif "max" in entry and "min" not in entry:
            limit = f"at most {entry['max']}"
        if entry.get("stretch"):
            limit += " (stretch)"
        typical_text = f"{statistics.median(typical):.4g}" if typical and not statistic else ""
        lines.append(f"| {entry.get('about', name)} | {min(values):.4g} | {typical_text} | {max(values):.4g} "
                     f"| {found[0][2]} | {limit} | {where} |")
    return lines


def replace_block(path, lines, run):
    # Replace what lies between the markers
    document = Path(path)
    text = document.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"error: {path} has no results table markers")
    block = "\n".join([BEGIN, "", f"Run: {run}.", ""] + lines + ["", END])
    document.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    print(f"{path}: table written")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 doc/results.py SPEC_FOLDER 'RUN DESCRIPTION'")
    folder, run = Path(argv[1]), argv[2]
    replace_block("README.md", rows(folder / "table.md"), run)
    replace_block("doc/datasheet.md", characteristics(folder / "values.csv"), run)


if __name__ == "__main__":
    main(sys.argv)
