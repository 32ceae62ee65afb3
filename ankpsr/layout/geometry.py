import math

GRID = 5  # nm, the kit's manufacturing grid


class GeometryError(ValueError):
    pass


def snap_down(value):
    return value - value % GRID


def box_size(box):
    x0, y0, x1, y1 = box
    return x1 - x0, y1 - y0


# VIA AND CONTACT ARRAYS
def _fit(length, size, space, enclosure):
    room = length - 2 * enclosure
    count = (room + space) // (size + space) if room >= size else 0
    if count < 1:
        return 0, 0
    used = count * size + (count - 1) * space
    return count, snap_down((room - used) // 2)


def cut_array(box, size, space, enclosure_x, enclosure_y=None):
    """Cuts of one square size that fit in box, centred, with the metal enclosure on each side."""
    if enclosure_y is None:
        enclosure_y = enclosure_x
    width, height = box_size(box)
    columns, offset_x = _fit(width, size, space, enclosure_x)
    rows, offset_y = _fit(height, size, space, enclosure_y)
    if not columns or not rows:
        raise GeometryError(f"no {size} nm cut fits in {width} x {height} nm with {enclosure_x}/{enclosure_y} nm enclosure")
    x0 = box[0] + enclosure_x + offset_x
    y0 = box[1] + enclosure_y + offset_y
    pitch = size + space
    return [(x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
            for column in range(columns) for row in range(rows)]


# RINGS
def ring(inner, width):
    """Four sides of a closed ring of the given width around the inner box: bottom, top, left, right."""
    x0, y0, x1, y1 = inner
    if width <= 0 or x1 <= x0 or y1 <= y0:
        raise GeometryError(f"no ring of width {width} around {inner}")
    return [(x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1)]


def is_closed_ring(sides, inner):
    """True when the sides cover a band around inner with no gap at the corners."""
    x0, y0, x1, y1 = inner
    bottom, top, left, right = sides
    return (bottom[0] <= left[0] and bottom[2] >= right[2] and top[0] <= left[0] and top[2] >= right[2]
            and left[1] <= bottom[3] and left[3] >= top[1] and right[1] <= bottom[3] and right[3] >= top[1]
            and bottom[3] <= y0 and top[1] >= y1 and left[2] <= x0 and right[0] >= x1)


# ARRANGEMENT
def grid_shape(count, pitch_x, pitch_y, width_over_height):
    """Rows and columns for count units, for a block near the wanted width to height ratio."""
    if count < 1 or min(pitch_x, pitch_y, width_over_height) <= 0:
        raise GeometryError(f"cannot arrange {count} units on a {pitch_x} x {pitch_y} pitch at ratio {width_over_height}")
    rows = max(1, min(count, round(math.sqrt(count * pitch_x / (pitch_y * width_over_height)))))
    return rows, math.ceil(count / rows)


def columns_for_height(count, pitch_y, height):
    """Rows in each column and the number of columns, for a stack of count rows near the given height."""
    if count < 1 or pitch_y <= 0 or height <= 0:
        raise GeometryError(f"cannot stack {count} rows of pitch {pitch_y} in {height}")
    columns = max(1, min(count, round(count * pitch_y / height)))
    per_column = math.ceil(count / columns)
    return per_column, math.ceil(count / per_column)
