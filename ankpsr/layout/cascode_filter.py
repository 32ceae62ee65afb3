import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from ankpsr.layout.drawing import LAYERS, Drawing, micro, shapes_of  # noqa: E402
from ankpsr.layout.geometry import (  # noqa: E402
    GeometryError, columns_for_height, grid_shape, is_closed_ring, ring)
from ankpsr.sizing import SizingError, load_cascode_filter  # noqa: E402

# ROW AND COLUMN PLAN, NM FROM THE FIRST DEVICE'S ACTIV CORNER
TAP = (-1800, -1300)        # ptap strip below every row
TAP_PSD = 100
POLY_BAR = (-1000, -500)    # gate strap
GATE_M1 = (-950, -550)
ROW_SPACE = 2400            # device top to next device bottom
SD_WIDTH = 260              # source and drain Metal1, widened for Via1
BUS_GAP = 800               # between the VINT and VIN buses of a row
SPINE = (-1600, -800)       # Metal1 gate spine, left of each column
SPINE_CLEAR = 300           # tap strip Metal1 stops this far from a spine
COLUMN_GAP = 3000
RING_WIDTH = 800
RING_LEFT = -2600           # inner edges: left of the first column,
RING_RIGHT = 1000           # right of the last one,
RING_TOP = 2000             # and above the highest device
TGO_MARGIN = 300
VG_BUS = (700, 1700)        # Metal2, above the highest device
MAX_PLATE = 28000           # stays below the width at which the kit wants slits

# SUPPLY COLLECTORS, LEFT OF THE RING
COLLECTOR = 25000           # Metal5 islands, TopMetal1 and TopMetal2 spines
COLLECTOR_SPACE = 5200      # VIN to VINT, over the TopMetal2 wide-line space of 5 um
RING_TO_COLLECTOR = 2000    # also TopMetal1 space to the CF top plate

# FILTER
CAP_GAP = 2000              # Metal5 to Metal5 between capacitor units
CAP_RATIO = 2.5             # width over height of the CF array
PLATE_TO_PADS = 2000        # CF bottom plate to the VG stack and the VSS pad
STACK_SIZE = 4000
PAD_TO_RF = 2000


