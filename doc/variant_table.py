"""Print the variant's results table for the README.

Reads spec/table.md of a run of signoff/putrail_chop.toml and adds a Source
column, as the README's main table has: the netlist that the row's status names
(schematic or extracted) and the bench of the figure that the row judges in the
configuration.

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


def with_sources(table, benches):
    """Return the table's lines with a Source column, failing on a row that the
    configuration lacks or whose status names no netlist."""
    lines = [line for line in table.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"variant_table: no table in {len(lines)} lines")
    out = [lines[0] + " Source |", lines[1] + "---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        about, status = cells[0], cells[-1]
        if about not in benches:
            raise SystemExit(f"variant_table: row '{about}' is not in {CONFIG.name}")
        if " on the " not in status:
            raise SystemExit(f"variant_table: status '{status}' of row '{about}' names no netlist")
        netlist = status.split(" on the ")[-1].removesuffix(" netlist")
        out.append(f"{line} {netlist}, bench `{benches[about]}` |")
    return out


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    table = Path(sys.argv[1]).read_text()
    print("\n".join(with_sources(table, benches_by_row(CONFIG))))


if __name__ == "__main__":
    main()
