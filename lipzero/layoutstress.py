"""Diffusion-length stress (SA, SB) of the drawn core's gates, placed on the extracted fingers.

We read every gate (poly over diffusion) from the GDS with KLayout, measure its distances
to the two ends of its diffusion, and name its gate and source/drain nets from the labels
of the top cell. Each extracted finger then takes the SA and SB of a gate of its class.
"""
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class StressError(Exception):
    """A layout or netlist that cannot be read or placed with certainty."""


# SKY130 GDS layers
DRAWING = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20),
}
LABEL_PURPOSES = (5, 16, 20)
LABELLED = {66: "poly", 67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}

# conductors from diffusion up, each pair joined where both are drawn
STACK = [("sd", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_met3"), ("via3_met3", "met4"), ("capm", "via3_capm"), ("via3_capm", "met4"),
         ("met4", "via4"), ("via4", "met5")]

# how far beside a gate edge its source or drain is probed, in nm
PROBE_NM = 10

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


@dataclass(frozen=True)
class Gate:
    """One gate of the layout, with lengths and the position of its centre in nm."""
    model: str
    width: int
    length: int
    gate: str
    ends: frozenset
    sa: int
    sb: int
    x: int
    y: int

    @property
    def kind(self):
        return (self.model, self.width, self.length, self.gate, self.ends)


@dataclass(frozen=True)
class Finger:
    """One MOS line of the extracted core."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int
    length: int

    @property
    def kind(self):
        return (self.model, self.width, self.length, self.gate, frozenset((self.drain, self.source)))


def describe(kind):
    model, width, length, gate, ends = kind
    return (f"{model} W={width / 1000:g} L={length / 1000:g} gate {gate}, "
            f"source/drain {' '.join(sorted(ends))}")


# layout

def layer_region(cell, layout, name):
    number, datatype = DRAWING[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_labels(layout, top):
    """Texts of the top cell alone, by the conductor that they name."""
    labels = defaultdict(list)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LABELLED or info.datatype not in LABEL_PURPOSES:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels[LABELLED[info.layer]].append(shape.text.dup())
    return labels


def nanometres(value, dbu):
    return round(value * dbu * 1000)


class Connectivity:
    """Nets of the flattened top cell, named by its labels."""

    def __init__(self, layers, labels, dbu):
        flat = db.Layout()
        flat.dbu = dbu
        cell = flat.create_cell("flat")
        indexes = {}
        for name, shapes in layers.items():
            indexes[name] = flat.layer(db.LayerInfo(name))
            cell.shapes(indexes[name]).insert(shapes)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.l2n.threads = 1
        self.layers = {name: self.l2n.make_layer(index, name) for name, index in indexes.items()}
        for name in self.layers:
            self.l2n.connect(self.layers[name])
        for lower, upper in STACK:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        # We probe each label ourselves rather than let KLayout name the nets, so that a net
        # with two names is seen.
        self.names = defaultdict(set)
        for name, items in labels.items():
            for text in items:
                net = self.l2n.probe_net(self.layers[name], text.trans.disp.to_p())
                if net is not None:
                    self.names[net.cluster_id].add(text.string)

    def name_at(self, layer, point, what):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            raise StressError(f"{what}: no {layer} to probe")
        names = self.names.get(net.cluster_id, set())
        if len(names) != 1:
            found = " and ".join(sorted(names)) if names else "no label"
            raise StressError(f"{what}: its net carries {found}")
        return next(iter(names))


def inside(shapes, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (shapes & probe).is_empty()


def device_model(gate, regions, where):
    def covered(name):
        overlap = (regions[name] & gate).area()
        if overlap and overlap != gate.area():
            raise StressError(f"{where}: {name} covers part of it")
        return overlap > 0

    if covered("hvi"):
        raise StressError(f"{where}: thick-oxide gates are not read")
    polarity = "pfet" if covered("nwell") else "nfet"
    lvt, hvt = covered("lvtn"), covered("hvtp")
    if lvt and hvt:
        raise StressError(f"{where}: both lvtn and hvtp")
    if hvt and polarity == "nfet":
        raise StressError(f"{where}: hvtp over an nfet")
    return f"sky130_fd_pr__{polarity}_01v8" + ("_lvt" if lvt else "_hvt" if hvt else "")


def channel(polygon, regions, sd, step, dbu):
    """Model, W, L, SA and SB of one gate in dbu, and the points beside it where its nets are probed."""
    box = polygon.bbox()
    centre = box.center()
    where = f"gate at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
    if not polygon.is_box():
        raise StressError(f"{where}: not a rectangle")
    gate = db.Region(box)
    diff = regions["diff"]
    model = device_model(gate, regions, where)

    # the channel runs where the diffusion continues on both sides
    left = db.Point(box.left - step, centre.y)
    right = db.Point(box.right + step, centre.y)
    below = db.Point(centre.x, box.bottom - step)
    above = db.Point(centre.x, box.top + step)
    across_x = inside(sd, left) and inside(sd, right)
    across_y = inside(sd, below) and inside(sd, above)
    if across_x == across_y:
        raise StressError(f"{where}: no diffusion on both sides of its channel, so it sits in no "
                          "diffusion as a transistor")
    if any(inside(diff, point) for point in ((below, above) if across_x else (left, right))):
        raise StressError(f"{where}: its poly ends inside the diffusion")

    if across_x:
        band = db.Box(diff.bbox().left, box.bottom, diff.bbox().right, box.top)
    else:
        band = db.Box(box.left, diff.bbox().bottom, box.right, diff.bbox().top)
    pieces = (diff & db.Region(band)).merged().interacting(gate)
    if pieces.count() != 1 or not next(pieces.each()).is_box():
        raise StressError(f"{where}: its diffusion changes width along the channel")
    extent = pieces.bbox()
    if across_x:
        return dict(where=where, model=model, centre=centre, ends=(left, right),
                    width=box.height(), length=box.width(),
                    sa=box.left - extent.left, sb=extent.right - box.right)
    return dict(where=where, model=model, centre=centre, ends=(below, above),
                width=box.width(), length=box.height(),
                sa=box.bottom - extent.bottom, sb=extent.top - box.top)


def read_gates(path, top_name="core"):
    """Every gate of the layout's top cell, flattened, with its SA, SB and nets."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StressError(f"{path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(top_name)
    if top is None:
        raise StressError(f"{path}: no cell {top_name}")
    dbu = layout.dbu
    regions = {name: layer_region(top, layout, name) for name in DRAWING}

    gates = (regions["poly"] & regions["diff"]).merged()
    if gates.is_empty():
        raise StressError(f"{path}: no gate in {top_name}")
    sd = regions["diff"] - regions["poly"]
    step = max(1, round(PROBE_NM / (dbu * 1000)))
    shapes = [channel(polygon, regions, sd, step, dbu) for polygon in gates.each()]

    # MIM: via3 on capm joins the top plate, elsewhere it joins met3
    conductors = {name: regions[name] for name in
                  ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                   "met4", "via4", "met5", "capm")}
    conductors["sd"] = sd
    conductors["via3_capm"] = regions["via3"] & regions["capm"]
    conductors["via3_met3"] = regions["via3"] - regions["capm"]
    nets = Connectivity(conductors, top_labels(layout, top), dbu)

    found = []
    for shape in shapes:
        where = shape["where"]
        found.append(Gate(
            model=shape["model"],
            width=nanometres(shape["width"], dbu), length=nanometres(shape["length"], dbu),
            gate=nets.name_at("poly", shape["centre"], f"{where}, poly"),
            ends=frozenset(nets.name_at("sd", point, f"{where}, source/drain") for point in shape["ends"]),
            sa=nanometres(shape["sa"], dbu), sb=nanometres(shape["sb"], dbu),
            x=nanometres(shape["centre"].x, dbu), y=nanometres(shape["centre"].y, dbu)))
    return found


