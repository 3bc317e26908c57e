"""Model defaults from the model bench's logs."""

import re
import sys
from pathlib import Path

VA = Path(__file__).resolve().parent.parent / "model" / "putrail.va"
LINE = re.compile(r"putrail\.va mode=([01]): (.*)$")
DEFAULT = re.compile(r"`SLOW_OR_FAST\((\w+), ([^,]+), ([^)]+)\)")


def fitted(logs):
    """Parameters by mode from the bench's putrail.va lines."""
    values = {}
    for log in logs:
        for line in Path(log).read_text().splitlines():
            match = LINE.search(line)
            if match:
                values[int(match.group(1))] = dict(pair.split() for pair in match.group(2).split(", "))
    if set(values) != {0, 1}:
        raise SystemExit(f"defaults: need one log of each mode, found modes {sorted(values)}")
    return values


def main(logs):
    values = fitted(logs)

    # Rewrite each default from the fit at the same mode
    def replace(match):
        name = match.group(1)
        if name not in values[0] or name not in values[1]:
            raise SystemExit(f"defaults: {name} is missing from the logs")
        return f"`SLOW_OR_FAST({name}, {values[0][name]}, {values[1][name]})"

    VA.write_text(DEFAULT.sub(replace, VA.read_text()))
    print(f"defaults: {VA} rewritten from {', '.join(logs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
