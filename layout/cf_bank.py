import pya

from kit import Leaf

# GRID
# Column and row origins of the MIM units. The middle row gap carries IIN
# between two grounded TopMetal1 shields, the gaps next to C1 carry one
# shield each, and the outer gaps face the dummies.
SIZE = 18.2
GAPS_X = [3.0, 5.0, 5.0, 5.0, 3.0]
GAPS_Y = [3.0, 5.0, 12.0, 5.0, 3.0]
C1_UNITS = [(2, 2), (3, 3)]  # (column, row)
INSET = 0.28  # top plate inside the MIM edge
BOTTOM = 0.6  # bottom plate beyond the MIM edge
TM1_SPACE = 1.64
TM1_SHIELD = 1.64
IIN_WIDTH = 2.0
MARGIN = 7.2  # vss Metal5 beyond the MIM array
RING = (6.0, 7.0)  # guard ring, inner and outer offset from the MIM array


def origins(gaps):
    places = [0.0]
    for gap in gaps:
        places.append(places[-1] + SIZE + gap)
    return places


COLUMNS = origins(GAPS_X)
ROWS = origins(GAPS_Y)
WIDTH = COLUMNS[-1] + SIZE
HEIGHT = ROWS[-1] + SIZE


def region(x1, y1, x2, y2):
    return pya.Region(pya.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                              round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))


def plate(column, row):
    """Top plate box of one unit."""
    x, y = COLUMNS[column], ROWS[row]
    return (x + INSET, y + INSET, x + SIZE - INSET, y + SIZE - INSET)


def gap_middle(places, index):
    """Middle of the gap after unit index."""
    return places[index] + SIZE + (places[index + 1] - places[index] - SIZE) / 2


def top_vias(leaf, x, y, columns=2, rows=2):
    """TopVia1 array centred at (x, y), for a TopMetal1 shape over vss Metal5."""
    pitch = 0.84
    for i in range(columns):
        for j in range(rows):
            cx = x + (i - (columns - 1) / 2) * pitch
            cy = y + (j - (rows - 1) / 2) * pitch
            leaf.box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def stripes(leaf, instance):
    return sorted(leaf.shapes_of(instance, "Metal1"), key=lambda box: box.left)


def gate_strap(leaf, instance, above):
    """Poly across every finger beyond the channel ends, with contacts up to Metal1; returns its Metal1 centre."""
    gates = sorted(leaf.shapes_of(instance, "GatPoly"), key=lambda box: box.left)
    left, right = gates[0].left, gates[-1].right
    active = leaf.shapes_of(instance, "Activ")
    top = max(box.top for box in active)
    bottom = min(box.bottom for box in active)
    if above:
        y1, y2 = top + 0.1, top + 0.6
    else:
        y1, y2 = bottom - 0.6, bottom - 0.1
    leaf.box("GatPoly", left, y1, max(right, left + 0.64), y2)
    middle = (left + max(right, left + 0.64)) / 2
    contact_y = y2 - 0.25 if above else y1 + 0.25
    columns = max(2, min(8, int((right - left) / 0.4)))
    leaf.via("GatPoly", "Metal1", middle, contact_y, columns, 1)
    return middle, contact_y


