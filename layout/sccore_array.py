# Stage core capacitor array

from stage import Capacitor, Device

UNIT = "6u"
BAR = 0.62

# Core units, top row first, by set and capacitor
# The engine orders a channel's tracks by name, so ta_n always runs just below
# the last bottom-plate track (sb_p or fb_p). Each of those units is placed no
# further right than the ta_n unit of the next row, so the two tracks never
# run side by side and load set A alone.
PATTERN = [
    ["A_SN", "B_SP", "A_SP", "B_SN"],
    ["B_FP", "A_FP", "B_FN", "A_FN"],
    ["A_FN", "B_FN", "A_FP", "B_FP"],
    ["B_SN", "A_SP", "B_SP", "A_SN"],
]

# Plates of each capacitor, top first
PLATES = {
    "A_SP": ("ta_p", "sa_p"), "A_FP": ("ta_p", "fa_p"),
    "A_SN": ("ta_n", "sa_n"), "A_FN": ("ta_n", "fa_n"),
    "B_SP": ("tb_p", "sb_p"), "B_FP": ("tb_p", "fb_p"),
    "B_SN": ("tb_n", "sb_n"), "B_FN": ("tb_n", "fb_n"),
}

# Keep only the n-side tops on the right, so that set A's one spine beside a
# bottom plate (sb_p next to ta_p) balances set B's beside vss (tb_p).
RIGHT = {"ta_n", "tb_n"}


# Dummies beside the core take no track, because a vss track would run
# beside tb_p (the last top-plate name) across the whole channel and load set B
# alone. They reach vss on a Metal5 bar down their column instead. The top and
# bottom rows still leave a short vss stub at the spine in the channel next to
# the core, because the engine counts both plates of every Capacitor.
class Dummy(Capacitor):
    """Unit with both plates on vss, joined to its channel above, below or neither."""

    def __init__(self, joins, column=None):
        super().__init__(UNIT, UNIT, "vss", "vss")
        self.joins = joins
        self.column = column

    def draw(self, canvas, x, y):
        bottom, top = super().draw(canvas, x, y)

        # Short the top plate to the bottom plate
        canvas.box("Metal5", bottom.x - BAR / 2, bottom.y, bottom.x + BAR / 2, top.y)

        # Bar up to the spur of the dummy above, which the engine has drawn already
        if self.column is not None:
            above = self.column.get(round(bottom.x, 3))
            if above is not None:
                canvas.box("Metal5", top.x - BAR / 2, top.y, top.x + BAR / 2, above)
            self.column[round(bottom.x, 3)] = bottom.y

        # Join the outer rows to their channel
        if self.joins is None:
            return []
        return [top] if self.joins == "up" else [bottom]


class SideDummy(Device):
    """Dummy that the engine routes nothing to, so vss stays out of the core channels."""

    def __init__(self, column):
        self.unit = Dummy(None, column)

    def draw(self, canvas, x, y):
        return self.unit.draw(canvas, x, y)

    def size(self, canvas):
        return self.unit.size(canvas)


def check_pattern():
    """Stop on a pattern that breaks the centroids or the channel balance."""
    size = len(PATTERN)
    for r, row in enumerate(PATTERN):
        for c, name in enumerate(row):
            # Mirror every unit through the centre, so each capacitor's centroid is the array's
            if PATTERN[size - 1 - r][size - 1 - c] != name:
                raise ValueError(f"sccore_array: {name} at row {r}, column {c} has no mirrored twin")

        # Match top-plate units of A and B in each channel
        tops = [PLATES[name][0] for name in row]
        for side in ("p", "n"):
            if tops.count(f"ta_{side}") != tops.count(f"tb_{side}"):
                raise ValueError(f"sccore_array: row {r} routes set A and set B {side}-side tops unequally")

    counts = {name: sum(row.count(name) for row in PATTERN) for name in PLATES}
    if set(counts.values()) != {2}:
        raise ValueError(f"sccore_array: every capacitor needs two units, found {counts}")


def array_rows():
    check_pattern()
    width = len(PATTERN[0]) + 2
    column = {}

    # Ring the core with dummies, tied to vss in the outer channels only
    edges = (0, width - 1)
    rows = [[Dummy("up", column if index in edges else None) for index in range(width)]]
    for names in PATTERN:
        core = [Capacitor(UNIT, UNIT, *PLATES[name]) for name in names]
        rows.append([SideDummy(column), *core, SideDummy(column)])
    rows.append([Dummy("down", column if index in edges else None) for index in range(width)])
    return rows, set(RIGHT)
