# Common-centroid arrays

import math

from geometry import PlanError

# devices in a row, end dummies included
ROW_LIMIT = 9
WIDEST_ARRAY = 13


def _mirror_pairs(rows: int, columns: int):
    """Positions of an array paired with their point reflections, and the centre if there is one."""
    pairs, centre = [], None
    for index in range(rows * columns):
        other = rows * columns - 1 - index
        if index < other:
            pairs.append((divmod(index, columns), divmod(other, columns)))
        elif index == other:
            centre = divmod(index, columns)
    return pairs, centre


def array_fits(count_a: int, count_b: int, rows: int, columns: int) -> bool:
    fill = rows * columns - count_a - count_b
    if fill < 0:
        return False
    odd = sum(count % 2 for count in (count_a, count_b, fill))
    return odd == (rows * columns) % 2


def array_shape(count_a: int, count_b: int, dummies: int):
    """Rows and inner columns of a point-symmetric array with a dummy at each end of every row."""
    total = count_a + count_b + dummies
    shapes = []
    for rows in range(1, total + 1):
        if total % rows or total // rows < 3:
            continue
        columns = total // rows - 2
        if columns + 2 <= WIDEST_ARRAY and array_fits(count_a, count_b, rows, columns):
            shapes.append((rows, columns))
    if not shapes:
        return None
    return min(shapes, key=lambda shape: (shape[1] + 2 > ROW_LIMIT, shape[0]))


def dummies_needed(count_a: int, count_b: int, columns_limit: int = ROW_LIMIT) -> int:
    """Dummies for the squarest exact common-centroid array no wider than the limit (end dummies included)."""
    if count_a == count_b == 1:
        return 2
    best = None
    for rows in range(1, count_a + count_b + 1):
        columns = math.ceil((count_a + count_b) / rows)
        columns = next((width for width in range(columns, columns + 3) if array_fits(count_a, count_b, rows, width)), None)
        if columns is None or columns + 2 > columns_limit:
            continue
        fill = rows * columns - count_a - count_b
        key = (fill + 2 * rows, abs(rows - columns))
        if best is None or key < best[0]:
            best = (key, fill + 2 * rows)
    if best is None:
        raise PlanError(f"{count_a} against {count_b} has no point-symmetric array: two odd sides can't share the centre")
    return best[1]


def arrange(count_a: int, count_b: int, dummies: int):
    """The array as rows of 'A', 'B' and 'D', each row starting and ending with 'D'."""
    shape = array_shape(count_a, count_b, dummies)
    if shape is None:
        # a pair of single devices has no common centroid; it is drawn side by side
        if count_a == count_b == 1 and dummies == 2:
            return [["D", "A", "B", "D"]]
        raise PlanError(f"{count_a} against {count_b} with {dummies} dummies fills no point-symmetric array of at most "
                        f"{WIDEST_ARRAY} columns with a dummy at each end of every row; "
                        f"{dummies_needed(count_a, count_b)} dummies would")
    rows, columns = shape
    grid = [[None] * columns for _ in range(rows)]
    pairs, centre = _mirror_pairs(rows, columns)
    fill = rows * columns - count_a - count_b
    left = {"A": count_a, "B": count_b, "D": fill}
    if centre is not None:
        odd = next(kind for kind, count in left.items() if count % 2)
        grid[centre[0]][centre[1]] = odd
        left[odd] -= 1

    # put fillers at the outer columns, then spread side A evenly
    outer = sorted(range(len(pairs)), key=lambda k: (-abs(pairs[k][0][1] - (columns - 1) / 2), k))
    kinds = [None] * len(pairs)
    for k in outer[:left["D"] // 2]:
        kinds[k] = "D"
    free = [k for k in range(len(pairs)) if kinds[k] is None]
    wanted = left["A"] // 2
    for n in range(wanted):
        kinds[free[int((n + 0.5) * len(free) / wanted)]] = "A"
    for k in free:
        if kinds[k] is None:
            kinds[k] = "B"
    for (first, second), kind in zip(pairs, kinds):
        grid[first[0]][first[1]] = kind
        grid[second[0]][second[1]] = kind
    return [["D", *row, "D"] for row in grid]


def centroid_offset(rows, pitch_x=1.0, pitch_y=1.0):
    """Distance between the centroids of sides A and B of an arrangement, in pitches."""
    points = {"A": [], "B": []}
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            if kind in points:
                points[kind].append((c * pitch_x, r * pitch_y))
    centres = [tuple(sum(axis) / len(found) for axis in zip(*found)) for found in points.values()]
    return math.dist(*centres)


def block_rows(group, devices):
    """The rows of one match group, each a list of device names."""
    names = {"A": list(group["sides"][0]), "B": list(group["sides"][1]), "D": list(group["dummies"])}
    pattern = arrange(len(names["A"]), len(names["B"]), len(names["D"]))
    rows = []
    for line in pattern:
        rows.append([names[kind].pop(0) for kind in line])
    return rows, pattern