# netlist

def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise StressError(f"{where}: {text!r} is not a number") from None


def core_lines(text, cell="core"):
    """Lines of the netlist with continuations joined, and the span of the cell's body."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            if start is not None:
                raise StressError(f"the netlist holds two subcircuits {cell}")
            start = index
        elif start is not None and end is None and fields and fields[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise StressError(f"the netlist holds no complete subcircuit {cell}")
    return lines, start, end


def parse_finger(line):
    fields = line.split()
    name = fields[0]
    if len(fields) < 6 or not MOS_MODEL.match(fields[5]):
        raise StressError(f"{name}: not a MOS line of four nodes and a model")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise StressError(f"{name}: unreadable parameter {field!r}")
        parameters[key.lower()] = value
    for key in ("sa", "sb"):
        if key in parameters:
            raise StressError(f"{name}: already carries {key}")
    for key in ("w", "l"):
        if key not in parameters:
            raise StressError(f"{name}: no {key}")
    return Finger(name=name, drain=fields[1], gate=fields[2], source=fields[3], bulk=fields[4],
                  model=fields[5].lower(),
                  width=round(number(parameters["w"], name) * 1000),
                  length=round(number(parameters["l"], name) * 1000))


def is_mos(line):
    fields = line.split()
    return bool(fields) and fields[0][0] in "Xx" and any(MOS_MODEL.match(field) for field in fields[1:])


def read_fingers(text):
    lines, start, end = core_lines(text)
    fingers = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Mm":
            raise StressError(f"{fields[0]}: a bare MOS line, not a call of the kit's subcircuit")
        if is_mos(line):
            fingers.append(parse_finger(line))
    if not fingers:
        raise StressError("the core holds no MOS line")
    return fingers


# placement

def place(gates, fingers):
    """SA and SB in nm for every finger, by finger name.

    Fingers of one class share model, W, L, gate net and the pair of source/drain nets,
    so they are in parallel and it does not matter which of them takes which gate's SA and
    SB. We pair them in layout order and netlist order only to keep runs repeatable.
    """
    drawn, extracted = defaultdict(list), defaultdict(list)
    for gate in gates:
        drawn[gate.kind].append(gate)
    for finger in fingers:
        extracted[finger.kind].append(finger)

    for kind in sorted(set(drawn) | set(extracted), key=describe):
        if len(drawn[kind]) != len(extracted[kind]):
            raise StressError(f"{describe(kind)}: {len(drawn[kind])} gates in the layout, "
                              f"{len(extracted[kind])} fingers in the extracted netlist")
        bulks = {finger.bulk for finger in extracted[kind]}
        if len(bulks) != 1:
            raise StressError(f"{describe(kind)}: fingers on bulks {' '.join(sorted(bulks))}, "
                              "which the layout reader does not tell apart")

    placed = {}
    for kind, members in extracted.items():
        ordered = sorted(drawn[kind], key=lambda gate: (gate.x, gate.y))
        for finger, gate in zip(members, ordered):
            placed[finger.name] = (gate.sa, gate.sb)
    return placed


def microns(nm):
    return f"{nm / 1000:.4g}"


def stressed_netlist(text, placed, stress=True):
    """The netlist with sa and sb written on every MOS line of the core.

    They go in microns like w and l: the kit's models set .option scale=1u, and ngspice
    scales sa and sb by it too. With stress off the lines are checked and left as they are.
    """
    lines, start, end = core_lines(text)
    out = list(lines)
    for index in range(start + 1, end):
        if not is_mos(lines[index]):
            continue
        name = lines[index].split()[0]
        if name not in placed:
            raise StressError(f"{name}: no gate was placed on it")
        if stress:
            sa, sb = placed[name]
            out[index] = f"{lines[index]} sa={microns(sa)} sb={microns(sb)}"
    return "\n".join(out) + "\n"
