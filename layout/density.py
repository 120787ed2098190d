#!/usr/bin/env python3
import argparse
import fnmatch
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import breadth_first_order, maximum_flow

import rules  # the same GDS reader, from beside this script

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.spice import SimulationError, run  # noqa: E402

# KIT FIGURES
# SG13G2 Process Specification, Rev. 1.2, section 2.15 Maximum Current Densities, for 11 years at
# 105 C, and its sections 2.8 Rppd and 2.9 Rhigh. Lines narrower than 0.36 um on Metal1 and 0.3 um
# on Metal2 to Metal5 are held to the per-um figure, which is below the kit's fixed figure for them.
METALS = [  # name, GDS layer, mA per um of width
    ("Metal1", 8, 1.0),
    ("Metal2", 10, 2.0),
    ("Metal3", 30, 2.0),
    ("Metal4", 50, 2.0),
    ("Metal5", 67, 2.0),
    ("TopMetal1", 126, 15.0),
    ("TopMetal2", 134, 16.0),
]
CUTS = [  # name, GDS layer, mA per cut; cut k lies under metal k
    ("Cont", (6, 0), 0.3),
    ("Via1", (19, 0), 0.4),
    ("Via2", (29, 0), 0.4),
    ("Via3", (49, 0), 0.4),
    ("Via4", (66, 0), 0.4),
    ("TopVia1", (125, 0), 1.4),
    ("TopVia2", (133, 0), 10.0),
]
RESISTORS = {"rppd": 1.2, "rhigh": 0.6}  # mA per um of body width

ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
PIN, TEXT = 2, 25
NAME_PROPERTY = 61  # Magic writes the instance name here

# Edge kinds in the flow graph: metal level, CUT + cut level, or FREE
CUT = 100
FREE = -1
INFINITE = 10**8  # uA, far above any wire and clear of the int32 that the flow works in

# DC PATHS OF LNA_CORE
# A terminal is a port's pin ("port NAME") or the source, drain or resistor-head contacts of the
# instances whose names match a pattern. Each band's copy leg carries over 0.5 mA in its own mode,
# so it has a path on every net from the vdd port through its rail switch, copy units, replica
# cascode and path diode to the vss port. The master and buffer reference legs are set to 50 and
# 100 uA and have none.
PATHS = [  # name, net, from, to, current
    ("load_rdeq", "load", "port load", "rdeq", "cascode"),
    ("rdeq_cascode", "drain", "rdeq", "cas", "cascode"),
    ("cascode_input_lb", "casc", "cas", "inlb*", "path_lb"),
    ("cascode_input_hb", "casc", "cas", "inhb*", "path_hb"),
    ("input_source_lb", "src_lb", "inlb*", "port src_lb", "path_lb"),
    ("input_source_hb", "src_hb", "inhb*", "port src_hb", "path_hb"),
    ("vdd_follower", "vdd", "port vdd", "buf", "follower"),
    ("follower_source", "bs", "buf", "cs", "follower"),
    ("source_vss", "vss", "cs", "port vss", "follower"),
]
for band in ("lb", "hb"):
    PATHS += [
        (f"vdd_switch_{band}", "vdd", "port vdd", f"psw{band}", f"leg_{band}"),
        (f"switch_copy_{band}", f"rail_{band}", f"psw{band}", f"{band}_p*", f"leg_{band}"),
        (f"copy_cascode_{band}", f"vb_{band}", f"{band}_p*", f"rc{band}", f"leg_{band}"),
        (f"cascode_diode_{band}", f"dl_{band}", f"rc{band}", f"d{band}", f"leg_{band}"),
        (f"diode_vss_{band}", "vss", f"d{band}", "port vss", f"leg_{band}"),
    ]
BODIES = [  # name, instance, resistor, current
    ("rdeq_body", "rdeq", "rppd", "cascode"),
]
INNER_NETS = {  # unlabelled net: the source or drain net of a device other than the given one
    "casc": ("cas", "drain"),
    "bs": ("buf", "vdd"),
}
for band in ("lb", "hb"):
    INNER_NETS |= {
        f"rail_{band}": (f"psw{band}", "vdd"),
        f"vb_{band}": (f"{band}_p*", f"rail_{band}"),
        f"dl_{band}": (f"rc{band}", f"vb_{band}"),
    }

