# ============================================================================
# pattern.py   common-centroid unit arrays with a dummy border
# ============================================================================

import math

DUMMY = "dummy"


class PatternError(Exception):
    pass


def _check(counts, rows):
    if rows < 1:
        raise PatternError(f"rows must be at least 1, not {rows}")
    for group, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise PatternError(f"group '{group}' needs a whole count of at least 1, not {count!r}")
        if group == DUMMY:
            raise PatternError(f"'{DUMMY}' is reserved for spare sites")


def _site_pairs(rows, columns):
    """Point-symmetric site pairs, nearest to the centre first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    seen = set()
    pairs = []
    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            mirror = (rows - 1 - row, columns - 1 - column)
            if site in seen:
                continue
            seen.update((site, mirror))
            distance = math.hypot((row - centre[0]) * 2.0, column - centre[1])
            pairs.append((distance, row, column, site, mirror))
    pairs.sort()
    return [(site, mirror) for _, _, _, site, mirror in pairs]


def common_centroid(counts, rows):
    """Place unit counts of each group on rows x columns active sites.

    Every group is point-symmetric about the array centre, so its centroid
    is the centre. A group with an odd count takes the centre site, which
    exists only when rows and columns are both odd. Spare sites become
    dummies. Returns the active grid as a list of rows of group names.
    """
    _check(counts, rows)

    odd = sorted(group for group, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise PatternError(f"no point-symmetric pattern: groups {odd} both have odd counts")
    total = sum(counts.values())
    columns = max(1, math.ceil(total / rows))
    if odd and rows % 2 == 0:
        raise PatternError(f"no point-symmetric pattern: group '{odd[0]}' has an odd count "
                           f"and the array has an even number of rows ({rows})")
    # an odd group needs the centre site, which only an odd width has
    if odd and columns % 2 == 0:
        columns += 1

    grid = [[None] * columns for _ in range(rows)]
    pairs = _site_pairs(rows, columns)
    if odd:
        centre_site, mirror = pairs[0]
        if centre_site != mirror:
            raise PatternError(f"no centre site for odd group '{odd[0]}' in {rows} x {columns}")
        grid[centre_site[0]][centre_site[1]] = odd[0]
        pairs = pairs[1:]

    # deal pairs to the group furthest behind its share, so every group
    # spreads from the centre outwards
    left = {group: count - (1 if group in odd else 0) for group, count in counts.items()}
    placed = {group: 0 for group in counts}
    order = sorted(counts)
    for site, mirror in pairs:
        wanting = [g for g in order if left[g] > 0]
        if not wanting or site == mirror:
            group = DUMMY
        else:
            group = min(wanting, key=lambda g: (placed[g] / counts[g], order.index(g)))
            left[group] -= 2
            placed[group] += 2
        grid[site[0]][site[1]] = group
        grid[mirror[0]][mirror[1]] = group
    return grid


def with_border(grid):
    """Surround the active grid with one dummy row and column on every side."""
    columns = len(grid[0])
    border = [DUMMY] * (columns + 2)
    return [border] + [[DUMMY] + row + [DUMMY] for row in grid] + [list(border)]


def centroids(grid):
    """Centroid (row, column) of every group in a grid, dummies included."""
    sums = {}
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            entry = sums.setdefault(group, [0, 0, 0])
            entry[0] += row
            entry[1] += column
            entry[2] += 1
    return {group: (r / n, c / n) for group, (r, c, n) in sums.items()}


def arrange(style, counts, rows):
    """Active grid and per-site row direction for an array style."""
    if style == "centroid":
        grid = common_centroid(counts, rows)
        return grid, [[False] * len(grid[0]) for _ in grid]
    if style == "chain":
        return chains(counts, rows)
    raise PatternError(f"unknown array style '{style}'")


def dummy_count(style, counts, rows):
    """Dummy units of a bordered array, spare sites included."""
    grid = with_border(arrange(style, counts, rows)[0])
    return sum(line.count(DUMMY) for line in grid)


def chains(counts, rows):
    """Lay series units end to end in a serpentine, device after device.

    Returns the active grid and, for each site, whether its row runs right
    to left, so that neighbouring stages of a stack can share a bridge.
    """
    _check(counts, rows)
    order = [group for group, count in counts.items() for _ in range(count)]
    columns = math.ceil(len(order) / rows)
    order += [DUMMY] * (rows * columns - len(order))
    grid = []
    reverse = []
    for row in range(rows):
        line = order[row * columns:(row + 1) * columns]
        backwards = row % 2 == 1
        grid.append(line[::-1] if backwards else line)
        reverse.append([backwards] * columns)
    return grid, reverse
