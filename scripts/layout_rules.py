#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES
LU_B_DISTANCE = 20.0  # um
LU_B_STEP = 0.5  # um, the deck grows the ties in octagon steps of this size
WIDE_RULES = [  # name, layer, space, width, parallel run (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{n}.{rule}", f"Metal{n}", space, width, run)
    for n in range(2, 6)
    for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
OCTAGON_LIMIT = 1


class LayoutError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# LU.b
def lu_b(layout, top, activ):
    # Kit deck derivations
    digisub = flat(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-um(layout, 0.001))
    chip = db.Region(top.bbox())
    pwell = chip - flat(layout, top, PWELL_BLOCK) - flat(layout, top, NWELL) - digisub_gap
    psd = flat(layout, top, PSD)
    nactiv = activ - (psd + flat(layout, top, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    # Ties grown as in the deck
    reach = ptap
    steps = int(round(LU_B_DISTANCE / LU_B_STEP))
    for _ in range(steps):
        reach = reach.sized(um(layout, LU_B_STEP), OCTAGON_LIMIT)

    # The deck flags only N+ shapes that miss the grown ties entirely. Every part beyond them is
    # counted here instead, as the rule's text asks.
    far = (nact_fet - reach).merged()
    return [polygon.bbox() for polygon in far.each()]


# WIDE-METAL SPACING
def wide_spacing(layout, top, metals):
    found = []
    inductor = flat(layout, top, IND)
    for name, layer, space, width, run in WIDE_RULES:
        metal = metals[layer]
        if metal.is_empty():
            continue
        half = um(layout, width / 2)
        wide_source = metal - inductor if layer == "TopMetal2" else metal
        wide = wide_source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        limit = um(layout, space)
        projection = um(layout, run + 0.001)

        # The deck checks any line against a wide one. Its shielding hides the gap between two wide
        # lines, because every wide edge lies on a metal edge, so that gap is measured on its own.
        pairs = list(metal.separation_check(wide, limit, min_projection=projection).each())
        pairs += list(wide.space_check(limit, min_projection=projection).each())

        seen = set()
        for pair in pairs:
            key = str(pair.bbox())
            if key not in seen:
                seen.add(key)
                found.append((name, layer, space, pair))
    return found


def measure(path):
    layout, top = load(path)
    activ = flat(layout, top, ACTIV)
    metals = {layer: flat(layout, top, spec) for layer, spec in METALS.items()}
    if activ.is_empty():
        raise LayoutError(f"{path}: no Activ {ACTIV[0]}/{ACTIV[1]} shapes")
    if all(metal.is_empty() for metal in metals.values()):
        raise LayoutError(f"{path}: none of the metal layers {', '.join(METALS)}")

    name = os.path.basename(path)
    dbu = layout.dbu
    lu_regions = lu_b(layout, top, activ)
    for box in lu_regions:
        center = box.center()
        print(f"LU.b Activ N+ {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
              f"more than {LU_B_DISTANCE:g} um from a ptap at "
              f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um in {name}", file=sys.stderr)

    spacings = wide_spacing(layout, top, metals)
    for rule, layer, space, pair in spacings:
        center = pair.bbox().center()
        print(f"{rule} {layer} space {pair.distance() * dbu:.3f} um < {space:g} um at "
              f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um in {name}", file=sys.stderr)
    return len(lu_regions), len(spacings)


def netlist_cells(path):
    try:
        with open(path) as stream:
            return {line.split()[1].lower() for line in stream
                    if line.lower().startswith(".subckt") and len(line.split()) > 1}
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")


def main():
    arguments = sys.argv[1:]
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            sys.exit("usage: layout_rules.py [--netlist SPICE] GDS [GDS ...]")
        netlist, arguments = arguments[1], arguments[2:]
    if not arguments:
        sys.exit("usage: layout_rules.py [--netlist SPICE] GDS [GDS ...]")

    lu_total = 0
    spacing_total = 0
    try:
        # Under signoff the netlist is the extraction being signed off, so each GDS measured
        # here must be a cell that it defines.
        cells = netlist_cells(netlist) if netlist else None
        for path in arguments:
            if cells is not None:
                layout, top = load(path)
                if top.name.lower() not in cells:
                    raise LayoutError(f"{path}: top cell {top.name} is not in {netlist}")
            lu_count, spacing_count = measure(path)
            lu_total += lu_count
            spacing_total += spacing_count
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

    print(f"lu_b_violations = {lu_total}")
    print(f"wide_metal_spacing_violations = {spacing_total}")


if __name__ == "__main__":
    main()