def via1(leaf, x, y, rows=2):
    """Metal1 to Metal2 on a 0.16 um stripe, which widens to hold the cut."""
    pitch = 0.41
    for j in range(rows):
        cy = y + (j - (rows - 1) / 2) * pitch
        leaf.box("Via1", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
    half = (rows - 1) / 2 * pitch + 0.095 + 0.05
    leaf.box("Metal1", x - 0.145, y - half, x + 0.145, y + half)
    leaf.box("Metal2", x - 0.145, y - half, x + 0.145, y + half)


def draw():
    leaf = Leaf("cf_bank")

    # UNITS
    # 16 units in the inner 4 x 4, C1 on the centre diagonal, dummies around.
    kinds = {}
    for column in range(6):
        for row in range(6):
            inner = 1 <= column <= 4 and 1 <= row <= 4
            kinds[column, row] = ("c1" if (column, row) in C1_UNITS else "c7") if inner else "dummy"
            leaf.device("cmim", COLUMNS[column], ROWS[row], w="18.2u", l="18.2u")

    # VOUT BOTTOM PLATES
    # Each used unit reaches the Metal4 mesh through a tab at its outer
    # corner, since Via4 must keep away from the MIM. The tabs of C1 sit
    # under the shield corners, away from the IIN spine.
    x_lines = [gap_middle(COLUMNS, index) for index in (0, 1, 3, 4)]
    y_bottom, y_top = gap_middle(ROWS, 0), gap_middle(ROWS, 4)
    vout_m5 = pya.Region()
    for (column, row), kind in kinds.items():
        if kind == "dummy":
            continue
        x, y = COLUMNS[column], ROWS[row]
        vout_m5 |= region(x - BOTTOM, y - BOTTOM, x + SIZE + BOTTOM, y + SIZE + BOTTOM)
        left, low = column <= 2, row <= 2
        corner_x = x if left else x + SIZE
        corner_y = y if low else y + SIZE
        tab_x = gap_middle(COLUMNS, column - 1) if left else gap_middle(COLUMNS, column)
        tab_y = gap_middle(ROWS, row - 1) if low else gap_middle(ROWS, row)
        vout_m5 |= region(tab_x - 0.5 if left else tab_x + 0.5, tab_y - 0.5 if low else tab_y + 0.5,
                          corner_x + (0.5 if left else -0.5), corner_y + (0.5 if low else -0.5))
        leaf.via("Metal4", "Metal5", tab_x, tab_y, 2, 2)
    leaf.region("Metal5", vout_m5.merged())

    # VOUT MESH
    for x in x_lines:
        leaf.box("Metal4", x - 0.5, y_bottom - 0.5, x + 0.5, y_top + 0.5)
    leaf.box("Metal4", -12.0, y_bottom - 0.5, x_lines[-1] + 0.5, y_bottom + 0.5)
    leaf.box("Metal4", x_lines[0] - 0.5, y_top - 0.5, x_lines[-1] + 0.5, y_top + 0.5)
    leaf.pin("vout", "Metal4", -12.0, y_bottom - 0.5, -10.0, y_bottom + 0.5)

    # VSS METAL5
    # Everything in the array that is not VOUT is vss Metal5, so IIN's
    # fringe ends on ground, and the dummies join it.
    spine_y = gap_middle(ROWS, 2)
    vss_m5 = region(-MARGIN, -MARGIN, WIDTH + MARGIN, HEIGHT + MARGIN)
    vss_m5 |= region(-12.5, spine_y - 5.0, 0, spine_y + 5.0)
    vss_m5 |= region(WIDTH, spine_y - 5.0, WIDTH + 8.6, spine_y + 5.0)
    vss_m5 -= vout_m5.sized(600)
    vss_m5 = vss_m5.sized(-100).sized(100)
    # Strips closed in by two tabs would float: they are left out.
    frame = region(-MARGIN, -MARGIN, WIDTH + MARGIN, HEIGHT + MARGIN) - region(-1.0, -1.0, WIDTH + 1.0, HEIGHT + 1.0)
    leaf.region("Metal5", vss_m5.merged().interacting(frame))

    # IIN SPINE
    # IIN runs along the middle row gap from its pin in the west to the
    # T-switch in the east, with a vss shield on each side.
    spine_low = ROWS[2] + SIZE - INSET + TM1_SPACE
    shield_low = (spine_low, spine_low + TM1_SHIELD)
    iin_y = (shield_low[1] + 2.0, shield_low[1] + 2.0 + IIN_WIDTH)
    shield_high = (iin_y[1] + 2.0, iin_y[1] + 2.0 + TM1_SHIELD)
    assert shield_high[1] + TM1_SPACE <= ROWS[3] + INSET + 1e-6
    west, east = -12.0, WIDTH + 11.0
    leaf.box("TopMetal1", west, iin_y[0], east, iin_y[1])
    leaf.pin("iin", "TopMetal1", west, iin_y[0], west + 2.0, iin_y[1])

    c1a, c1b = (plate(*unit) for unit in C1_UNITS)
    # Narrow stubs, since TopMetal1 over a C1 bottom plate's margin adds to C1.
    stub = 1.0
    a_middle, b_middle = (c1a[0] + c1a[2]) / 2, (c1b[0] + c1b[2]) / 2
    leaf.box("TopMetal1", a_middle - stub, c1a[3] - 0.5, a_middle + stub, iin_y[0] + 0.5)
    leaf.box("TopMetal1", b_middle - stub, iin_y[1] - 0.5, b_middle + stub, c1b[1] + 0.5)
    for (y1, y2), (gap_left, gap_right) in ((shield_low, (c1a[0], c1a[2])), (shield_high, (c1b[0], c1b[2]))):
        leaf.box("TopMetal1", west, y1, gap_left - TM1_SPACE, y2)
        leaf.box("TopMetal1", gap_right + TM1_SPACE, y1, WIDTH + 8.0, y2)
        for column in (0, 1, 4, 5):
            top_vias(leaf, COLUMNS[column] + SIZE / 2, (y1 + y2) / 2, 3, 1)
        top_vias(leaf, -10.0, (y1 + y2) / 2, 2, 1)
        top_vias(leaf, WIDTH + 4.0, (y1 + y2) / 2, 2, 1)

    # C1 SHIELDS
    # A grounded TopMetal1 U around each C1 unit keeps its top plate out of
    # sight of the C7 plates beside it.
    def shield_x(column_gap):
        middle = gap_middle(COLUMNS, column_gap)
        return middle - TM1_SHIELD / 2, middle + TM1_SHIELD / 2

    def shield_y(row_gap):
        middle = gap_middle(ROWS, row_gap)
        return middle - TM1_SHIELD / 2, middle + TM1_SHIELD / 2

    left_a, right_a, bottom_a = shield_x(1), shield_x(2), shield_y(1)
    leaf.box("TopMetal1", left_a[0], bottom_a[0], left_a[1], shield_low[1])
    leaf.box("TopMetal1", right_a[0], bottom_a[0], right_a[1], shield_low[1])
    leaf.box("TopMetal1", left_a[0], bottom_a[0], right_a[1], bottom_a[1])
    left_b, right_b, top_b = shield_x(2), shield_x(3), shield_y(3)
    leaf.box("TopMetal1", left_b[0], shield_high[0], left_b[1], top_b[1])
    leaf.box("TopMetal1", right_b[0], shield_high[0], right_b[1], top_b[1])
    leaf.box("TopMetal1", left_b[0], top_b[0], right_b[1], top_b[1])
    middle_a = ROWS[2] + SIZE / 2
    middle_b = ROWS[3] + SIZE / 2
    for x_pair, y in ((left_a, middle_a), (right_a, middle_a), (left_b, middle_b), (right_b, middle_b)):
        top_vias(leaf, sum(x_pair) / 2, y, 1, 3)
    top_vias(leaf, COLUMNS[2] + SIZE / 2, sum(bottom_a) / 2, 3, 1)
    top_vias(leaf, COLUMNS[3] + SIZE / 2, sum(top_b) / 2, 3, 1)

    # X PLATES
    # Bridges across the gaps join the seven C7 units of each half, away
    # from the C1 shields; each half leaves east along its own row gap.
    def bridge_x(column, row):
        a, b = plate(column, row), plate(column + 1, row)
        middle = ROWS[row] + SIZE / 2
        leaf.box("TopMetal1", a[2] - 1.0, middle - 1.5, b[0] + 1.0, middle + 1.5)

    def bridge_y(column, row):
        a, b = plate(column, row), plate(column, row + 1)
        middle = COLUMNS[column] + SIZE / 2
        leaf.box("TopMetal1", middle - 1.5, a[3] - 1.0, middle + 1.5, b[1] + 1.0)

    for column, row in ((1, 1), (2, 1), (3, 1), (3, 2), (1, 3), (1, 4), (2, 4), (3, 4)):
        bridge_x(column, row)
    for column, row in ((1, 1), (3, 1), (4, 1), (1, 3), (2, 3), (4, 3)):
        bridge_y(column, row)
    trunk = (WIDTH + 40.0, WIDTH + 43.0)
    exits = []
    for row_gap in (1, 3):
        middle = gap_middle(ROWS, row_gap)
        exits.append(middle)
        leaf.box("TopMetal1", COLUMNS[4] + SIZE / 2, middle - 1.0, trunk[1], middle + 1.0)
    leaf.box("TopMetal1", trunk[0], exits[0] - 1.0, trunk[1], exits[1] + 1.0)

    # DUMMIES
    # Both plates on vss: IIN then passes only ground where it leaves the
    # array, and the edge units see the same surroundings as the inner ones.
    for (column, row), kind in kinds.items():
        if kind != "dummy":
            continue
        box = plate(column, row)
        middle_x, middle_y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        if column in (0, 5) and not (row in (0, 5) and column == 5):
            outward = -1 if column == 0 else 1
            edge = box[0] if column == 0 else box[2]
            far = COLUMNS[column] + (-4.0 if column == 0 else SIZE + 4.0)
            leaf.box("TopMetal1", edge, middle_y - 2.0, far, middle_y + 2.0)
            top_vias(leaf, far - outward * 1.3, middle_y, 1, 2)
        else:
            edge = box[1] if row == 0 else box[3]
            far = ROWS[row] + (-4.0 if row == 0 else SIZE + 4.0)
            outward = -1 if row == 0 else 1
            leaf.box("TopMetal1", middle_x - 2.0, edge, middle_x + 2.0, far)
            top_vias(leaf, middle_x, far - outward * 1.3, 2, 1)

    # GUARD RING
    inner, outer = RING
    x1, y1, x2, y2 = -outer, -outer, WIDTH + outer, HEIGHT + outer
    band = outer - inner
    leaf.device("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{band:.2f}u")
    leaf.device("ptap1", x1, y2 - band, w=f"{x2 - x1:.2f}u", l=f"{band:.2f}u")
    side = y2 - y1 - 2 * band - 0.6
    leaf.device("ptap1", x1, y1 + band + 0.3, w=f"{band:.2f}u", l=f"{side:.2f}u")
    leaf.device("ptap1", x2 - band, y1 + band + 0.3, w=f"{band:.2f}u", l=f"{side:.2f}u")
    ring = region(x1, y1, x2, y2) - region(x1 + band, y1 + band, x2 - band, y2 - band)
    leaf.region("Metal1", ring)
    leaf.region("pSD", ring.sized(30))  # one implant over the corner gaps
    leaf.pin("vss", "Metal1", x1, y1 + 40.0, x1 + band, y1 + 42.0)
    stack_places = []
    for column in range(6):
        middle = COLUMNS[column] + SIZE / 2
        stack_places += [(middle, y1 + band / 2), (middle, y2 - band / 2)]
    for row in range(6):
        middle = ROWS[row] + SIZE / 2
        stack_places += [(x1 + band / 2, middle), (x2 - band / 2, middle)]
    for x, y in stack_places:
        leaf.via("Metal1", "Metal5", x, y, 2, 2)

    # T-SWITCH
    # xs2 takes IIN at the end of the spine, xs1 takes x, and mid runs
    # between them on Metal2 with the range A shunt below.
    device_y = spine_y - 5.0
    xs2 = leaf.device("nmos", WIDTH + 13.0, device_y, w="120u", l="0.13u", ng=12)
    xs1 = leaf.device("nmos", WIDTH + 26.0, device_y, w="120u", l="0.13u", ng=12)
    low_bus = (device_y + 0.8, device_y + 1.8)
    middle_bus = (spine_y - 0.5, spine_y + 0.5)
    high_bus = (device_y + 8.0, device_y + 9.0)
    mid_stripes = stripes(leaf, xs2)[0::2] + stripes(leaf, xs1)[0::2]
    for stripe in mid_stripes:
        via1(leaf, stripe.center().x, sum(low_bus) / 2)
    leaf.box("Metal2", mid_stripes[0].left - 0.2, low_bus[0], mid_stripes[-1].right + 0.2, low_bus[1])
    iin_stripes = stripes(leaf, xs2)[1::2]
    for stripe in iin_stripes:
        via1(leaf, stripe.center().x, sum(middle_bus) / 2)
    iin_stack = WIDTH + 9.8
    leaf.box("Metal2", iin_stack, middle_bus[0], iin_stripes[-1].right + 0.2, middle_bus[1])
    leaf.via("Metal2", "TopMetal1", iin_stack, spine_y, 2, 2)
    x_stripes = stripes(leaf, xs1)[1::2]
    for stripe in x_stripes:
        via1(leaf, stripe.center().x, sum(high_bus) / 2)
    x_stack = sum(trunk) / 2
    leaf.box("Metal2", x_stripes[0].left - 0.2, high_bus[0], x_stack, high_bus[1])
    leaf.via("Metal2", "TopMetal1", x_stack, sum(high_bus) / 2, 2, 2)

    # RNG
    rng_y = device_y + 12.0
    gate_points = [gate_strap(leaf, device, True) for device in (xs2, xs1)]
    for x, y in gate_points:
        leaf.box("Metal1", x - 0.4, y - 0.08, x + 0.4, rng_y + 0.35)
        leaf.via("Metal1", "Metal3", x, rng_y, 2, 2)
    leaf.box("Metal3", gate_points[0][0] - 0.4, rng_y - 0.35, WIDTH + 60.0, rng_y + 0.35)
    leaf.pin("rng", "Metal3", WIDTH + 58.0, rng_y - 0.35, WIDTH + 60.0, rng_y + 0.35)

    # SUBSTRATE TIE OF THE SWITCHES
    tie_y = device_y - 2.6
    leaf.device("ptap1", x2 + 0.5, tie_y, w=f"{WIDTH + 48.0 - x2:.2f}u", l="1u")
    leaf.box("Metal1", x2 - band, tie_y + 0.1, x2 + 1.0, tie_y + 0.9)

    # SHUNT AND KEEPER SWITCH
    shunt_y = device_y - 6.0
    xs3 = leaf.device("nmos", WIDTH + 20.5, shunt_y, w="2u", l="0.13u")
    xk = leaf.device("nmos", WIDTH + 36.0, shunt_y, w="0.5u", l="0.13u")
    mid_side, park_side = stripes(leaf, xs3)
    via1(leaf, mid_side.center().x, shunt_y + 1.0)
    leaf.box("Metal2", mid_side.center().x - 0.15, shunt_y + 1.0, mid_side.center().x + 0.15, low_bus[1])
    park_y = shunt_y - 8.0
    via1(leaf, park_side.center().x, shunt_y + 1.0)
    leaf.box("Metal2", park_side.center().x - 0.15, park_y - 0.3, park_side.center().x + 0.15, shunt_y + 1.0)
    x_side, keeper_side = stripes(leaf, xk)
    via1(leaf, x_side.center().x, shunt_y + 0.25, 1)
    leaf.box("Metal2", x_side.center().x - 0.15, shunt_y + 0.25, x_side.center().x + 0.15, high_bus[1])
    via1(leaf, keeper_side.center().x, shunt_y + 0.25, 1)

    rngb_y = shunt_y - 3.0
    # The stacks step aside from the Metal2 drops of vpark and the keeper.
    for device, step in ((xs3, -1.5), (xk, 1.5)):
        x, y = gate_strap(leaf, device, False)
        leaf.box("Metal1", x - 0.4, rngb_y - 0.35, x + 0.4, y + 0.08)
        leaf.box("Metal1", min(x, x + step) - 0.4, rngb_y - 0.35, max(x, x + step) + 0.4, rngb_y + 0.35)
        leaf.via("Metal1", "Metal3", x + step, rngb_y, 2, 2)
    leaf.box("Metal3", WIDTH + 18.5, rngb_y - 0.35, WIDTH + 60.0, rngb_y + 0.35)
    leaf.pin("rngb", "Metal3", WIDTH + 58.0, rngb_y - 0.35, WIDTH + 60.0, rngb_y + 0.35)

    # KEEPER RESISTOR
    # Four bent rhigh segments in series, both ends of each at the bottom.
    keeper_x, keeper_y = WIDTH + 50.0, shunt_y - 4.0
    ends = []
    for index in range(4):
        resistor = leaf.device("rhigh", keeper_x + index * 17.0, keeper_y, w="0.5u", l="44.35u", b=21)
        ends.append(sorted(leaf.shapes_of(resistor, "Metal1"), key=lambda box: box.left))
    for (_, end), (start, _) in zip(ends, ends[1:]):
        leaf.box("Metal1", end.left, end.bottom, start.right, end.top)
    first, last = ends[0][0], ends[-1][1]
    keeper_wire = first.center().y - 2.0
    leaf.box("Metal2", keeper_side.center().x - 0.15, keeper_wire - 0.15, keeper_side.center().x + 0.15, shunt_y + 0.25)
    leaf.box("Metal2", keeper_side.center().x - 0.15, keeper_wire - 0.15, first.center().x + 0.15, keeper_wire + 0.15)
    via1(leaf, first.center().x, first.center().y, 1)
    leaf.box("Metal2", first.center().x - 0.15, keeper_wire - 0.15, first.center().x + 0.15, first.center().y)
    via1(leaf, last.center().x, last.center().y, 1)
    leaf.box("Metal2", park_side.center().x - 0.15, park_y - 0.3, last.center().x + 0.15, park_y + 0.3)
    leaf.box("Metal2", last.center().x - 0.15, park_y, last.center().x + 0.15, last.center().y)
    leaf.pin("vpark", "Metal2", last.center().x - 0.15, park_y - 0.3, last.center().x + 1.85, park_y + 0.3)
    return leaf
