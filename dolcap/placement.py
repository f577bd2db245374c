def common_centroid(counts, columns, rows):
    """Assign units of each bit to the sites of an odd grid, point-symmetric about its centre.

    Returns a list of rows (row 0 at the bottom), each a list of bit indices into counts.
    Bits are placed largest first. A bit whose count fills a whole free checkerboard or
    two-by-two lattice takes it; otherwise it takes, a mirror pair at a time, the free site
    farthest from its own units already placed.
    """
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError(f"grid {columns}x{rows}: both sides must be odd for a centre site")
    if sum(counts) != columns * rows:
        raise ValueError(f"grid {columns}x{rows} holds {columns * rows} units, bits need {sum(counts)}")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) != 1 or counts[odd[0]] != 1:
        raise ValueError(f"counts {counts}: exactly one bit may have a single unit, the rest even counts")

    centre_column, centre_row = columns // 2, rows // 2
    grid = [[None] * columns for _ in range(rows)]
    grid[centre_row][centre_column] = odd[0]

    free = {(column, row) for row in range(rows) for column in range(columns)}
    free.discard((centre_column, centre_row))
    lattices = [{site for site in free if (site[0] + site[1]) % 2 == parity} for parity in (0, 1)]
    lattices += [{site for site in free if (site[0] % 2, site[1] % 2) == phase}
                 for phase in ((0, 0), (0, 1), (1, 0), (1, 1))]

    for bit in sorted(range(len(counts)), key=lambda k: -counts[k]):
        if bit == odd[0]:
            continue
        whole = [sites for sites in lattices if sites <= free and len(sites) == counts[bit]]
        if whole:
            chosen = sorted(whole[0])
        else:
            chosen = []
            for _ in range(counts[bit] // 2):
                best = max(sorted(free - set(chosen)), key=lambda site: _spread(site, chosen, columns, rows))
                chosen += [best, (columns - 1 - best[0], rows - 1 - best[1])]
        for column, row in chosen:
            grid[row][column] = bit
            free.discard((column, row))
    return grid


def centroid_offsets(grid, pitch_x=1.0, pitch_y=1.0):
    """Offset of each bit's centroid from the grid centre, in the units of the pitch."""
    rows, columns = len(grid), len(grid[0])
    centre = ((columns - 1) / 2 * pitch_x, (rows - 1) / 2 * pitch_y)
    sums = {}
    for row, line in enumerate(grid):
        for column, bit in enumerate(line):
            total = sums.setdefault(bit, [0.0, 0.0, 0])
            total[0] += column * pitch_x
            total[1] += row * pitch_y
            total[2] += 1
    return {bit: (x / n - centre[0], y / n - centre[1]) for bit, (x, y, n) in sums.items()}


def _spread(site, chosen, columns, rows):
    if not chosen:
        return (0, abs(site[0] - columns // 2) + abs(site[1] - rows // 2))
    nearest = min((site[0] - c) ** 2 + (site[1] - r) ** 2 for c, r in chosen)
    return (nearest, abs(site[0] - columns // 2) + abs(site[1] - rows // 2))
