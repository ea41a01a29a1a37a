"""Area estimate of the blocks that are not drawn"""

import re
import sys
from pathlib import Path

from qbg import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("qbg_opamp", "qbg_startup", "qbg_trim", "qbg_buffer", "qbg_pdctl")

# Drawn area over summed device area, an assumed allowance for wells, spacing and wiring
WIRING_FACTOR = 3.0
# Diffusion and gate overhang added to each MOS side, um
MOS_MARGIN = 0.6
SIZE = re.compile(r"\b([wl])=([\d.]+)(u?)\b")
UNIT = {"": 1e6, "u": 1.0}


def device_area(line):
    """Drawn area of one device card in um2, or None for a card that is no kit device."""
    words = line.split()
    kinds = [word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd",
                                                "cap_cmim")]
    if not kinds:
        return None
    size = {key: float(value) * UNIT[unit] for key, value, unit in SIZE.findall(line)}
    if set(size) != {"w", "l"}:
        raise MeasurementError(f"no w and l in {line!r}")
    if kinds[0].startswith("sg13_lv"):
        return (size["w"] + MOS_MARGIN) * (size["l"] + MOS_MARGIN)
    return size["w"] * size["l"]


def block_area(path):
    """Summed device area of a subcircuit file, um2, and its device count."""
    total, count = 0.0, 0
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            area = device_area(line)
            if area is not None:
                total += area
                count += 1
    if count == 0:
        raise MeasurementError(f"{path}: no kit devices")
    return total, count


def main():
    print(f"Estimate from the devices of the schematics: summed device area times {WIRING_FACTOR:g}, "
          "MOS with 0.6 um added to W and L; not a drawn figure")
    grand = 0.0
    for block in BLOCKS:
        devices, count = block_area(ROOT / "cells" / f"{block}.spice")
        estimate = WIRING_FACTOR * devices
        grand += estimate
        print(f"{block:12s} {count:3d} devices  {devices:9.0f} um2 of devices  {estimate:9.0f} um2 estimated")
    print(f"undrawn_um2 = {grand:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
