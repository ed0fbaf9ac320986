import kit

# RESISTOR GEOMETRY
# rppd with b bends, as the schematic gives it. The model adds 0.727 um for each
# bend at w 0.5, so 48 legs of 15.365 um make 771.7 um and 48 of 10.655 um make
# 545.6 um, the unbent segments within 0.02 %.
BENDS = 47
PITCH = 0.68                                   # leg pitch at w 0.5 and ps 0.18
LEG = {"m": 15.365, "c": 10.655, "p": 15.365}
CENTRE_GAP = 0.6                               # half gap between the inner legs
ROW_GAP = 2.6                                  # origin to origin, seg1 row over seg2 row
PAIR_GAP = 1.2
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4

# TOP BAND GEOMETRY
CAP_PITCH = 13.0
CAP_SIDE = 11.5
SWITCH_PITCH = 5.0
LINE_PITCH = 0.9
LO_PITCH = 1.5
HALF_WIDTH = 40.6

PAIRS = ["p", "c", "m"]                        # bottom to top
LO_NETS = ["am", "amb", "ac", "acb", "ap", "apb"]

# left switch row, centre outwards: (instance, branch node on the left, gate)
SWITCHES = [("m1", "nmp", "am"), ("m4", "nmn", "amb"), ("c1", "ncp", "ac"),
            ("c4", "ncn", "acb"), ("p1", "npp", "ap"), ("p4", "npn", "apb")]


def partner(net):
    """The net that the mirror puts in place of this one."""
    swaps = {"inp": "inn", "outp": "outn"}
    swaps.update({value: key for key, value in swaps.items()})
    if net in swaps:
        return swaps[net]
    if len(net) == 3 and net[0] == "n" and net[2] in "pn":
        return net[:2] + ("n" if net[2] == "p" else "p")
    return net


# MIRROR
# The left half is drawn and mirrored about x = 0 onto the right half, where
# every p net takes the place of its n partner.

class Mirrored:
    """Drawing helpers that place every shape on the left half and its mirror image."""

    def __init__(self, leaf):
        self.leaf = leaf

    def device(self, pcell, x, y, flip=False, **params):
        left = self.leaf.device(pcell, x, y, 0, flip, **params)
        right = self.leaf.device(pcell, -x, y, 180, not flip, **params)
        return left, right

    def box(self, layer, x1, y1, x2, y2):
        self.leaf.box(layer, x1, y1, x2, y2)
        self.leaf.box(layer, -x2, y1, -x1, y2)

    def wire(self, layer, points, width):
        self.leaf.wire(layer, points, width)
        self.leaf.wire(layer, [(-x, y) for x, y in points], width)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.leaf.via(bottom, top, x, y, columns, rows)
        self.leaf.via(bottom, top, -x, y, columns, rows)


def terminals(leaf, instance):
    """The two Metal1 heads of a resistor, sorted by x, as centre points."""
    heads = sorted(leaf.shapes_of(instance, "Metal1"), key=lambda box: box.center().x)
    return [(box.center().x, box.center().y) for box in (heads[0], heads[-1])]