# OPERATING POINT
MODES = {"low": 0, "high": 1}  # BAND, with EN high and BYP low
PROBES = {
    "cascode": "-l.xdut.xl_load.l1#branch",
    "path_lb": "l.xdut.xls_lb.l1#branch",
    "path_hb": "l.xdut.xls_hb.l1#branch",
    # The supply less the load coil also holds the bias legs and iref, which errs on the safe side.
    "follower": "-i(vdd) + l.xdut.xl_load.l1#branch",
    "leg_lb": "v.xdut.xcore.vleg_lb#branch",
    "leg_hb": "v.xdut.xcore.vleg_hb#branch",
}
# The drawn netlist numbers its devices afresh at each extraction, so the copy legs are read from
# 0 V sources added in series with the path diodes. Every NMOS between a leg's diode net and vss
# gets its vss side on the source, which then carries the whole leg.
LEGS = {"vleg_lb": "xbias_dl", "vleg_hb": "xbias_dh"}  # source, diode net in the drawn netlist
MACRO = ROOT / "circuit" / "tyrian_twopath.sp"
# The mirror sets every current here, and its mismatch moves a leg by several percent. The operating
# point is therefore run on the kit's mismatch models with the seeds 1 to 16 that signoff gives the
# mirror rows' 16 samples, and each path is held to its largest current over them.
SAMPLES = 16

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.#]*)\s*=\s*({NUMBER})\s*$")


class DensityError(Exception):
    pass


# LAYOUT

def load(path, cell_name=None):
    try:
        return rules.load(path, cell_name)
    except rules.RuleError as error:
        raise DensityError(str(error)) from None


def boxes_of(polygons):
    """Bounding boxes, one row each: left, bottom, right, top."""
    rows = [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in polygons)]
    return np.array(rows, dtype=np.int64).reshape(-1, 4)


def ranges(first_x, last_x, first_y, last_y):
    """Every (item, ix, iy) with ix in [first_x, last_x) and iy in [first_y, last_y) of its item."""
    width = np.maximum(last_x - first_x, 0)
    height = np.maximum(last_y - first_y, 0)
    counts = width * height
    item = np.repeat(np.arange(len(counts)), counts)
    offset = np.arange(counts.sum()) - (np.cumsum(counts) - counts)[item]
    column_height = np.maximum(height[item], 1)
    return item, first_x[item] + offset // column_height, first_y[item] + offset % column_height


