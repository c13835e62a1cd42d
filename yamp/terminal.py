"""Named connection shapes that primitives hand to the router."""

from dataclasses import dataclass

import klayout.db as db


@dataclass(frozen=True)
class Terminal:
    net: str
    layer: str  # a kit layer name, such as "Metal1"
    box: db.Box  # database units, in the coordinates of the cell being routed

    def moved(self, trans):
        return Terminal(self.net, self.layer, self.box.transformed(trans))

    def renamed(self, net):
        return Terminal(net, self.layer, self.box)
