"""Area estimate of the cells that are not drawn, scaled from the drawn first integrator.

python3 -m nanotest.area DRAWN_UM2 NETLIST_FOLDER

Each device's footprint is its gate, capacitor or resistor body with the kit's spacing
around it. The drawn integrator1 (ota and switches1) gives the ratio of layout area to
footprint, which scales the other cells.
"""

import re
import sys
from pathlib import Path

DRAWN_CELLS = ("ota", "switches1")
OTHER_CELLS = ("bias", "comparator", "clockgen", "switches2")


DEVICE = re.compile(r"^X\S+\s.*?\s(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"\b(W|L|nf|mult|m)\s*=\s*([0-9.]+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def footprint(model, values):
    """Device area with its spacing, um^2."""
    width, length = values.get("w"), values.get("l")
    if width is None or length is None:
        raise NetlistError(f"{model} has no W or L")
    count = values.get("mult", 1) * values.get("m", 1)
    if "cap_mim" in model:
        return count * (width + 1.0) * (length + 1.0)
    if "res_" in model:
        return count * (width + 0.8) * (length + 1.0)
    if "fet" in model:
        fingers = max(values.get("nf", 1), 1)
        return count * (width / fingers + 0.8) * (fingers * (length + 0.5) + 0.6)
    raise NetlistError(f"no footprint rule for {model}")


def cell_footprint(path):
    total, devices = 0.0, 0
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = {key.lower(): float(number) for key, number in VALUE.findall(match.group(2))}
        total += footprint(match.group(1).lower(), values)
        devices += 1
    if devices == 0:
        raise NetlistError(f"{path} holds no kit device")
    return total


def estimate(drawn_um2, folder):
    folder = Path(folder)
    footprints = {cell: cell_footprint(folder / f"{cell}.spice") for cell in DRAWN_CELLS + OTHER_CELLS}
    ratio = drawn_um2 / sum(footprints[cell] for cell in DRAWN_CELLS)
    areas = {cell: ratio * footprints[cell] for cell in OTHER_CELLS}

    # the second integrator's OTA is the same cell as the first's
    areas["ota2"] = ratio * footprints["ota"]
    return ratio, areas


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        ratio, areas = estimate(float(argv[0]), argv[1])
    except (NetlistError, OSError, ValueError) as failure:
        print(f"area: {failure}", file=sys.stderr)
        return 1
    print(f"layout_over_footprint = {ratio:.3g}")
    for cell, area in areas.items():
        print(f"{cell}_um2 = {area:.0f}")
    print(f"undrawn_um2 = {sum(areas.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
