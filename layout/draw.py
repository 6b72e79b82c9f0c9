import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25), "Metal4.label": (50, 25),
    "Metal5.label": (67, 25),
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64, "GatPoly": 0.18}
WIRE = 0.3


class Sheet:
    """One top cell drawn with the kit's PCells, with every drawn wire kept by net for a clash check."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.drawn = {}
        self.cells = {}

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        if net is not None:
            region = self.drawn.setdefault((layer, net), pya.Region())
            region.insert(pya.Box.from_dbox(box.transformed(pya.DCplxTrans(1 / self.layout.dbu))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(pya.DText(text, x, y))

    def hwire(self, layer, x1, x2, y, net, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2, net)

    def vwire(self, layer, x, y1, y2, net, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2, net)

    # PCELLS
    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
            if self.cells[key] is None:
                raise RuntimeError(f"the kit has no PCell {name}")
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))

    def via(self, bottom, upper, x, y, net, columns=1, rows=1):
        """A via stack centred at (x, y); its metals are kept under net for the clash check."""
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows})
        self.place(cell, x, y)
        for layer in STACK[STACK.index(bottom) + (bottom == "GatPoly"):STACK.index(upper) + 1]:
            for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
                box = shape.dbbox()
                self.rect(layer, x + box.left, y + box.bottom, x + box.right, y + box.top, net)

    def shapes_of(self, cell, layer):
        """Boxes of one layer of a PCell, left to right."""
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each()),
                      key=lambda box: (box.left, box.bottom))

    # CHECK AND OUTPUT
    def clashes(self):
        """Drawn wires of different nets closer than their layer's space: a short or a DRC error."""
        found = []
        for layer, space in SPACE.items():
            nets = [(net, region.merged()) for (shape_layer, net), region in self.drawn.items() if shape_layer == layer]
            grow = int(space / self.layout.dbu / 2) + 1
            for number, (net, region) in enumerate(nets):
                grown = region.sized(grow)
                for other, other_region in nets[number + 1:]:
                    touch = grown & other_region.sized(grow)
                    if not touch.is_empty():
                        centre = touch.bbox().to_dtype(self.layout.dbu).center()
                        found.append(f"{layer}: {net} and {other} near ({centre.x:.2f}, {centre.y:.2f})")
        return found

    def write(self, target):
        found = self.clashes()
        if found:
            raise RuntimeError("wiring clashes:\n" + "\n".join(found))
        self.layout.write(target)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, written to {target}")