class Core:
    """The flattened layout, its nets, port pins and named instances."""

    def __init__(self, path, cell_name=None, inner_nets=INNER_NETS):
        self.path = path
        self.inner_nets = inner_nets
        self.layout, self.cell = load(path, cell_name)
        self.dbu = self.layout.dbu

        # Instances, labels and pins are read before the cell is flattened
        self.instances = {}
        for instance in self.cell.each_inst():
            name = instance.property(NAME_PROPERTY)
            if name is None:
                continue
            pieces = self.instances.setdefault(str(name), {})
            for key, layer in (("cont", CUTS[0][1]), ("gatpoly", GATPOLY), ("polyres", POLYRES)):
                region = pieces.setdefault(key, db.Region())
                index = self.layout.find_layer(*layer)
                if index is None:
                    continue
                shapes = db.Region(instance.cell.begin_shapes_rec(index))
                for transform in instance.cell_inst.each_cplx_trans():
                    region += shapes.transformed(transform)

        self.labels = []
        self.pins = []
        for level, (_, number, _) in enumerate(METALS):
            index = self.layout.find_layer(number, TEXT)
            if index is not None:
                self.labels += [(shape.text_string, level, db.Point(shape.text.x, shape.text.y))
                                for shape in self.cell.shapes(index).each() if shape.is_text()]
            index = self.layout.find_layer(number, PIN)
            self.pins.append(db.Region(self.cell.shapes(index)) if index is not None else db.Region())

        self.cell.flatten(-1, True)
        self.extract()

    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.l2n = l2n

        def layer(spec, name):
            return l2n.make_polygon_layer(self.layout.layer(*spec), name)

        activ = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        polyres = layer(POLYRES, "polyres")
        self.cuts = [layer(spec, name) for name, spec, _ in CUTS]
        self.metals = [layer((number, 0), name) for name, number, _ in METALS]

        # Gate poly parts source from drain, and PolyRes parts a resistor's heads
        diffusion = activ - gatpoly
        poly = gatpoly - polyres
        l2n.register(diffusion, "diffusion")
        l2n.register(poly, "poly")
        stack = [diffusion, self.cuts[0]]
        for metal, cut in zip(self.metals, self.cuts[1:]):
            stack += [metal, cut]
        stack.append(self.metals[-1])
        for conductor in stack + [poly]:
            l2n.connect(conductor)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(self.cuts[0], poly)
        l2n.extract_netlist()

        # Contacts on a source or drain beside a gate, or on a resistor head
        source_drain = diffusion.interacting(activ & gatpoly)
        heads = poly.interacting(polyres)
        self.device_contacts = (self.cuts[0].interacting(source_drain) + self.cuts[0].interacting(heads)).merged()

        self.label_nets = {}
        for name, level, point in self.labels:
            net = l2n.probe_net(self.metals[level], point)
            if net is not None:
                self.label_nets.setdefault(name, {})[net.cluster_id] = net

    # NETS AND TERMINALS

    def net(self, name):
        if name in self.label_nets:
            nets = list(self.label_nets[name].values())
            if len(nets) > 1:
                raise DensityError(f"{self.path}: label {name} stands on {len(nets)} nets")
            return nets[0]
        if name in self.inner_nets:
            return self.inner_net(name, *self.inner_nets[name])
        raise DensityError(f"{self.path}: no label names net {name}")

    def contacts(self, pattern):
        names = [name for name in self.instances if fnmatch.fnmatchcase(name, pattern)]
        if not names:
            raise DensityError(f"{self.path}: no instance matches {pattern}")
        contacts = db.Region()
        for name in names:
            contacts += self.instances[name]["cont"]
        return contacts.merged() & self.device_contacts

    def inner_net(self, name, device, other):
        contacts = self.contacts(device)
        excluded = self.net(other).cluster_id
        found = [net for net in self.l2n.netlist().top_circuit().each_net()
                 if net.cluster_id != excluded and not (self.l2n.shapes_of_net(net, self.cuts[0]) & contacts).is_empty()]
        if len(found) != 1:
            raise DensityError(f"{self.path}: net {name} should be the one source or drain net of {device} "
                               f"besides {other}, but {len(found)} were found")
        return found[0]

    def pin(self, name, net):
        """Metal level and pin boxes of a port label on the net."""
        labels = [(level, point) for label, level, point in self.labels if label == name]
        if not labels:
            raise DensityError(f"{self.path}: no label {name}")
        for level, point in labels:
            under = self.l2n.probe_net(self.metals[level], point)
            if under is None or under.cluster_id != net.cluster_id:
                continue
            pins = self.pins[level].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if not pins.is_empty():
                return level, boxes_of(pins.merged().each())
        return None, None


# FLOW GRAPH