def draw():
    leaf = kit.Leaf("demodulator")
    both = Mirrored(leaf)

    # RESISTOR ARRAY
    # Each pair is a cross-coupled quad: seg1 of inp's resistor upper left and
    # seg2 lower right, the n resistor mirrored, so both share one centroid.
    block_width = BENDS * PITCH + 0.5
    x_block = -CENTRE_GAP - block_width
    x_dummy = x_block - 2 * PITCH
    tracks = [x_dummy - 1.4 - k * TRACK_PITCH for k in range(5)]
    track_of = {"inp": tracks[0], "vss": tracks[1], "npn": tracks[2], "ncn": tracks[3], "nmn": tracks[4]}
    starts = {}                                # where each side track leaves the array
    inp_top = 0.0

    y = 0.0
    for pair in PAIRS:
        params = dict(w="0.5u", l=f"{LEG[pair]}u", b=BENDS, ps="0.18u")
        dummy = dict(w="0.5u", l=f"{LEG[pair]}u", b=1, ps="0.18u")
        sample = leaf.device("rppd", 0, 0, **params)
        height = sample.dbbox().top
        sample.delete()
        y_low = y + height                     # seg2 row, heads up
        y_high = y_low + ROW_GAP               # seg1 row, heads down

        upper_left, _ = both.device("rppd", x_block, y_high, **params)
        lower_left, _ = both.device("rppd", x_block, y_low, flip=True, **params)
        # Dummies are shorted and tied to the substrate through their own taps, so
        # that no node floats at the operating point.
        for row_y, flip in ((y_high, False), (y_low, True)):
            left, _ = both.device("rppd", x_dummy, row_y, flip=flip, **dummy)
            (x1, y1), (x2, _) = terminals(leaf, left)
            both.box("Metal1", x_dummy - 1.1, y1 - 0.15, x2 + 0.23, y1 + 0.15)
            both.device("ptap1", x_dummy - 2.0, y1 - 0.5, w="1u", l="1u")

        (outer_x, upper_y), (inner_x, upper_inner_y) = terminals(leaf, upper_left)
        (_, lower_y), (_, lower_inner_y) = terminals(leaf, lower_left)

        # series midpoints, crossing at the centre line
        leaf.wire("Metal1", [(-inner_x, upper_inner_y), (-inner_x, (y_low + y_high) / 2),
                             (inner_x, (y_low + y_high) / 2), (inner_x, lower_inner_y)], 0.3)
        leaf.via("Metal1", "Metal2", inner_x, upper_inner_y)
        leaf.via("Metal1", "Metal2", -inner_x, lower_inner_y)
        leaf.wire("Metal2", [(inner_x, upper_inner_y), (0, upper_inner_y),
                             (0, lower_inner_y), (-inner_x, lower_inner_y)], 0.3)

        # outer heads to the side tracks
        node = "n" + pair + "n"
        both.via("Metal1", "Metal2", outer_x, upper_y)
        both.wire("Metal2", [(outer_x, upper_y), (track_of["inp"], upper_y)], 0.3)
        both.via("Metal2", "Metal3", track_of["inp"], upper_y)
        both.via("Metal1", "Metal2", outer_x, lower_y)
        both.wire("Metal2", [(outer_x, lower_y), (track_of[node], lower_y)], 0.3)
        both.via("Metal2", "Metal3", track_of[node], lower_y)
        starts[node] = lower_y
        inp_top = upper_y

        y = y_high + height + PAIR_GAP

    # CAPACITORS
    # Bottom plates on one Metal5 sheet at vss; top plates are the branch nodes.
    y_cap = y + 1.0
    cap_nodes = ["nmn", "ncn", "npn"]          # left, centre outwards
    cap_x = [-(CAP_PITCH / 2 + k * CAP_PITCH) for k in range(3)]
    for x in cap_x:
        both.device("cmim", x - CAP_SIDE / 2, y_cap, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    plate_top = y_cap + CAP_SIDE + 0.6
    leaf.box("Metal5", -HALF_WIDTH, y_cap - 0.6, HALF_WIDTH, plate_top)

    # DISTRIBUTION
    # One Metal2 line for each branch node, from its side track across the centre
    # to the switch on the far half. A node and its partner cannot share a height
    # there, so these lines are the one place where the halves differ.
    sources = []                               # (x, node) of every switch source
    switch_x = [-(SWITCH_PITCH / 2 + k * SWITCH_PITCH) - 0.405 for k in range(6)]
    for x, (_, node, _) in zip(switch_x, SWITCHES):
        sources += [(x + 0.15, node), (-(x + 0.15), partner(node))]
    for node in cap_nodes:
        track_of[partner(node)] = -track_of[node]
        starts[partner(node)] = starts[node]
    caps = dict(zip(cap_nodes, cap_x))
    caps.update({partner(node): -x for node, x in zip(cap_nodes, cap_x)})

    line_y = {}
    y_line = plate_top + 2.0
    for node in cap_nodes:
        for name in (node, partner(node)):
            line_y[name] = y_line
            y_line += LINE_PITCH
    for node, y_node in line_y.items():
        ends = [x for x, name in sources if name == node] + [track_of[node]]
        leaf.wire("Metal2", [(min(ends) - 0.2, y_node), (max(ends) + 0.2, y_node)], 0.3)
        leaf.wire("Metal3", [(track_of[node], starts[node]), (track_of[node], y_node)], TRACK_WIDTH)
        leaf.via("Metal2", "Metal3", track_of[node], y_node)

        # cap tap
        x = caps[node]
        leaf.box("TopMetal1", x - 1.0, y_cap + CAP_SIDE - 2.0, x + 1.0, y_node + 0.82)
        leaf.via("Metal2", "TopMetal1", x, y_node)

    for x, node in sources:
        leaf.wire("Metal3", [(x, line_y[node]), (x, y_line + 2.75)], 0.3)
        leaf.via("Metal2", "Metal3", x, line_y[node])

    # inputs
    # A vss track runs between each input and the branch tracks of the other side,
    # which took 4.6 fF from the input without it.
    y_pin = -1.5
    both.wire("Metal3", [(track_of["inp"], y_pin), (track_of["inp"], inp_top)], TRACK_WIDTH)
    both.wire("Metal3", [(track_of["vss"], y_pin), (track_of["vss"], y_cap + 0.5)], TRACK_WIDTH)
    both.via("Metal3", "Metal5", track_of["vss"], y_cap + 0.5)
    leaf.pin("inp", "Metal3", track_of["inp"] - 0.2, y_pin, track_of["inp"] + 0.2, y_pin + 1.0)
    leaf.pin("inn", "Metal3", -track_of["inp"] - 0.2, y_pin, -track_of["inp"] + 0.2, y_pin + 1.0)

    # SWITCHES
    # outp's six switches on the left, outn's on the right, with a short bus each.
    y_bus = y_line + 1.0
    y_switch = y_bus + 1.5
    for x in switch_x:
        both.device("nmos", x, y_switch, w="0.5u", l="0.13u")
        source_x, drain_x, gate_x = x + 0.15, x + 0.66, x + 0.405
        both.via("Metal1", "Metal3", source_x, y_switch + 0.25)
        both.box("Metal1", drain_x - 0.08, y_bus, drain_x + 0.08, y_switch + 0.5)
        both.via("Metal1", "Metal2", drain_x, y_bus)
        both.box("GatPoly", gate_x - 0.065, y_switch + 0.68, gate_x + 0.065, y_switch + 1.0)
        both.via("GatPoly", "Metal2", gate_x, y_switch + 1.0)
    both.wire("Metal2", [(-HALF_WIDTH, y_bus), (switch_x[0] + 0.9, y_bus)], 0.4)
    leaf.pin("outp", "Metal2", -HALF_WIDTH, y_bus - 0.2, -HALF_WIDTH + 1.0, y_bus + 0.2)
    leaf.pin("outn", "Metal2", HALF_WIDTH - 1.0, y_bus - 0.2, HALF_WIDTH, y_bus + 0.2)

    # LO BAND
    # Metal4 above the switches, reached only by the gate risers.
    y_lo = {net: y_switch + 2.5 + k * LO_PITCH for k, net in enumerate(LO_NETS)}
    for net, y_net in y_lo.items():
        leaf.wire("Metal4", [(-HALF_WIDTH, y_net), (HALF_WIDTH, y_net)], 0.4)
        leaf.pin(net, "Metal4", -HALF_WIDTH, y_net - 0.2, -HALF_WIDTH + 1.0, y_net + 0.2)
        leaf.pin(net, "Metal4", HALF_WIDTH - 1.0, y_net - 0.2, HALF_WIDTH, y_net + 0.2)
    for x, (_, _, gate) in zip(switch_x, SWITCHES):
        gate_x = x + 0.405
        both.wire("Metal2", [(gate_x, y_switch + 1.0), (gate_x, y_lo[gate])], 0.3)
        both.via("Metal2", "Metal4", gate_x, y_lo[gate])

    # SUBSTRATE TIES
    # Taps in the switch row, strapped on Metal5 down to the capacitor sheet.
    for x in (0.0, -(HALF_WIDTH - 3.0), HALF_WIDTH - 3.0):
        leaf.device("ptap1", x - 0.5, y_switch - 0.25, w="1u", l="1u")
        leaf.via("Metal1", "Metal5", x, y_switch + 0.25, 2, 2)
        leaf.box("Metal5", x - 0.5, plate_top - 0.5, x + 0.5, y_switch + 0.6)
    leaf.pin("vss", "Metal5", -HALF_WIDTH, y_cap - 0.6, -HALF_WIDTH + 2.0, y_cap + 1.4)

    return leaf
