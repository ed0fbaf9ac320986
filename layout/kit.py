import pya

# LAYERS
# (layer, datatype) of the drawing; pins are datatype 2 and labels 25.
LAYERS = {
    "Activ": 1, "GatPoly": 5, "nSD": 7, "pSD": 14, "NWell": 31, "Cont": 6,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "MIM": 36, "Vmim": 129, "TopVia1": 125,
    "TopMetal1": 126, "EXTBlock": 111, "SalBlock": 28, "PolyRes": 128,
}
PIN, LABEL = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Leaf:
    """One drawn leaf: kit PCells placed in a top cell, with wires and labelled pins. Units are um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        if pya.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the SG13_dev PCell library is not loaded: run in klayout with KLAYOUT_PATH set")

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    # DEVICES

    def device(self, pcell, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        """A kit PCell at (x, y) with its origin there; returns the instance.

        Sizes go as the PCell's strings ('2u'), counts as integers.
        """
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {pcell} was not created")
        transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def shapes_of(self, instance, layer_name, datatype=0):
        """Boxes of one layer of a placed device, in top-cell um."""
        cell = self.layout.cell(instance.cell_index)
        layer = self.layer(layer_name, datatype)
        boxes = []
        iterator = cell.begin_shapes_rec(layer)
        while not iterator.at_end():
            box = iterator.shape().dbox.transformed(iterator.dtrans())
            boxes.append(box.transformed(instance.dcplx_trans))
            iterator.next()
        return boxes

    def bbox(self, instance):
        return instance.dbbox()

    # WIRES

    def box(self, layer_name, x1, y1, x2, y2, datatype=0):
        self.top.shapes(self.layer(layer_name, datatype)).insert(pya.DBox(x1, y1, x2, y2))

    def region(self, layer_name, region):
        """A pya.Region (in database units) onto one layer of the top cell."""
        self.top.shapes(self.layer(layer_name)).insert(region)

    def wire(self, layer_name, points, width):
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width)
        self.top.shapes(self.layer(layer_name)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack from one layer to another, centred at (x, y).

        A single cut leaves the metals between below their minimum area, and a
        single poly contact lands on too little Metal1, so both get a patch.
        """
        stack = self.device("via_stack", x, y, b_layer=bottom, t_layer=top,
                            vn_columns=columns, vn_rows=rows, vt1_columns=columns, vt1_rows=rows,
                            vt2_columns=columns, vt2_rows=rows)
        if columns * rows > 1:
            return stack
        order = ["GatPoly"] + METALS
        for name in order[order.index(bottom) + 1:order.index(top)]:
            if name != "Metal1":
                self.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if bottom == "GatPoly":
            self.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        return stack

    def pin(self, name, layer_name, x1, y1, x2, y2):
        """A port: metal, its pin shape and a label in the top cell."""
        self.box(layer_name, x1, y1, x2, y2)
        self.box(layer_name, x1, y1, x2, y2, PIN)
        text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(layer_name, LABEL)).insert(text)

    # OUTPUT

    def write(self, path):
        self.layout.write(path)
