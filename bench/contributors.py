import re
from dataclasses import dataclass

from measure import MeasureError

PATHS = ("lb", "hb")

# Nets of each input path, as lna_core names them
PATH_NETS = {
    "lb": {"g": "xlb_g", "swg": "xlb_swg", "sel": "sel_lb", "clamp": "clamp_lb", "sw": "sw_lb", "gate": "gate_lb",
           "src": "src_lb", "vb": "vb_lb"},
    "hb": {"g": "xhb_g", "swg": "xhb_swg", "sel": "sel_hb", "clamp": "clamp_hb", "sw": "sw_hb", "gate": "gate_hb",
           "src": "src_hb", "vb": "vb_hb"},
}

# PATH DEVICES
# Group, model, gate net (transistors only) and the two channel or end nets
PATH_ROLES = [
    ("Input device", "sg13_lv_nmos", "{g}", {"casc", "{src}"}),
    ("Band switch", "sg13_lv_nmos", "{swg}", {"rfin", "{sw}"}),
    ("Switch gate rhigh", "rhigh", None, {"{sel}", "{swg}"}),
    ("rhigh gate feed", "rhigh", None, {"{vb}", "{g}"}),
    ("Gate clamp", "sg13_lv_nmos", "{clamp}", {"{g}", "vss"}),
    ("Gate DC block MIM", "cap_cmim", None, {"{gate}", "{g}"}),
    ("Gate-source MIM", "cap_cmim", None, {"{g}", "{src}"}),
]

# SHARED DEVICES
SHARED_ROLES = [
    ("Cascode", "sg13_lv_nmos", "xcas_cg", {"casc", "drain"}),
    ("Cascode gate feed", "rhigh", None, {"vcas", "xcas_cg"}),
    ("Cascode gate feed", "cap_cmim", None, {"xcas_cg", "vss"}),
    ("De-Q rppd", "rppd", None, {"drain", "load"}),
    ("Load tuning", "cap_cmim", None, {"load", "xcas_tr"}),
    ("Load tuning", "rppd", None, {"xcas_tr", "xcas_tn"}),
    ("Load tuning", "sg13_lv_nmos", "xcas_tg", {"xcas_tn", "vss"}),
    ("Load tuning", "rhigh", None, {"sel_lb", "xcas_tg"}),
    ("Load tuning", "rhigh", None, {"xcas_tn", "vss"}),
    ("Buffer damping rppd", "rppd", None, {"buf_in", "xbuf_in_d"}),
    ("Buffer coupling MIM", "cap_cmim", None, {"xbuf_in_d", "xbuf_bg"}),
    ("Buffer gate rhigh", "rhigh", None, {"lna", "xbuf_bg"}),
    ("Buffer follower", "sg13_lv_nmos", "xbuf_bg", {"vdd", "xbuf_bs"}),
    ("Buffer current source", "sg13_lv_nmos", "nbias", {"xbuf_bs", "vss"}),
    ("Buffer output MIMs", "cap_cmim", None, {"xbuf_bs", "xbuf_out_lna"}),
    ("Output switch", "sg13_lv_nmos", "xbuf_og", {"xbuf_out_lna", "rfout"}),
    ("Output switch", "rhigh", None, {"lna", "xbuf_og"}),
    ("Output switch", "rhigh", None, {"xbuf_out_lna", "vss"}),
    ("Bypass pad", "sg13_lv_nmos", "xbyp_gin", {"rfin", "xbyp_mid"}),
    ("Bypass pad", "sg13_lv_nmos", "xbyp_gout", {"xbyp_mid", "rfout"}),
    ("Bypass pad", "rhigh", None, {"byp_on", "xbyp_gin"}),
    ("Bypass pad", "rhigh", None, {"byp_on", "xbyp_gout"}),
    ("Bypass pad", "rppd", None, {"xbyp_mid", "vss"}),
    ("rfin bleed rhigh", "rhigh", None, {"rfin", "vss"}),
]

# The bias block reaches the rest of the core only through these nets
BIAS_NETS = {"iref", "en", "band", "byp", "lna", "sel_lb", "sel_hb", "clamp_lb", "clamp_hb", "byp_on", "vb_lb", "vb_hb",
             "nbias", "vcas", "vdd", "vss"}
BIAS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"}

COILS = {
    "xlg_lb": ("Gate coil Lg", "lb"),
    "xlg_hb": ("Gate coil Lg", "hb"),
    "xls_lb": ("Ls and L_load", "lb"),
    "xls_hb": ("Ls and L_load", "hb"),
    "xl_load": ("Ls and L_load", None),
    "xl_peak": ("L_peak", None),
}

