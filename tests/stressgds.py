"""Small layouts for the stress tests, drawn in nm on a 1 nm grid."""
import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
LVTN = (125, 44)

# one diffusion 6 um long and 2 um wide with three 0.5 um fingers
DIFFUSION = (0, 0, 6000, 2000)
FINGERS = [(1000, 1500), (2500, 3000), (4000, 4500)]
# SA and SB of each finger, from the edges above
DISTANCES = [(1000, 4500), (2500, 3000), (4000, 1500)]


class Drawing:
    """A top cell `core`, optionally turned by 90 degrees so that the channels run along y."""

    def __init__(self, turned=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.turn = db.Trans(db.Trans.R90 if turned else db.Trans.R0)

    def box(self, layer, left, bottom, right, top):
        shape = db.Box(left, bottom, right, top).transformed(self.turn)
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, name, x, y):
        point = self.turn * db.Point(x, y)
        self.top.shapes(self.layout.layer(*MET1_LABEL)).insert(db.Text(name, db.Trans(point.to_v())))

    def contact(self, x, y):
        for layer, half in ((LICON, 85), (LI, 200), (MCON, 85), (MET1, 200)):
            self.box(layer, x - half, y - half, x + half, y + half)

    def write(self, path):
        self.layout.write(str(path))
        return path


def three_fingers(path, turned=False, pfet=False, lvt=False, fingers=FINGERS, labels=("s", "d", "g"),
                  extra_labels=()):
    """Fingers on one diffusion with gate g, sources s and drains d in turn from the left."""
    drawing = Drawing(turned)
    drawing.box(DIFF, *DIFFUSION)
    if pfet:
        drawing.box(NWELL, -2000, -2000, 8000, 4000)
    if lvt:
        drawing.box(LVTN, -500, -500, 6500, 2500)

    # gate fingers joined by a poly bar above the diffusion
    for left, right in fingers:
        drawing.box(POLY, left, -500, right, 2900)
    drawing.box(POLY, -1000, 2500, max(right for _, right in fingers), 2900)
    drawing.contact(-700, 2700)

    # sources tied below, drains above
    for x in (500, 3500):
        drawing.contact(x, 1000)
        drawing.box(MET1, x - 200, -1200, x + 200, 1200)
    drawing.box(MET1, 300, -1200, 3700, -800)
    for x in (2000, 5250):
        drawing.contact(x, 1000)
        drawing.box(MET1, x - 200, 800, x + 200, 3600)
    drawing.box(MET1, 1800, 3200, 5450, 3600)

    for name, (x, y) in zip(labels, ((500, -1000), (2000, 3400), (-700, 2700))):
        if name:
            drawing.label(name, x, y)
    for name, x, y in extra_labels:
        drawing.label(name, x, y)
    return drawing.write(path)
