import os
from dataclasses import dataclass
from fractions import Fraction
from functools import cached_property

import klayout.db as db

from yamp.kit import LAYERS

# Activ is left out on purpose. Cont also lands on source and drain, and joining
# through diffusion would merge every net that shares an active area.
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

LABEL_LAYERS = {
    "Metal1.text": "Metal1",
    "Metal2.text": "Metal2",
    "Metal3.text": "Metal3",
    "Metal4.text": "Metal4",
}


class CheckError(Exception):
    """An input the check can't judge, which is reported as a failure."""


@dataclass(frozen=True)
class Label:
    name: str
    layer: str  # the metal under the text, such as "Metal2"
    point: db.Point


def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS file {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"can't read {path} as GDS: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"cell {cell_name!r} is not in {path} (top cells: {tops})")
    return layout, cell


class FlatLayout:
    """Merged, flattened layers of one cell, with net tracing from the cell's labels."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.nm_per_dbu = Fraction(str(layout.dbu)) * 1000
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(db.LayerInfo(*LAYERS[name]))
            if index is None:
                self._regions[name] = db.Region()
            else:
                self._regions[name] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self._regions[name]

    @cached_property
    def devices(self):
        """NMOS, PMOS and unclassified transistor actives (Activ under GatPoly)."""
        devices = self.region("Activ").overlapping(self.region("GatPoly"))
        nwell = self.region("NWell")
        psd = self.region("pSD")
        nmos = devices.not_overlapping(nwell).not_overlapping(psd)
        pmos = devices.inside(nwell).overlapping(psd)
        return nmos, pmos, devices - nmos - pmos

    def gates(self, kind):
        """Gate areas (GatPoly over Activ) of one device kind, "nmos" or "pmos"."""
        nmos, pmos, _ = self.devices
        actives = {"nmos": nmos, "pmos": pmos}
        if kind not in actives:
            raise CheckError(f"device kind {kind!r} is neither nmos nor pmos")
        return self.region("GatPoly") & actives[kind]

    @cached_property
    def diffusion(self):
        """Source and drain areas, Activ outside GatPoly, each piece ending at a gate edge."""
        return self.region("Activ") - self.region("GatPoly")

    def um(self, point):
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f}) um"

    def labels(self):
        found = []
        for text_layer, metal in LABEL_LAYERS.items():
            index = self.layout.find_layer(db.LayerInfo(*LAYERS[text_layer]))
            if index is None:
                continue
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append(Label(text.string, metal, db.Point(text.x, text.y)))
        return found

    def metal_at(self, label):
        probe = db.Region(db.Box(label.point.x - 1, label.point.y - 1,
                                 label.point.x + 1, label.point.y + 1))
        return self.region(label.layer).interacting(probe)

    def trace(self, seeds):
        """Everything on CONDUCTORS that the seed shapes (layer name to Region) reach."""
        net = {name: db.Region() for name in CONDUCTORS}
        for name, region in seeds.items():
            net[name] = self.region(name).interacting(region)

        # Grow layer by layer until no polygon is added. Vias must overlap the metal
        # they join, because a shape that only touches an edge makes no contact.
        while True:
            before = sum(region.count() for region in net.values())
            for index, name in enumerate(CONDUCTORS):
                reach = db.Region()
                for neighbour in CONDUCTORS[max(index - 1, 0):index + 2]:
                    if neighbour != name:
                        reach += net[neighbour]
                if not reach.is_empty():
                    net[name] = (net[name] + self.region(name).overlapping(reach)).merged()
            if sum(region.count() for region in net.values()) == before:
                return net

    def net_of_label(self, name):
        labels = [label for label in self.labels() if label.name == name]
        if not labels:
            raise CheckError(f"no label {name!r} on Metal1.text to Metal4.text in cell {self.cell.name!r}")
        seeds = {}
        for label in labels:
            metal = self.metal_at(label)
            if metal.is_empty():
                raise CheckError(f"label {name!r} at {self.um(label.point)} lies on no {label.layer}")
            seeds[label.layer] = seeds.get(label.layer, db.Region()) + metal
        return self.trace(seeds)

    def labels_on(self, net):
        names = set()
        for label in self.labels():
            if not self.metal_at(label).interacting(net[label.layer]).is_empty():
                names.add(label.name)
        return names


def same_net(first, second):
    return any(not (first[name] & second[name]).is_empty() for name in CONDUCTORS)
