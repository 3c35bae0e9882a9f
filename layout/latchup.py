"""Latch-up reach of a drawn block: every part of a diffusion near its tie.

The kit's rules LU.a and LU.b ask that any portion of P+Activ inside NWell
lie within 20 um of an nSD-NWell tie, and any portion of N+Activ inside PWell
within 20 um of a pSD-PWell tie. The kit's main KLayout deck, which the
sign-off runs, checks LU.b only per diffusion: it flags an N+ diffusion that no
part of reaches a tie, so a wide device whose edge lies near its ring passes
there however far its middle lies. Its extra rules check LU.a part by part
inside the well; this script measures both rules in the same way.

Here each tie is grown by a 64-sided polygon inscribed in a circle of radius
r, and what it covers is taken away from the diffusion; what is left lies more
than r from every tie, or up to 0.12 % of r less, so the figure errs high.
The farthest reach is found by bisection to 10 nm. Layers as in the kit's
deck: Activ 1/0, nSD block 7/21, pSD 14/0, NWell 31/0; PWell is all that is
not NWell.

usage: python latchup.py GDS CELL
exit 0: both rules met; 1: a part lies over 20 um from its tie; 2: no
diffusion, no such file or no such cell, which is not a pass.
"""

import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
SIDES = 64


def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def uncovered(diffusion, ties, radius_dbu):
    """the parts of diffusion more than radius_dbu from every tie"""
    if ties.is_empty():
        return diffusion.dup()
    reach = ties.decompose_trapezoids_to_region().minkowski_sum(circle(radius_dbu)).merged()
    return diffusion - reach


def farthest(diffusion, ties, dbu):
    """distance in um of the part of diffusion farthest from every tie"""
    if ties.is_empty():
        return math.inf
    low, high = 0, round(10.0 / dbu)
    while not uncovered(diffusion, ties, high).is_empty():
        low, high = high, 2 * high
    step = round(0.01 / dbu)
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(diffusion, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def main(argv):
    if len(argv) != 3:
        print("usage: python latchup.py GDS CELL")
        return 2
    gds, name = argv[1], argv[2]
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        print(f"latchup: no cell {name} in {gds}")
        return 2
    cell = layout.cell(name)
    dbu = layout.dbu

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, nsd_block, psd, nwell = layer(1), layer(7, 21), layer(14), layer(31)
    pwell = db.Region(cell.bbox().enlarged(round(100.0 / dbu))) - nwell
    pactiv = activ & psd
    nactiv = activ - (psd + nsd_block)
    rules = [
        ("LU.a", "P+Activ inside NWell", "an nSD-NWell tie", pactiv & nwell, nactiv & nwell),
        ("LU.b", "N+Activ inside PWell", "a pSD-PWell tie", nactiv & pwell, pactiv & pwell),
    ]
    status = 0
    for rule, what, tie, diffusion, ties in rules:
        if diffusion.is_empty():
            print(f"{name} {rule}: no {what} drawn, nothing to measure")
            status = max(status, 2)
            continue
        distance = farthest(diffusion, ties, dbu)
        far = uncovered(diffusion, ties, round(LIMIT_UM / dbu))
        verdict = "met" if far.is_empty() else "MISSED"
        print(f"{name} {rule}: the farthest part of {what} lies {distance:.2f} um "
              f"from {tie}, limit {LIMIT_UM:.1f} um: {verdict}")
        for part in far.each():
            box = part.bbox()
            print(f"  over {LIMIT_UM:.1f} um: {box.width() * dbu:.2f} x {box.height() * dbu:.2f} um "
                  f"about ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
        if not far.is_empty():
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