IDLE = "Idle path"
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2, "resistor": 2, "capacitor": 2}


@dataclass(frozen=True)
class Device:
    model: str
    nets: tuple


def _statements(text):
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def _subcircuits(text):
    subcircuits, body = {}, None
    for tokens in _statements(text):
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
            subcircuits[tokens[1]] = (ports, body)
        elif tokens[0] == ".ends":
            body = None
        elif body is not None:
            body.append(tokens)
    return subcircuits


def _leaf(tokens):
    name = tokens[0]
    if name[0] == "x":
        words = [token for token in tokens[1:] if "=" not in token]
        return words[-1], tuple(words[:-1])
    if name[0] == "r":
        return "resistor", tuple(tokens[1:3])
    if name[0] == "c":
        return "capacitor", tuple(tokens[1:3])
    raise MeasureError(f"element {name} is neither a subcircuit, a resistor nor a capacitor")


def read_core(text, top="lna_core"):
    """Every leaf device under `top`, by its instance path, with the nets that it connects.

    Nets inside a subcircuit take the instance path joined by underscores, as the extracted
    netlist names them (xlb/g becomes xlb_g), so the schematic and the layout read alike.
    """
    subcircuits = _subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"the netlist holds no subcircuit {top}")
    devices = {}

    def expand(name, nets, prefix):
        ports, body = subcircuits[name]
        for tokens in body:
            model, connected = _leaf(tokens)
            path = f"{prefix}{tokens[0]}"
            outer = tuple(nets.get(net, net if not prefix or net == "0" else f"{prefix.replace('.', '_')}{net}")
                          for net in connected)
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(outer):
                    raise MeasureError(f"{path} gives {len(outer)} nets to {model}, which has {len(inner_ports)} ports")
                expand(model, dict(zip(inner_ports, outer)), f"{path}.")
            else:
                devices[path] = Device(model, outer)

    expand(top, {}, "")
    return devices


def role(device):
    """Group and input path of one device, from its model and the nets that it connects."""
    model, nets = device.model, device.nets
    if model not in TERMINALS:
        raise MeasureError(f"no group takes a {model}")
    if len(nets) != TERMINALS[model]:
        raise MeasureError(f"a {model} with {len(nets)} nets")

    transistor = model.startswith("sg13_lv_")
    gate = nets[1] if transistor else None
    ends = {nets[0], nets[2]} if transistor else set(nets[:2])

    # Drain and source may be swapped in the layout, so the channel is a set
    for path in PATHS:
        for group, kind, gate_net, end_nets in PATH_ROLES:
            named = {net.format(**PATH_NETS[path]) for net in end_nets}
            if kind == model and ends == named and (gate_net is None or gate == gate_net.format(**PATH_NETS[path])):
                return group, path
    for group, kind, gate_net, end_nets in SHARED_ROLES:
        if kind == model and ends == end_nets and gate == gate_net:
            return group, None

    if model in BIAS_MODELS and all(net in BIAS_NETS or net.startswith("xbias_") for net in nets):
        return "Bias", None
    if model == "resistor" and "0" in nets and any(net.startswith("net_") for net in nets):
        return "Floating-net ties", None
    raise MeasureError(f"no group takes a {model} on {' '.join(nets)}")


def device_of(name, core):
    """Group and path of one noise source named as ngspice prints it (n.xdut.xcore.x12.nsg13_lv_nmos)."""
    parts = name.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        raise MeasureError(f"noise source {name} is not inside the macro")
    if parts[2] in COILS:
        return COILS[parts[2]]
    if parts[2] != "xcore":
        raise MeasureError(f"noise source {name} is neither in the core nor in a coil")

    # The longest instance path that the netlist holds is the device, the rest is the model's inside
    inside = parts[3:]
    for length in range(len(inside), 0, -1):
        path = ".".join(inside[:length])
        if path in core:
            return role(core[path])
    raise MeasureError(f"noise source {name} has no device in the core netlist")


def grouped(shares, core, band, split_idle=False):
    """Sum of the shares by group. Every device of the idle input path counts as that path, or
    with split_idle as that path's own group of the device."""
    if band not in PATHS:
        raise MeasureError(f"band {band!r} is not one of {PATHS}")
    for device in core.values():
        if device.model != "capacitor":
            role(device)

    groups = {}
    for name, share in shares.items():
        group, path = device_of(name, core)
        if path is not None and path != band:
            group = f"{IDLE}, {group}" if split_idle else IDLE
        groups[group] = groups.get(group, 0.0) + share
    return groups
