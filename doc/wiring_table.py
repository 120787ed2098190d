import sys
from collections import defaultdict
from pathlib import Path

# RF nodes of the drawn core, and the wire load that the schematic carried for each before the
# core was drawn (fF); a node with no estimate had none
NODES = [
    ("rfin", "RF input", 40),
    ("sw_lb", "low-band switch to Lg", 25),
    ("sw_hb", "high-band switch to Lg", 25),
    ("xlb_g", "low-band gate", 20),
    ("xhb_g", "high-band gate", 20),
    ("src_lb", "low-band source", 15),
    ("src_hb", "high-band source", 15),
    ("casc", "shared cascode node", 30),
    ("xcas_cg", "cascode gate", None),
    ("drain", "cascode drain", 30),
    ("buf_in", "L_peak to damping rppd", 20),
    ("xbuf_in_d", "damping rppd to C_c", 15),
    ("xbuf_bg", "follower gate", None),
    ("xbuf_bs", "follower source", 25),
    ("xbuf_out_lna", "output capacitors to output switch", None),
    ("rfout", "RF output", 25),
    ("xbyp_mid", "bypass pad's common node", None),
]
GROUND = "vss"


class WiringError(Exception):
    pass


def capacitors(path):
    """Wiring capacitors of an extracted netlist, as (net, net, farad)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor needs two nets and a value: {line}")
        try:
            farad = float(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: {words[3]} is not a number") from None
        found.append((words[1], words[2], farad))
    if not found:
        raise WiringError(f"{path}: no wiring capacitors")
    return found


def per_node(found):
    """{net: {other net: fF}} with both directions filled in."""
    coupling = defaultdict(lambda: defaultdict(float))
    for first, second, farad in found:
        if first != second:
            coupling[first][second] += farad * 1e15
            coupling[second][first] += farad * 1e15
    return coupling


def rows(coupling):
    table = []
    for net, role, estimate in NODES:
        if net not in coupling:
            raise WiringError(f"the netlist holds no wiring on {net}")
        around = coupling[net]
        others = {other: value for other, value in around.items() if other != GROUND}
        largest = max(others, key=others.get) if others else None
        table.append([
            f"``{net}``", role, "none" if estimate is None else f"{estimate}",
            f"{sum(around.values()):.1f}", f"{around.get(GROUND, 0.0):.1f}",
            f"{others[largest]:.1f} to ``{largest}``" if largest else "none",
        ])
    return table


def rst(header, body):
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in body] + [rule])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wiring_table.py NETLIST")
    try:
        body = rows(per_node(capacitors(sys.argv[1])))
    except WiringError as error:
        sys.exit(f"wiring_table: {error}")
    print(rst(["Node", "Between", "Schematic estimate (fF)", "Drawn (fF)", "Of which to vss (fF)", "Largest coupling (fF)"],
              body))


if __name__ == "__main__":
    main()
