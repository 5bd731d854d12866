"""Layout geometry"""

from dataclasses import dataclass


# Lengths are whole nanometres on the kit's 5 nm grid. A .mag unit is 5 nm (magscale 1 2),
# and Magic takes a FIXED_BBOX property in lambda (10 nm).
GRID = 5
MAG_UNIT = 5
LAMBDA = 10


class LayoutError(Exception):
    """The netlist can't be laid out, or Magic failed."""


@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def overlaps(self, other):
        """True if the two share area; rectangles that only meet at an edge do not."""
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


def centred(x, y, w, h):
    return Rect(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)


def bound(rects):
    """Smallest rectangle around all of rects, or None."""
    box = None
    for rect in rects:
        box = rect if box is None else box.union(rect)
    return box


def separated(first, second, space):
    return (first.x2 + space <= second.x1 or second.x2 + space <= first.x1
            or first.y2 + space <= second.y1 or second.y2 + space <= first.y1)
