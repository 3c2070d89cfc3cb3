from dataclasses import dataclass

import klayout.db as db

from wurlay.tech import LAYERS, snap_down


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self):
        """Mirrored about the x axis."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return snap_down((self.x0 + self.x1) // 2), snap_down((self.y0 + self.y1) // 2)


def cuts(low, high, size, space, margin):
    """Starts of as many cuts as fit in [low + margin, high - margin], centred on the grid."""
    count = (high - low - 2 * margin + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {high - low} nm with {margin} nm margins")
    span = count * size + (count - 1) * space
    start = low + snap_down((high - low - span) // 2)
    return [start + n * (size + space) for n in range(count)]


class Drawing:
    """Boxes and labels inserted into one cell, remembered by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.boxes = {}

    def add(self, name, box):
        self.boxes.setdefault(name, []).append(box)
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))

    def extent(self, *names):
        found = [box for name in names for box in self.boxes.get(name, [])]
        whole = found[0]
        for box in found[1:]:
            whole = whole.union(box)
        return whole


def clusters(items, joined):
    """The items in groups that joined(a, b) links directly or through others, each group and its members in
    the items' order."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for a in range(len(items)):
        for b in range(a + 1, len(items)):
            if joined(items[a], items[b]):
                parent[root(b)] = root(a)
    found = {}
    for index, item in enumerate(items):
        found.setdefault(root(index), []).append(item)
    return list(found.values())
