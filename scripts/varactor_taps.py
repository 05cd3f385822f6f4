"""Every varactor's well taps carry licon, in a GDS's top cell: varactor_taps.py GDS [COUNT]."""
import os
import sys

import klayout.db as db

# sky130 GDS layers
NWELL = (64, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)


class LayoutError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def varactors(path):
    """Per varactor channel (tap under poly in an n-well): its place in um and the contact count of each tap beside it."""
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    tap, poly, licon, nwell = (region(layout, top, layer) for layer in (TAP, POLY, LICON, NWELL))
    channels = tap & poly & nwell
    pieces = tap - poly
    found = []
    for channel in channels.each():
        beside = pieces.interacting(db.Region(channel).sized(1))
        counts = [licon.interacting(db.Region(piece)).count() for piece in beside.each()]
        centre = channel.bbox().center()
        found.append(((centre.x * layout.dbu, centre.y * layout.dbu), counts))
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: varactor_taps.py GDS [COUNT]", file=sys.stderr)
        return 2
    try:
        found = varactors(argv[1])
    except LayoutError as error:
        print(f"varactor taps: {error}", file=sys.stderr)
        return 1
    failures = []
    for (x, y), counts in found:
        if not counts:
            failures.append(f"varactor at ({x:.2f}, {y:.2f}) um has no tap")
        elif min(counts) == 0:
            failures.append(f"varactor at ({x:.2f}, {y:.2f}) um has a tap without licon")
    if not found:
        failures.append("no varactor found")
    if len(argv) == 3 and len(found) != int(argv[2]):
        failures.append(f"{len(found)} varactors found, {argv[2]} expected")
    print(f"varactors: {len(found)}, taps: {sum(len(counts) for _, counts in found)}, "
          f"licon on them: {sum(sum(counts) for _, counts in found)}")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
