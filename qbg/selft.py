"""Extracted core netlist with the schematic's junction model"""

import re
import sys

from qbg import MeasurementError

# An instance line of the kit's npn13G2, whatever the case Magic writes it in
NPN = re.compile(r"^X\S*(\s+\S+){4}\s+npn13g2\b", re.IGNORECASE)


def without_self_heating(text):
    """Return the netlist with selft=0 on every npn13G2 instance, and their count."""
    lines = text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        if line.startswith("+"):
            if index and NPN.match(lines[index - 1]):
                raise MeasurementError(f"line {index + 1}: an npn13G2 instance continues on a second line")
            continue
        if NPN.match(line):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise MeasurementError(f"line {index + 1}: selft is set already")
            lines[index] = line.rstrip() + " selft=0"
            count += 1
    if count == 0:
        raise MeasurementError("no npn13G2 instance in the netlist")
    return "\n".join(lines) + "\n", count


def main(arguments):
    if len(arguments) != 2:
        print("error: usage: python3 -m qbg.selft EXTRACTED OUTPUT", file=sys.stderr)
        return 1
    source, target = arguments
    try:
        with open(source, encoding="ascii") as handle:
            text, count = without_self_heating(handle.read())
    except (OSError, UnicodeDecodeError, MeasurementError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"wrote {target}: selft=0 on {count} npn13G2 instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