# DEVICE ROW
def follower_row(layout, spec):
    """The nmosHV PCell of one row, with its Activ width and height, its gate fingers and its source and drain strips."""
    device = layout.create_cell("nmosHV", "SG13_dev", {
        "model": spec.model, "w": micro(spec.w_row), "l": micro(spec.l), "ng": str(spec.fingers)})
    if device is None:
        raise GeometryError("the SG13_dev library has no nmosHV PCell; is KLAYOUT_PATH set to the kit?")
    activ = db.Region(device.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    if activ.count() != 1:
        raise GeometryError(f"nmosHV drew {activ.count()} Activ regions, expected one")
    area = activ.bbox()
    if area.left != 0 or area.bottom != 0:
        raise GeometryError(f"nmosHV Activ starts at {area.left},{area.bottom}, expected the origin")
    height = area.height()
    fingers = [box for box in shapes_of(device, layout.layer(*LAYERS["GatPoly"])) if box.height() > height]
    strips = [box for box in shapes_of(device, layout.layer(*LAYERS["Metal1"])) if box.height() == height]
    if len(fingers) != spec.fingers or len(strips) != spec.fingers + 1:
        raise GeometryError(f"nmosHV drew {len(fingers)} fingers and {len(strips)} Metal1 strips for ng={spec.fingers}")
    if (height - BUS_GAP) // 2 > MAX_PLATE:
        raise GeometryError(f"finger width {spec.finger_w} um makes {(height - BUS_GAP) // 2} nm supply buses, over {MAX_PLATE} nm")
    return device, area.width(), height, fingers, strips


def draw_row(drawing, row, x0, y0):
    device, width, height, fingers, strips = row
    drawing.place(device, x0, y0)
    half = (height - BUS_GAP) // 2
    buses = {"VINT": (y0, y0 + half), "VIN": (y0 + height - half, y0 + height)}

    # gate strap
    for finger in fingers:
        drawing.box("GatPoly", (x0 + finger.left, y0 + POLY_BAR[1], x0 + finger.right, y0))
        middle = x0 + (finger.left + finger.right) // 2
        drawing.box("Cont", (middle - 80, y0 - 830, middle + 80, y0 - 670))
    drawing.box("GatPoly", (x0 + fingers[0].left, y0 + POLY_BAR[0], x0 + fingers[-1].right, y0 + POLY_BAR[1]))
    drawing.box("Metal1", (x0 + SPINE[0], y0 + GATE_M1[0], x0 + fingers[-1].right, y0 + GATE_M1[1]))

    # source and drain, even strips to VINT
    for index, strip in enumerate(strips):
        middle = x0 + (strip.left + strip.right) // 2
        column = (middle - SD_WIDTH // 2, y0, middle + SD_WIDTH // 2, y0 + height)
        drawing.box("Metal1", column)
        low, high = buses["VINT" if index % 2 == 0 else "VIN"]
        drawing.cuts("Via1", (column[0], low, column[2], high), 35, 50)
    return buses


def draw_tap(drawing, box, gaps=(), inset=0):
    """A ptap strip, its Metal1 broken where the gate spines cross and its contacts kept inset from its ends."""
    drawing.box("Activ", box)
    drawing.box("pSD", (box[0] - TAP_PSD, box[1] - TAP_PSD, box[2] + TAP_PSD, box[3] + TAP_PSD))
    edges = [box[0]] + [edge for gap in gaps for edge in gap] + [box[2]]
    for left, right in zip(edges[::2], edges[1::2]):
        drawing.box("Metal1", (left, box[1], right, box[3]))
        drawing.cuts("Cont", (left, box[1] + inset, right, box[3] - inset))


# MN_CASC
def draw_follower(drawing, spec, height_goal):
    row = follower_row(drawing.layout, spec)
    _, width, height, _, _ = row
    pitch_x, pitch_y = width + COLUMN_GAP, height + ROW_SPACE
    per_column, columns = columns_for_height(spec.rows, pitch_y, height_goal)
    top = (per_column - 1) * pitch_y + height
    right = (columns - 1) * pitch_x + width
    inner = (RING_LEFT, TAP[1], right + RING_RIGHT, top + RING_TOP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    vint_x = (outer[0] - RING_TO_COLLECTOR - COLLECTOR, outer[0] - RING_TO_COLLECTOR)
    vin_x = (vint_x[0] - COLLECTOR_SPACE - COLLECTOR, vint_x[0] - COLLECTOR_SPACE)
    collectors = {"VINT": vint_x, "VIN": vin_x}

    # device rows
    buses = []
    for column in range(columns):
        for index in range(min(per_column, spec.rows - column * per_column)):
            row_buses = draw_row(drawing, row, column * pitch_x, index * pitch_y)
            if column == 0:
                buses.append(row_buses)

    # supply buses, Metal2 to Metal4, out to the collectors
    for index, row_buses in enumerate(buses):
        last_column = (spec.rows - 1 - index) // per_column
        end = last_column * pitch_x + width
        for net, (low, high) in row_buses.items():
            bus = (collectors[net][0], low, end, high)
            for level in ("Metal2", "Metal3", "Metal4"):
                drawing.box(level, bus)
            for via in ("Via2", "Via3"):
                drawing.cuts(via, bus)
            island = (collectors[net][0], low, collectors[net][1], high)
            drawing.box("Metal5", island)
            drawing.cuts("Via4", island)
            drawing.cuts("TopVia1", island)
    for net, (left, right_edge) in collectors.items():
        spine = (left, 0, right_edge, top)
        drawing.box("TopMetal1", spine)
        drawing.box("TopMetal2", spine)
        drawing.cuts("TopVia2", spine)
        drawing.pin("TopMetal2", spine, net)

    # gate spines and bus
    for column in range(columns):
        x0 = column * pitch_x
        drawing.box("Metal1", (x0 + SPINE[0], GATE_M1[0], x0 + SPINE[1], top + VG_BUS[1]))
        drawing.cuts("Via1", (x0 + SPINE[0], top + VG_BUS[0], x0 + SPINE[1], top + VG_BUS[1]))
    vg_bus = (SPINE[0], top + VG_BUS[0], right, top + VG_BUS[1])

    # tap strips and guard ring
    gaps = [(column * pitch_x + SPINE[0] - SPINE_CLEAR, column * pitch_x + SPINE[1] + SPINE_CLEAR) for column in range(columns)]
    for index in range(1, per_column):
        draw_tap(drawing, (inner[0], index * pitch_y + TAP[0], inner[2], index * pitch_y + TAP[1]), gaps)
    sides = ring(inner, RING_WIDTH)
    if not is_closed_ring(sides, inner):
        raise GeometryError("guard ring is not closed")
    bottom, top_side, left, right_side = sides
    for side in (bottom, top_side):
        draw_tap(drawing, side)
    for side in (left, right_side):
        draw_tap(drawing, side, inset=400)
    drawing.box("ThickGateOx", (outer[0] - TGO_MARGIN, outer[1] - TGO_MARGIN, outer[2] + TGO_MARGIN, outer[3] + TGO_MARGIN))

    return {"outer": outer, "bottom_side": bottom, "right_side": (right_side[0], right_side[1] + 400, right_side[2], top),
            "vg_bus": vg_bus, "columns": columns, "per_column": per_column, "bus": (height - BUS_GAP) // 2}


# CF
class CapArray:
    def __init__(self, layout, spec):
        self.unit = layout.create_cell("cmim", "SG13_dev", {"w": micro(spec.w), "l": micro(spec.l)})
        if self.unit is None:
            raise GeometryError("the SG13_dev library has no cmim PCell")
        self.count = spec.units
        self.bottom = db.Region(self.unit.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))).bbox()
        self.top = db.Region(self.unit.begin_shapes_rec(layout.layer(*LAYERS["TopMetal1"]))).bbox()
        self.pitch_x = self.bottom.width() + CAP_GAP
        self.pitch_y = self.bottom.height() + CAP_GAP
        self.rows, self.columns = grid_shape(self.count, self.pitch_x, self.pitch_y, CAP_RATIO)
        self.height = self.rows * self.pitch_y - CAP_GAP

    def plates(self, plate, x, y):
        """Boxes of one plate layer that join every unit placed with its origin at x, y, full rows first."""
        full_rows, last = divmod(self.count, self.columns)
        boxes = [(x + plate.left, y + plate.bottom,
                  x + (self.columns - 1) * self.pitch_x + plate.right, y + (full_rows - 1) * self.pitch_y + plate.top)]
        if last:
            # The short top row joins the full rows across the gap below it.
            boxes.append((x + plate.left, boxes[0][3],
                          x + (last - 1) * self.pitch_x + plate.right, y + full_rows * self.pitch_y + plate.top))
        return boxes


def draw_filter(drawing, spec, caps, follower):
    layout = drawing.layout
    outer = follower["outer"]
    vg_bus = follower["vg_bus"]

    # CF units over MN_CASC, plates joined
    cx = outer[0] - caps.bottom.left
    cy = outer[1] - caps.bottom.bottom
    for number in range(caps.count):
        drawing.place(caps.unit, cx + (number % caps.columns) * caps.pitch_x, cy + (number // caps.columns) * caps.pitch_y)
    bottom_plates = caps.plates(caps.bottom, cx, cy)
    top_plates = caps.plates(caps.top, cx, cy)
    for box in bottom_plates:
        drawing.box("Metal5", box)
    for box in top_plates:
        drawing.box("TopMetal1", box)
    plate = bottom_plates[0]

    # VSS, guard ring up to the bottom plate
    plate_region = db.Region([db.Box(*box) for box in bottom_plates]).merged()
    joined = 0
    for side in (follower["bottom_side"], follower["right_side"]):
        for shared in (db.Region(db.Box(*side)) & plate_region).merged().each():
            if not shared.is_box():
                raise GeometryError("the CF bottom plate meets the guard ring in an odd shape")
            box = shared.bbox()
            drawing.stack((box.left, box.bottom, box.right, box.top), "Metal1", "Metal5")
            joined += 1
    if not joined:
        raise GeometryError("the CF bottom plate covers no side of the guard ring")
    pads_x = max(plate[2], outer[2]) + PLATE_TO_PADS
    vss_pad = (pads_x, plate[1] + 1000, pads_x + STACK_SIZE, plate[1] + 1000 + STACK_SIZE)
    drawing.box("Metal5", (plate[2] - 1000, vss_pad[1], vss_pad[2], vss_pad[3]))
    drawing.stack(vss_pad, "Metal5", "TopMetal2")
    drawing.pin("TopMetal2", vss_pad, "VSS")

    # VG, gate bus to the top plate
    vg_stack = (pads_x, plate[3] - 2000 - STACK_SIZE, pads_x + STACK_SIZE, plate[3] - 2000)
    if vg_stack[1] < vss_pad[3] + 2000:
        raise GeometryError("the CF array is too short for the VG stack above the VSS pad")
    drawing.stack(vg_stack, "Metal2", "TopMetal1")
    drawing.box("TopMetal1", (top_plates[0][2] - 1000, vg_stack[1], vg_stack[2], vg_stack[3]))
    drawing.box("Metal2", (pads_x, min(vg_stack[1], vg_bus[1]), pads_x + STACK_SIZE, max(vg_stack[3], vg_bus[3])))

    # RF, hung from the gate bus
    resistor = layout.create_cell(spec.rf.model, "SG13_dev", {"w": micro(spec.rf.w), "l": micro(spec.rf.l), "b": "0"})
    if resistor is None:
        raise GeometryError(f"the SG13_dev library has no {spec.rf.model} PCell")
    ends = shapes_of(resistor, layout.layer(*LAYERS["Metal1"]))
    if len(ends) != 2:
        raise GeometryError(f"{spec.rf.model} drew {len(ends)} Metal1 ends, expected two")
    low_end, high_end = sorted(ends, key=lambda box: box.bottom)
    rx = pads_x + STACK_SIZE + PAD_TO_RF
    ry = (vg_bus[1] + vg_bus[3]) // 2 - (high_end.bottom + high_end.top) // 2
    ry -= ry % 5
    drawing.place(resistor, rx, ry)
    high = (rx + high_end.left, ry + high_end.bottom, rx + high_end.right, ry + high_end.top)
    low = (rx + low_end.left, ry + low_end.bottom, rx + low_end.right, ry + low_end.top)
    drawing.cuts("Via1", high, 50, 35)
    drawing.cuts("Via1", low, 50, 35)
    drawing.box("Metal2", (vg_bus[0], vg_bus[1], high[2] + 300, vg_bus[3]))
    drawing.pin("Metal2", (high[0] - 300, vg_bus[1], high[2] + 300, vg_bus[3]), "VG")
    vbst = (low[0] - 300, low[1] - 300, low[2] + 300, low[3] + 300)
    drawing.box("Metal2", vbst)
    drawing.pin("Metal2", vbst, "VBST")

    over = plate_region & db.Region(db.Box(*outer))
    return over.area() * layout.dbu ** 2


def build(sizing_path, out_path):
    spec = load_cascode_filter(sizing_path)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cascode_filter")
    drawing = Drawing(layout, top)
    caps = CapArray(layout, spec.cf)
    follower = draw_follower(drawing, spec.mn_casc, caps.height)
    overlap = draw_filter(drawing, spec, caps, follower)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    box = top.dbbox()
    print(f"cascode_filter: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2; "
          f"MN_CASC {follower['columns']} columns of {follower['per_column']} rows under CF {caps.columns} x {caps.rows}; "
          f"supply buses {follower['bus'] / 1000:.2f} um, collectors {COLLECTOR / 1000:.2f} um; "
          f"CF over MN_CASC {overlap:.0f} um2")


def main():
    settings = globals()
    missing = [name for name in ("sizing", "out") if not settings.get(name)]
    if missing:
        print(f"cascode_filter: give {' '.join('-rd ' + name + '=PATH' for name in missing)}", file=sys.stderr)
        return 2
    try:
        build(settings["sizing"], settings["out"])
    except (SizingError, GeometryError) as error:
        print(f"cascode_filter: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main())