class NetGraph:
    """A net's metal as a grid of cells, and its cuts as edges between the levels.

    Each merged polygon gets its own grid from its corners and the edges of the cuts and pins on it,
    so every cell lies wholly inside metal. A cell edge carries the level's figure times its length,
    so a straight section across a line counts its drawn width exactly. A section that runs
    diagonally between two inner corners counts its x and y extents, which reads up to 1.4 times wide.
    """

    def __init__(self, core, net):
        self.core = core
        self.net = net
        self.scale = core.dbu * 1000  # uA per database unit for 1 mA per um
        l2n = core.l2n

        self.cut_boxes = [boxes_of(l2n.shapes_of_net(net, cut).merged().each()) for cut in core.cuts]
        pin_boxes = [boxes_of((pins & l2n.shapes_of_net(net, metal)).each())
                     for pins, metal in zip(core.pins, core.metals)]
        self.count = 0
        self.edges = [tuple(np.zeros(0) for _ in range(5))]  # u, v, capacity in uA, measure, kind
        self.grids = []
        for level, metal in enumerate(core.metals):
            marks = [self.cut_boxes[level], pin_boxes[level]]
            if level + 1 < len(core.cuts):
                marks.append(self.cut_boxes[level + 1])
            self.grids.append(self.level_grid(level, l2n.shapes_of_net(net, metal).merged(), np.concatenate(marks)))

        # Cont cuts join their Metal1 here, and a terminal's own cuts reach its hub in terminal()
        upper = self.footprint(0, self.cut_boxes[0])
        self.cont_nodes = np.full(len(self.cut_boxes[0]), -1, dtype=np.int64)
        nodes = self.new_nodes(len(self.cut_boxes[0]))
        self.free(nodes[upper[0]], upper[1])
        self.cont_nodes[upper[0]] = nodes[upper[0]]

        # A via is two nodes, one on each metal, joined by the via's figure
        for level in range(1, len(core.cuts)):
            boxes = self.cut_boxes[level]
            lower, upper = self.footprint(level - 1, boxes), self.footprint(level, boxes)
            joined = np.intersect1d(lower[0], upper[0])
            if len(joined) == 0:
                continue
            below, above = self.new_nodes(len(boxes)), self.new_nodes(len(boxes))
            keep = np.isin(lower[0], joined)
            self.free(below[lower[0][keep]], lower[1][keep])
            keep = np.isin(upper[0], joined)
            self.free(above[upper[0][keep]], upper[1][keep])
            capacity = math.floor(CUTS[level][2] * 1000 + 1e-6)
            self.edges.append((below[joined], above[joined], np.full(len(joined), capacity),
                               np.ones(len(joined)), np.full(len(joined), CUT + level)))

        self.u, self.v, self.capacity, self.measure, self.kind = (np.concatenate(column) for column in zip(*self.edges))

    def new_nodes(self, count):
        self.count += count
        return np.arange(self.count - count, self.count, dtype=np.int64)

    def free(self, a, b):
        self.edges.append((a, b, np.full(len(a), INFINITE), np.zeros(len(a)), np.full(len(a), FREE)))

    def level_grid(self, level, region, marks):
        figure = METALS[level][2]
        grids = []
        for polygon in region.each():
            box = polygon.bbox()
            pieces = boxes_of(db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
            inside = marks[(marks[:, 0] < box.right) & (marks[:, 2] > box.left)
                           & (marks[:, 1] < box.top) & (marks[:, 3] > box.bottom)]
            xs = np.unique(np.concatenate([pieces[:, [0, 2]].ravel(),
                                           np.clip(inside[:, [0, 2]], box.left, box.right).ravel()]))
            ys = np.unique(np.concatenate([pieces[:, [1, 3]].ravel(),
                                           np.clip(inside[:, [1, 3]], box.bottom, box.top).ravel()]))
            rows = len(ys) - 1

            _, ix, iy = ranges(np.searchsorted(xs, pieces[:, 0]), np.searchsorted(xs, pieces[:, 2]),
                               np.searchsorted(ys, pieces[:, 1]), np.searchsorted(ys, pieces[:, 3]))
            keys = np.unique(ix * rows + iy)
            nodes = self.new_nodes(len(keys))
            ix, iy = keys // rows, keys % rows

            # Across a vertical boundary the cell's height conducts, across a horizontal one its width
            for step, allowed, length in ((rows, np.ones(len(keys), dtype=bool), np.diff(ys)[iy]),
                                          (1, iy < rows - 1, np.diff(xs)[ix])):
                neighbour = np.minimum(np.searchsorted(keys, keys + step), len(keys) - 1)
                found = allowed & (keys[neighbour] == keys + step)
                self.wire(nodes[found], nodes[neighbour[found]], length[found], level, figure)
            grids.append((box, xs, ys, keys, nodes[0]))
        return grids

    def wire(self, a, b, length, level, figure):
        self.edges.append((a, b, np.floor(figure * length * self.scale + 1e-6), length, np.full(len(a), level)))

    def footprint(self, level, boxes):
        """(box index, cell node) for every cell of the level under each box."""
        items, nodes = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
        for box, xs, ys, keys, base in self.grids[level]:
            chosen = np.nonzero((boxes[:, 0] < box.right) & (boxes[:, 2] > box.left)
                                & (boxes[:, 1] < box.top) & (boxes[:, 3] > box.bottom))[0]
            if len(chosen) == 0:
                continue
            left, right = (np.clip(boxes[chosen, column], box.left, box.right) for column in (0, 2))
            bottom, top = (np.clip(boxes[chosen, column], box.bottom, box.top) for column in (1, 3))
            item, ix, iy = ranges(np.searchsorted(xs, left), np.searchsorted(xs, right),
                                  np.searchsorted(ys, bottom), np.searchsorted(ys, top))
            key = ix * (len(ys) - 1) + iy
            position = np.minimum(np.searchsorted(keys, key), len(keys) - 1)
            present = keys[position] == key
            items.append(chosen[item[present]])
            nodes.append(base + position[present])
        return np.concatenate(items), np.concatenate(nodes)

    def terminal(self, spec, path):
        """Nodes of a terminal with the capacity and kind of the edge from each to its hub."""
        if spec.startswith("port "):
            level, pins = self.core.pin(spec.split(None, 1)[1], self.net)
            nodes = self.footprint(level, pins)[1] if pins is not None else []
            if len(nodes) == 0:
                raise DensityError(f"{path}: terminal {spec} touches no shape of its net")
            return nodes, np.full(len(nodes), INFINITE), np.full(len(nodes), FREE)

        own = self.core.contacts(spec) & self.core.l2n.shapes_of_net(self.net, self.core.cuts[0])
        index = {row: number for number, row in enumerate(map(tuple, self.cut_boxes[0].tolist()))}
        chosen = [index[row] for row in map(tuple, boxes_of(own.merged().each()).tolist()) if row in index]
        nodes = self.cont_nodes[chosen]
        nodes = nodes[nodes >= 0]
        if len(nodes) == 0:
            raise DensityError(f"{path}: terminal {spec} touches no shape of its net")
        return nodes, np.full(len(nodes), math.floor(CUTS[0][2] * 1000 + 1e-6)), np.full(len(nodes), CUT)

    def flow(self, source, sink, limited):
        """Largest current from source to sink in uA, and the limiting section's measure and uA by kind.

        limited keeps the figures of "all", "metal" or "cuts", and the rest conducts freely. The
        flow shares the current out ideally, whereas a real current crowds into the shorter of two
        parallel branches, so a pass on unequal parallel branches is not a proof.
        """
        start, finish, hub_in, hub_out = range(self.count, self.count + 4)
        u = np.concatenate([self.u, np.full(len(source[0]), hub_in), sink[0], [start, hub_out]]).astype(np.int64)
        v = np.concatenate([self.v, source[0], np.full(len(sink[0]), hub_out), [hub_in, finish]]).astype(np.int64)
        capacity = np.concatenate([self.capacity, source[1], sink[1], [INFINITE, INFINITE]]).astype(np.int64)
        measure = np.concatenate([self.measure, np.ones(len(source[0]) + len(sink[0])), [0, 0]])
        kind = np.concatenate([self.kind, source[2], sink[2], [FREE, FREE]]).astype(np.int64)

        if limited == "metal":
            capacity[kind >= CUT] = INFINITE
        elif limited == "cuts":
            capacity[(kind >= 0) & (kind < CUT)] = INFINITE

        # Wires conduct both ways; the two hub edges point from start to finish only
        size = self.count + 4
        both = np.arange(len(u)) < len(u) - 2
        graph = coo_matrix((np.concatenate([capacity, capacity[both]]).astype(np.int32),
                            (np.concatenate([u, v[both]]), np.concatenate([v, u[both]]))),
                           shape=(size, size)).tocsr()
        # Edmonds-Karp, since Dinic took five times as long on the long thin cells of a substrate ring
        result = maximum_flow(graph, start, finish, method="edmonds_karp")

        residual = graph - result.flow
        residual.data = (residual.data > 0).astype(np.int8)
        residual.eliminate_zeros()
        reached = np.zeros(size, dtype=bool)
        reached[breadth_first_order(residual, start, directed=True, return_predecessors=False)] = True
        section = reached[u] != reached[v]
        limits = {}
        for layer in np.unique(kind[section & (kind >= 0)]):
            chosen = section & (kind == layer)
            limits[int(layer)] = (float(measure[chosen].sum()), int(capacity[chosen].sum()))
        return int(result.flow_value), limits


# CHECKS

def check_path(core, graphs, path):
    name, net_name, source, sink, _ = path
    net = core.net(net_name)
    if net.cluster_id not in graphs:
        graphs[net.cluster_id] = NetGraph(core, net)
    graph = graphs[net.cluster_id]
    ends = graph.terminal(source, name), graph.terminal(sink, name)

    allowed, _ = graph.flow(*ends, "all")
    if allowed == 0:
        raise DensityError(f"{name}: {source} and {sink} are not joined in metal on net {net_name}")
    metal, metal_limits = graph.flow(*ends, "metal")
    cuts, cut_limits = graph.flow(*ends, "cuts")

    lines = " + ".join(f"{METALS[level][0]} {measure * core.dbu:.3f} um"
                       for level, (measure, _) in sorted(metal_limits.items()))
    vias = " + ".join(f"{int(measure)} {CUTS[level - CUT][0]}" for level, (measure, _) in sorted(cut_limits.items()))
    return {
        "allowed": allowed,
        "metal": f"{lines}, {metal / 1000:.3f} mA",
        "cuts": f"{vias}, {cuts / 1000:.3f} mA" if cuts < INFINITE else "no cut",
    }


def check_body(core, body):
    """A straight resistor on its drawn width, across the line between its two heads."""
    name, instance, resistor, _ = body
    if instance not in core.instances:
        raise DensityError(f"{core.path}: no instance {instance}")
    pieces = core.instances[instance]
    resistive = pieces["polyres"].merged()
    heads = (pieces["gatpoly"] - resistive).merged().interacting(resistive)
    if resistive.count() != 1 or not next(resistive.each()).is_box():
        raise DensityError(f"{name}: the body of {instance} is not one rectangle")
    if heads.count() != 2:
        raise DensityError(f"{name}: {instance} has {heads.count()} heads, not 2")

    box = next(resistive.each()).bbox()
    first, second = (head.bbox().center() for head in heads.each())
    width = box.width() if abs(second.y - first.y) >= abs(second.x - first.x) else box.height()
    allowed = math.floor(RESISTORS[resistor] * width * core.dbu * 1000 + 1e-6)
    return {"allowed": allowed, "metal": f"{resistor} {width * core.dbu:.3f} um, {allowed / 1000:.3f} mA",
            "cuts": ""}


# OPERATING POINT

def read_operating_point(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DensityError(f"{path}: not a readable operating point") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(("*", "#")):
            continue
        match = FIGURE.match(line)
        if not match:
            raise DensityError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise DensityError(f"{path}: no operating point in the file")
    return values


def currents_of(values, names, path):
    """The greater magnitude of the two modes, in uA rounded up."""
    currents = {}
    for name in names:
        missing = [f"{name}_{mode}" for mode in MODES if f"{name}_{mode}" not in values]
        if missing:
            raise DensityError(f"{path}: the operating point has no {', '.join(missing)}")
        worst = max(abs(values[f"{name}_{mode}"]) for mode in MODES)
        currents[name] = math.ceil(worst * 1e6 - 1e-6)
    return currents


def macro_lines(cell):
    """The macro and its coils, leaving the core to the netlist that signoff hands over."""
    lines = []
    for line in MACRO.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if Path(target).stem == cell:
                continue
            line = f".include {(MACRO.parent / target).resolve()}"
        lines.append(line)
    return lines


def with_leg_sources(netlist, cell, target):
    """The drawn netlist with a 0 V source between each path diode and vss."""
    lines = netlist.read_text().splitlines()
    found = {source: 0 for source in LEGS}
    inside = False
    result = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and lowered[:1] == [".ends"]:
            result += [f"{source} {source}_vss vss 0" for source in LEGS]
            inside = False
        elif inside and len(words) > 5 and lowered[0].startswith("x") and lowered[5].endswith("nmos"):
            for source, net in LEGS.items():
                if {lowered[1], lowered[3]} == {net, "vss"}:
                    words[1 if lowered[1] == "vss" else 3] = f"{source}_vss"
                    line = " ".join(words)
                    found[source] += 1
        result.append(line)
    missing = [f"{net} to vss" for source, net in LEGS.items() if not found[source]]
    if missing:
        raise DensityError(f"{netlist}: no NMOS of {cell} runs from {', '.join(missing)}")
    target.write_text("".join(line + "\n" for line in result))
    return target


def sample_headers(header):
    """The corner's header for each mismatch sample, as signoff writes it for a row of SAMPLES samples."""
    if os.environ.get("SIGNOFF_SEED"):
        return {int(os.environ["SIGNOFF_SEED"]): header.read_text()}  # signoff draws the sample itself

    lines = header.read_text().splitlines()
    swapped = 0
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 3 or words[0].lower() != ".lib":
            continue
        library = Path(words[1])
        mismatch = f"{words[2]}_mismatch"
        if library.is_file() and re.search(rf"^\.lib\s+{re.escape(mismatch)}\s*$", library.read_text(), re.M | re.I):
            lines[number] = f".lib {words[1]} {mismatch}"
            swapped += 1
    seeded = [number for number, line in enumerate(lines) if re.match(r"\.option\b.*\bseed=\d+", line, re.I)]
    if not swapped or len(seeded) != 1:
        raise DensityError(f"{header}: no mismatch section or no single seed option to draw samples from")

    headers = {}
    for seed in range(1, SAMPLES + 1):
        lines[seeded[0]] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[seeded[0]])
        headers[seed] = "".join(line + "\n" for line in lines)
    return headers


def simulate(cell):
    """Operating points of the macro in both modes at the corner, in a command bench's folder.

    Each current is the one of greatest magnitude over the mismatch samples.
    """
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise DensityError(f"{', '.join(missing)} not set; give --op, or run as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = with_leg_sources(Path(os.environ["SIGNOFF_NETLIST"]), cell, folder / "legs.spice")

    control = [".control"]
    for mode, band in MODES.items():
        control += [f"alter vband dc = {band * vdd}", "op"]
        for name, probe in PROBES.items():
            control += [f"let {name}_{mode} = {probe}", f"print {name}_{mode}"]
    # Straight to gmin stepping: a direct first iteration met a singular matrix at buf_in_d in one sample
    body = [
        ".option noopiter",
        f".include {netlist}",
        *macro_lines(cell),
        f"Vdd vdd 0 dc {vdd}",
        "Iref vdd iref dc 100u",
        "Vband band_drive 0 dc 0",
        "Rband band_drive band 100",
        f"Ven en_drive 0 dc {vdd}",
        "Ren en_drive en 100",
        "Vbyp byp 0 dc 0",
        "Rs1 rfin 0 50",
        "Rs2 rfout 0 50",
        "Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath",
        *control,
        ".endc",
        ".end",
    ]

    expect = [f"{name}_{mode}" for mode in MODES for name in PROBES]
    worst = {}
    for seed, header in sample_headers(Path(os.environ["SIGNOFF_HEADER"])).items():
        (folder / f"header_{seed}.spice").write_text(header)
        deck = "\n".join(["* lna_core operating points for the current-density check",
                          f".include {folder / f'header_{seed}.spice'}", *body]) + "\n"
        try:
            values = run(folder, f"density_{seed}", deck, expect=expect, timeout=900)
        except SimulationError as error:
            raise DensityError(str(error)) from None
        for name in expect:
            if name not in worst or abs(values[name]) > abs(worst[name][0]):
                worst[name] = (values[name], seed)

    printed = [line for name in expect
               for line in (f"* sample {worst[name][1]}", f"{name} = {worst[name][0]!r}")]
    operating_point = folder / "operating_point.txt"
    operating_point.write_text("".join(line + "\n" for line in printed))
    return read_operating_point(operating_point), operating_point


# TABLES

def read_paths(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
        paths = [(entry["name"], entry["net"], entry["from"], entry["to"], entry["current"])
                 for entry in table.get("path", [])]
        bodies = [(entry["name"], entry["instance"], entry["resistor"], entry["current"])
                  for entry in table.get("body", [])]
        inner = {name: (entry["device"], entry["other"]) for name, entry in table.get("nets", {}).items()}
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise DensityError(f"{path}: not a readable path table ({error})") from None
    unknown = [body[2] for body in bodies if body[2] not in RESISTORS]
    if unknown:
        raise DensityError(f"{path}: no figure for resistor {unknown[0]}")
    if not paths and not bodies:
        raise DensityError(f"{path}: no path")
    return paths, bodies, inner


def markdown(rows):
    lines = ["| Path | Net | Current (mA) | Narrowest metal | Fewest cuts | Allowed (mA) | Utilisation | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['net']} | {row['current'] / 1000:.3f} | {row['metal']} | "
                     f"{row['cuts']} | {row['allowed'] / 1000:.3f} | {row['utilisation']:.3f} | "
                     f"{'over' if row['over'] else 'ok'} |")
    return "".join(line + "\n" for line in lines)


def main():
    parser = argparse.ArgumentParser(description="Check the DC paths of a drawn core against the current densities.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--op", help="operating point, NAME_low and NAME_high in A (default: simulate the macro)")
    parser.add_argument("--paths", help="path table in TOML (default: the paths of lna_core)")
    parser.add_argument("--table", help="markdown table to write (default: density.md in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    started = time.monotonic()

    try:
        paths, bodies, inner = read_paths(arguments.paths) if arguments.paths else (PATHS, BODIES, INNER_NETS)
        core = Core(arguments.gds, arguments.cell, inner)
        graphs = {}
        rows = [dict(check_path(core, graphs, path), name=path[0], net=path[1], current=path[4]) for path in paths]
        rows += [dict(check_body(core, body), name=body[0], net=f"{body[1]} body", current=body[3])
                 for body in bodies]
        layout_seconds = time.monotonic() - started

        if arguments.op:
            values, source = read_operating_point(arguments.op), arguments.op
        else:
            values, source = simulate(core.cell.name)
        currents = currents_of(values, sorted({row["current"] for row in rows}), source)
    except DensityError as error:
        sys.exit(f"density: {error}")

    for row in rows:
        row["current"] = currents[row["current"]]
        row["utilisation"] = math.ceil(row["current"] / row["allowed"] * 1000) / 1000
        row["over"] = row["current"] > row["allowed"]

    table = markdown(rows)
    print(table, end="")
    print(f"The layout took {layout_seconds:.1f} s and the whole check {time.monotonic() - started:.1f} s.")
    target = arguments.table or (os.environ.get("SIGNOFF_DIR") and Path(os.environ["SIGNOFF_DIR"]) / "density.md")
    if target:
        Path(target).write_text(table)

    print(f"paths_over = {sum(row['over'] for row in rows)}")
    print(f"utilisation_max = {max(row['utilisation'] for row in rows):.3f}")
    for row in rows:
        print(f"{row['name']}_utilisation = {row['utilisation']:.3f}")


if __name__ == "__main__":
    main()
