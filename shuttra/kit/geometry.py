import math

import klayout.db as db

GRID = 5


def um(value):
    return int(round(value * 1000))


def snap(value, grid=GRID):
    return int(round(value / grid)) * grid


def snap_up(value, grid=GRID):
    return int(math.ceil(value / grid - 1e-9)) * grid


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def cut_row(area, size, space, grid=GRID):
    """Square cuts packed in a rectangle and centred in it, on the grid."""
    pitch = size + space
    columns = (area.width() - size) // pitch + 1
    rows = (area.height() - size) // pitch + 1
    cuts = []
    if columns <= 0 or rows <= 0:
        return cuts
    x0 = snap(area.left + (area.width() - (columns - 1) * pitch - size) // 2, grid)
    y0 = snap(area.bottom + (area.height() - (rows - 1) * pitch - size) // 2, grid)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            cuts.append(box(x, y, x + size, y + size))
    return cuts
