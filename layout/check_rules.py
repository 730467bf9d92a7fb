# Latch-up and wide-metal rule check

import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
TIE_REACH = 20.0

# (rule, layer, width above, run above, least space), all in um
WIDE_METAL = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    rule for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for rule in ((f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
                 (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if not tops:
        raise ValueError("no top cell")
    return layout, tops


def region(layout, tops, pair):
    found = db.Region()
    index = layout.find_layer(*pair)
    if index is not None:
        for top in tops:
            found.insert(db.Region(top.begin_shapes_rec(index)))
    return found.merged()


def farthest_from_ties(n_plus, ties, step):
    """Smallest growth of the ties, to within step, that covers every N+ area."""
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    low, high = 0, step
    while not (n_plus - ties.sized(high)).is_empty():
        low, high = high, high * 2
        if high > 10_000 * step:
            return float("inf")
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, tops):
    dbu = layout.dbu
    activ, psd, wells = (region(layout, tops, pair) for pair in (ACTIV, PSD, NWELL))
    n_plus = activ - psd - region(layout, tops, NSD_BLOCK) - wells
    ties = (activ & psd) - wells

    # Grow the ties in 10 nm steps; the corners of each grown tie are cut at 45 degrees.
    reach = farthest_from_ties(n_plus, ties, round(0.01 / dbu))
    worst = reach * dbu if reach != float("inf") else reach
    distance = f"{worst:.2f} um from a tie" if worst != float("inf") else "out of reach of any tie"
    print(f"LU.b: {n_plus.count()} N+ areas outside a well, {ties.count()} substrate ties, "
          f"farthest N+ point {distance} (limit {TIE_REACH:.0f} um)")
    if worst <= TIE_REACH:
        return 0
    uncovered = n_plus - ties.sized(round(TIE_REACH / dbu))
    for polygon in uncovered.each():
        spot = polygon.bbox().to_dtype(dbu).center()
        print(f"LU.b violated: N+ at ({spot.x:.2f}, {spot.y:.2f}) is more than {TIE_REACH:.0f} um from a substrate tie")
    return max(uncovered.count(), 1)


def check_wide_metal(layout, tops):
    dbu = layout.dbu
    failures = 0
    for rule, name, pair, width, run, space in WIDE_METAL:
        metal = region(layout, tops, pair)
        half = round(width / dbu) // 2 + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            print(f"{rule}: no {name} wider than {width} um")
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1)
        found = []
        for edge_pair in pairs.each():
            sides = db.Edges([edge_pair.first, edge_pair.second])
            if not (sides & wide_edges).is_empty():
                found.append(edge_pair)
        print(f"{rule}: {wide.count()} {name} areas wider than {width} um, "
              f"{len(found)} spaces under {space} um beside them over a run above {run} um")
        for edge_pair in found:
            spot = edge_pair.bbox().to_dtype(dbu).center()
            gap = edge_pair.distance() * dbu
            print(f"{rule} violated: {name} space {gap:.3f} um at ({spot.x:.2f}, {spot.y:.2f})")
        failures += len(found)
    return failures


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_rules.py LAYOUT.gds")
        return 2
    path = arguments[0]
    try:
        layout, tops = load(path)
    except Exception as error:  # noqa: BLE001  (any read failure fails the check)
        print(f"cannot read {path}: {error}")
        return 2

    print(f"checking {path}, top cell {', '.join(top.name for top in tops)}")
    failures = check_latchup(layout, tops) + check_wide_metal(layout, tops)
    print(f"{failures} violations" if failures else "no violation")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
