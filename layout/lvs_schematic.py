# Column schematic for LVS
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def strip(text):
    """Drop the wire-estimate capacitors, which the layout draws as wires, and point includes at cells/."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^Cw\S*\s", line):
            continue
        lines.append(re.sub(r"(?i)^(\.include\s+)(\S+)", lambda m: m[1] + str(ROOT / "cells" / m[2]), line))
    return "\n".join(lines) + "\n"


def main(argv):
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    text = strip(source.read_text())
    if text.count("\n") == source.read_text().count("\n"):
        print(f"lvs_schematic: no wire capacitors (Cw lines) in {source}", file=sys.stderr)
        return 1
    if re.search(r"(?im)^C\S*\s", text):
        print(f"lvs_schematic: a capacitor that is not a wire estimate is left in {source}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"lvs_schematic: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
