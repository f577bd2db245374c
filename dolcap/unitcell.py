import math
from dataclasses import dataclass

GRID_UM = 0.005


def snap(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=GRID_UM):
    return round(math.ceil(value / grid - 1e-9) * grid, 4)


@dataclass(frozen=True)
class UnitCell:
    """One MIM unit of the array, with the capm's lower-left corner at the origin.

    The bottom plate (met3) surrounds the capm by the kit's enclosure on three sides and by
    the tab on the south side, where via2 drops to the unit's met2 skirt. The cell is the
    pitch box that the top-plate sheet and the skirt fill.
    """

    w: float
    surround: float
    tab: float
    plate_gap: float
    via2_gap: float
    via2: float

    @classmethod
    def from_rules(cls, w, rules):
        surround = rules["capm.3"].value
        via2_gap = rules["magic:capm.8"].value
        via2 = snap_up(rules["via2.1a_a"].value + 2 * rules["via2.4"].value)
        tab = snap_up(via2_gap + via2 + rules["m3.4"].value, 0.05)
        plate_gap = max(rules["capm.2b"].value, rules["magic:capm.11"].value - surround)
        return cls(snap(w), surround, tab, plate_gap, via2_gap, via2)

    @property
    def pitch_x(self):
        return snap(self.w + 2 * self.surround + self.plate_gap)

    @property
    def pitch_y(self):
        return snap(self.w + self.surround + self.tab + self.plate_gap)

    @property
    def plate(self):
        return (-self.surround, -self.tab, self.w + self.surround, self.w + self.surround)

    @property
    def plate_area(self):
        x0, y0, x1, y1 = self.plate
        return (x1 - x0) * (y1 - y0)

    @property
    def cell(self):
        """Pitch box around the unit; neighbouring cells abut."""
        x0, y0, x1, y1 = self.plate
        half_x = (self.pitch_x - (x1 - x0)) / 2
        half_y = (self.pitch_y - (y1 - y0)) / 2
        return (snap(x0 - half_x), snap(y0 - half_y), snap(x1 + half_x), snap(y1 + half_y))

    @property
    def via2_box(self):
        return (0.0, snap(-self.via2_gap - self.via2), self.via2, -self.via2_gap)
