"""Print the variant's results table for the README.

Reads spec/table.md of a run of signoff/putrail_chop.toml and adds the bench of
each row, taken from the figure that the row judges in the configuration.

    python3 doc/variant_table.py build/signoff/putrail_chop/spec/table.md
"""

import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "putrail_chop.toml"


def benches_by_row(config):
    """Map each row's description to the bench whose figure it judges."""
    rows = tomllib.loads(config.read_text())["spec"]
    return {row["about"]: row["figure"].split(".")[0] for row in rows}


def with_benches(table, benches):
    """Return the table's lines with a Bench column, failing on a row the configuration lacks."""
    lines = [line for line in table.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"variant_table: no table in {len(lines)} lines")
    out = [lines[0] + " Bench |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in benches:
            raise SystemExit(f"variant_table: row '{about}' is not in {CONFIG.name}")
        out.append(f"{line} `{benches[about]}` |")
    return out


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    table = Path(sys.argv[1]).read_text()
    print("\n".join(with_benches(table, benches_by_row(CONFIG))))


if __name__ == "__main__":
    main()
