"""Ratio parsing and common-centroid placement of unit slots."""

import re
from dataclasses import dataclass, field

from . import SikraError

BIAS = "bias"
DUMMY = "dummy"
MAX_BRANCH_UNITS = 64


def parse_ratio(text):
    """Unit counts of the output branches in a ratio such as '1:2:4:8'."""
    if text is None or not str(text).strip():
        raise SikraError("empty ratio: give the output branches in units, such as 1:8")
    text = str(text).strip()
    if not re.fullmatch(r"\d+(:\d+)*", text):
        raise SikraError(f"garbled ratio '{text}': use whole unit counts joined by ':', such as 1:8")
    counts = [int(part) for part in text.split(":")]
    if len(counts) < 2:
        raise SikraError(f"ratio '{text}' names one branch: a mirror tile needs two or more")
    for count in counts:
        if count < 1:
            raise SikraError(f"ratio '{text}' has a branch of {count} units: every branch needs at least one")
        if count > MAX_BRANCH_UNITS:
            raise SikraError(f"ratio '{text}' has a branch of {count} units: at most {MAX_BRANCH_UNITS}")
    return counts


def groups_of(counts):
    """Group sizes keyed by name: the diode-connected bias unit, then branch 0, 1, ..."""
    groups = {BIAS: 1}
    for index, count in enumerate(counts):
        groups[index] = count
    return groups


@dataclass
class Placement:
    """Slots in rows, each holding a group name, branch index, BIAS or DUMMY."""
    rows: list
    dummies: int
    groups: dict = field(default_factory=dict)

    @property
    def columns(self):
        return len(self.rows[0])

    def slots(self):
        for row, names in enumerate(self.rows):
            for column, name in enumerate(names):
                yield row, column, name

    def active_slots(self):
        return [(r, c, n) for r, c, n in self.slots() if n != DUMMY]


def _pairs_point_symmetric(rows, columns):
    """Slot pairs that map onto each other under a half turn about the core's centre, nearest first."""
    seen = set()
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mate = (rows - 1 - row, columns - 1 - column)
            key = frozenset([(row, column), mate])
            if key in seen:
                continue
            seen.add(key)
            x = column - (columns - 1) / 2
            y = row - (rows - 1) / 2
            pairs.append(((row, column), mate, x * x + y * y, abs(x), row))
    pairs.sort(key=lambda pair: (pair[2], pair[3], pair[4]))
    return [(a, b) for a, b, *_ in pairs]


def place(counts, dummies=1, rows=None):
    """Common-centroid placement of the bias unit and the branches.

    Single-unit groups (the bias unit and any one-unit branch) go side by side about the centre,
    larger groups take slot pairs that are symmetric about it, handed out in turn so that
    the groups interleave.
    """
    if dummies < 0 or dummies > 4:
        raise SikraError(f"dummies must be from 0 to 4 at each row end, not {dummies}")
    groups = groups_of(counts)
    total = sum(groups.values())
    singles = [name for name, size in groups.items() if size == 1]
    odd = [name for name, size in groups.items() if size > 1 and size % 2]
    if len(odd) > 1:
        raise SikraError("no common-centroid placement: at most one group can have an odd count above one")
    if rows is None:
        rows = 2 if (not odd and total >= 8) else 1
    if rows not in (1, 2):
        raise SikraError(f"a tile has one or two rows of units, not {rows}")
    if rows == 2 and odd:
        raise SikraError("no common-centroid placement in two rows for a group with an odd count above one")
    if rows == 2 and len(singles) % 2:
        raise SikraError("no common-centroid placement in two rows for an odd number of single units")
    columns = -(-total // rows)
    if rows * columns != total:
        raise SikraError(f"{total} units do not fill {rows} rows evenly")

    grid = [[None] * columns for _ in range(rows)]
    pairs = _pairs_point_symmetric(rows, columns) if rows == 2 else _pairs_line(columns)

    centre = [pair for pair in pairs if pair[0] == pair[1]]
    pairs = [pair for pair in pairs if pair[0] != pair[1]]
    remaining = dict(groups)
    if centre:
        owner = odd[0] if odd else (singles[0] if len(singles) % 2 else None)
        if owner is None or (odd and len(singles) % 2):
            raise SikraError("no common-centroid placement: the centre slot has no single owner")
        (row, column), _ = centre[0]
        grid[row][column] = owner
        remaining[owner] -= 1
    elif odd or len(singles) % 2:
        raise SikraError("no common-centroid placement: an odd group needs a centre slot")

    queue = list(pairs)
    paired = [name for name in singles if remaining[name] == 1]
    for first_name, second_name in zip(paired[0::2], paired[1::2]):
        first, second = queue.pop(0)
        grid[first[0]][first[1]] = first_name
        grid[second[0]][second[1]] = second_name
        remaining[first_name] -= 1
        remaining[second_name] -= 1
    order = [name for name in groups if remaining[name] > 0]
    while queue:
        waiting = [name for name in order if remaining[name] >= 2]
        if not waiting:
            raise SikraError("no common-centroid placement: slots left over")
        name = max(waiting, key=lambda item: (remaining[item], -order.index(item)))
        first, second = queue.pop(0)
        grid[first[0]][first[1]] = name
        grid[second[0]][second[1]] = name
        remaining[name] -= 2
    if any(remaining.values()):
        raise SikraError("no common-centroid placement: units left over")

    rows_out = [[DUMMY] * dummies + row + [DUMMY] * dummies for row in grid]
    return Placement(rows=rows_out, dummies=dummies, groups=groups)


def _pairs_line(columns):
    """Slot pairs mirrored about the centre of one row, nearest first; the centre slot pairs with itself."""
    pairs = []
    for column in range(columns):
        mate = columns - 1 - column
        if column <= mate:
            pairs.append(((0, column), (0, mate)))
    pairs.sort(key=lambda pair: abs(pair[0][1] - (columns - 1) / 2))
    return pairs


def centroids(placement, pitch_x=1.0, pitch_y=1.0, row_y=None):
    """Centroid of each group in um, from slot centres; row_y gives each row's centre where rows differ."""
    sums = {}
    for row, column, name in placement.active_slots():
        x = column * pitch_x
        y = row_y[row] if row_y is not None else row * pitch_y
        sx, sy, n = sums.get(name, (0.0, 0.0, 0))
        sums[name] = (sx + x, sy + y, n + 1)
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in sums.items()}


def centroid_errors(points, sizes, centre):
    """Distance from the centre of each group of two or more units, and of the single-unit groups taken together.

    points maps a group to its centroid, sizes maps it to its unit count. Two single-unit groups
    are judged by their midpoint, and three (the bias unit between two one-unit branches) by their mean.
    """
    cx, cy = centre
    errors = {}
    singles = []
    for name, (x, y) in points.items():
        if sizes[name] >= 2:
            errors[str(name)] = ((x - cx) ** 2 + (y - cy) ** 2) ** 0.5
        else:
            singles.append(name)
    if singles:
        mx = sum(points[name][0] for name in singles) / len(singles)
        my = sum(points[name][1] for name in singles) / len(singles)
        label = "+".join(str(name) for name in sorted(singles, key=str))
        errors[label] = ((mx - cx) ** 2 + (my - cy) ** 2) ** 0.5
    return errors


def worst(errors):
    """The group with the largest error, and the error; ties go to the name that sorts first."""
    if not errors:
        raise SikraError("no groups to judge")
    name = min(errors, key=lambda key: (-errors[key], key))
    return name, errors[name]
