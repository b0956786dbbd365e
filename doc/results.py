"""README results table"""

import re
import sys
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


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 doc/results.py TABLE.md 'RUN DESCRIPTION'")
    table, run = argv[1], argv[2]
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("error: README.md has no results table markers")

    # Replace what lies between the markers
    block = "\n".join([BEGIN, "", f"Run: {run}.", ""] + rows(table) + ["", END])
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    readme.write_text(text)
    print(f"README.md: results table from {table}")


if __name__ == "__main__":
    main(sys.argv)
