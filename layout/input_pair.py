import kit

# FLOOR PLAN
# One pmos row of 26 fingers. Fingers pair up into units that share a drain,
# ordered ABBA ABBA ABBA, with a dummy finger at each end. A units (xm1) take
# their gates at the top, B units (xm2) at the bottom, and the Metal2 tracks
# mirror about the row's middle: inp and inn, d1 and d2.
FINGERS = 26
FINGER_LENGTH = 8.0
UNITS = "ABBAABBAABBA"
TAP_GAP = 0.8  # ntap activ to pmos activ, clear of the pmos pSD

# Metal2 track centres, y in um, and half heights
GATE_TRACK = 8.75
GATE_HALF = 0.2
DRAIN_TRACK = 6.0
TAIL_TRACK = 4.0
TRACK_HALF = 0.4

# Gate contacts over field
BAR_BOTTOM = 8.1
BAR_TOP = 8.48
CONT_BOTTOM = 8.25
PAD_BOTTOM = 8.2
PAD_TOP = 8.9


def mirror(y):
    return FINGER_LENGTH - y


def gate_unit(leaf, centre, top):
    """Poly bar over a unit's two fingers, two contacts, a Metal1 pad and vias to the gate track."""
    def span(low, high):
        return (low, high) if top else (mirror(high), mirror(low))

    low, high = span(BAR_BOTTOM, BAR_TOP)
    leaf.box("GatPoly", centre - 0.49, low, centre + 0.49, high)
    for offset in (-0.29, 0.29):
        low, high = span(CONT_BOTTOM, CONT_BOTTOM + 0.16)
        leaf.box("Cont", centre + offset - 0.08, low, centre + offset + 0.08, high)
        leaf.via("Metal1", "Metal2", centre + offset, GATE_TRACK if top else mirror(GATE_TRACK))
    low, high = span(PAD_BOTTOM, PAD_TOP)
    leaf.box("Metal1", centre - 0.42, low, centre + 0.42, high)


def dummy_tie(leaf, outer, poly_centre, top):
    """Dummy gate contacted at one end and tied in Metal1 to the outer tail strip.

    The tie stays off the inner strip, so the gate pads of the end units see no
    more tail metal than the others do.
    """
    def span(low, high):
        return (low, high) if top else (mirror(high), mirror(low))

    low, high = span(FINGER_LENGTH, BAR_TOP)
    leaf.box("GatPoly", poly_centre - 0.15, low, poly_centre + 0.15, high)
    low, high = span(CONT_BOTTOM, CONT_BOTTOM + 0.16)
    leaf.box("Cont", poly_centre - 0.08, low, poly_centre + 0.08, high)
    low, high = span(FINGER_LENGTH - 0.3, CONT_BOTTOM + 0.21)
    leaf.box("Metal1", outer - 0.08, low, outer + 0.08, high)
    low, high = span(PAD_BOTTOM, CONT_BOTTOM + 0.21)
    if poly_centre > outer:
        left, right = outer - 0.08, poly_centre + 0.13
    else:
        left, right = poly_centre - 0.13, outer + 0.08
    leaf.box("Metal1", left, low, right, high)


def draw():
    leaf = kit.Leaf("input_pair")

    # DEVICE ROW
    row = leaf.device("pmos", 0.0, 0.0, model="sg13_lv_pmos", w=f"{FINGERS * FINGER_LENGTH:g}u",
                      l="0.3u", ng=FINGERS)
    strips = sorted({round((box.left + box.right) / 2, 3) for box in leaf.shapes_of(row, "Metal1")})
    polys = sorted({round((box.left + box.right) / 2, 3) for box in leaf.shapes_of(row, "GatPoly")})
    assert len(strips) == FINGERS + 1 and len(polys) == FINGERS

    # STRIP NETS
    # Strip 0 and the odd strips are sources on the tail, the even ones between
    # are the drains of the units in order.
    nets = ["tail"] * (FINGERS + 1)
    for index, unit in enumerate(UNITS):
        nets[2 * index + 2] = "d1" if unit == "A" else "d2"

    # GATES
    for index, unit in enumerate(UNITS):
        gate_unit(leaf, strips[2 * index + 2], top=(unit == "A"))

    # DUMMIES
    for top in (True, False):
        dummy_tie(leaf, strips[0], polys[0], top)
        dummy_tie(leaf, strips[-1], polys[-1], top)

    # WELL TAPS
    left_tap = -TAP_GAP - 1.0
    right_tap = strips[-1] + 0.15 + TAP_GAP
    taps = []
    for x in (left_tap, right_tap):
        leaf.device("ntap1", x, 0.0, w="1u", l=f"{FINGER_LENGTH:g}u")
        taps.append(x + 0.5)
        leaf.via("Metal1", "Metal2", x + 0.5, TAIL_TRACK, columns=2, rows=2)
    leaf.box("NWell", left_tap - 0.24, -0.31, right_tap + 1.24, FINGER_LENGTH + 0.31)

    # DRAIN AND TAIL VIAS
    tracks = {"d1": DRAIN_TRACK, "d2": mirror(DRAIN_TRACK), "tail": TAIL_TRACK}
    for x, net in zip(strips, nets):
        leaf.via("Metal1", "Metal2", x, tracks[net], rows=2)

    # METAL2 TRACKS AND PINS
    # d1 and d2 run over the same span, and so do inp and inn, so both sides
    # of the pair carry the same wire.
    drain_left, drain_right = strips[2] - 0.3, strips[-3] + 0.3
    gate_left, gate_right = strips[2] - 0.42, strips[-3] + 0.42
    leaf.pin("d1", "Metal2", drain_left, DRAIN_TRACK - TRACK_HALF, drain_right, DRAIN_TRACK + TRACK_HALF)
    leaf.pin("d2", "Metal2", drain_left, mirror(DRAIN_TRACK) - TRACK_HALF, drain_right,
             mirror(DRAIN_TRACK) + TRACK_HALF)
    leaf.pin("tail", "Metal2", taps[0] - 0.3, TAIL_TRACK - TRACK_HALF, taps[1] + 0.3, TAIL_TRACK + TRACK_HALF)
    leaf.pin("inp", "Metal2", gate_left, GATE_TRACK - GATE_HALF, gate_right, GATE_TRACK + GATE_HALF)
    leaf.pin("inn", "Metal2", gate_left, mirror(GATE_TRACK) - GATE_HALF, gate_right,
             mirror(GATE_TRACK) + GATE_HALF)
    return leaf
