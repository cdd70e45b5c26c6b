# ---------------------------------------------------------------------------
# schematic.py   Writer for the leaf xschem schematics
# ---------------------------------------------------------------------------
"""Places kit devices on a sheet with a labelled stub on every pin.

Each leaf schematic of Veslo is written by a make_veslo_*.py script through
this module, so the schematic text, the device sizes and their reasons stay
in one reviewed place. The scripts are run by `make schematics`.
"""

import sys

HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}"""

# pin offsets of the kit symbols at rotation 0
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
TWO_PINS = ((0, -30), (0, 30))


class Sheet:
    def __init__(self, source):
        self.lines = []
        self.labels = 0
        self.source = source
        self.port_list = []

    # primitives

    def inst(self, symbol, x, y, rot, flip, attrs):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{attrs}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, side):
        self.labels += 1
        rot = {"left": 0, "right": 2, "up": 1, "down": 3}[side]
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, net, side, length=20):
        dx, dy = {"left": (-length, 0), "right": (length, 0), "up": (0, -length), "down": (0, length)}[side]
        self.wire(x, y, x + dx, y + dy, net)
        self.label(x + dx, y + dy, net, side)

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    # ports, in symbol order

    def ports(self, ports, x=-900, y=-600):
        self.port_list = ports
        for index, (name, kind) in enumerate(ports):
            self.inst(f"devices/{kind}.sym", x, y + 40 * index, 0, 0,
                      f"name=p{index + 1} lab={name} sim_pinnumber={index + 1}")

    # kit devices, each with a stub on every pin and its sizing reason beside it

    def mos(self, name, model, x, y, d, g, s, b, w, l, ng=1, why=""):
        kind = model[-4:]
        self.inst(f"sg13g2_pr/{model}.sym", x, y, 0, 0,
                  f"name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X")
        pins = MOS_PINS[kind]
        sides = {"d": "up" if kind == "nmos" else "down", "s": "down" if kind == "nmos" else "up", "g": "left", "b": "right"}
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            px, py = pins[pin]
            self.stub(x + px, y + py, net, sides[pin])
        if why:
            self.text(x + 60, y - 20, why)

    def two_terminal(self, symbol, name, x, y, top, bottom, attrs, why=""):
        self.inst(f"sg13g2_pr/{symbol}.sym", x, y, 0, 0, f"name={name}\n{attrs}\nspiceprefix=X")
        self.stub(x + TWO_PINS[0][0], y + TWO_PINS[0][1], top, "up")
        self.stub(x + TWO_PINS[1][0], y + TWO_PINS[1][1], bottom, "down")
        if why:
            self.text(x + 30, y - 10, why)

    def mim(self, name, x, y, top, bottom, w, l, m=1, why=""):
        self.two_terminal("cap_cmim", name, x, y, top, bottom, f"model=cap_cmim\nw={w}\nl={l}\nm={m}", why)

    def resistor(self, model, name, x, y, top, bottom, w, l, body="vss", why=""):
        self.two_terminal(model, name, x, y, top, bottom, f"w={w}\nl={l}\nmodel={model}\nbody={body}\nb=0\nm=1", why)

    def write(self, path, left):
        """The schematic at path and its symbol beside it, with the ports in left on the symbol's left."""
        note = f"T {{Written by xschem/{self.source}: edit that script, then run make schematics}} -900 -700 0 0 0.3 0.3 {{}}"
        with open(path, "w") as stream:
            stream.write("\n".join([HEADER, note] + self.lines) + "\n")
        directions = {"ipin": "in", "opin": "out", "iopin": "inout"}
        write_symbol(path[:-4] + ".sym", [name for name, _ in self.port_list], left,
                     {name: directions[kind] for name, kind in self.port_list})


def write_symbol(path, ports, left, directions):
    """A box with the ports named in left on its left side and the rest on its right, pins in port order."""
    right = [name for name in ports if name not in left]
    rows = max(len(left), len(right))
    top, bottom = -20 * rows - 20, 20 * rows + 20
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'),
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 80 {top} 80 {bottom} {{}}",
             f"L 4 80 {bottom} -80 {bottom} {{}}", f"L 4 -80 {bottom} -80 {top} {{}}"]
    pins, labels = {}, {}
    for side, names in ((-1, left), (1, right)):
        for index, name in enumerate(names):
            y = top + 40 + 40 * index
            lines.append(f"L 4 {80 * side} {y} {100 * side} {y} {{}}")
            pins[name] = f"B 5 {100 * side - 2.5} {y - 2.5} {100 * side + 2.5} {y + 2.5} {{name={name} dir={directions.get(name, 'inout')}}}"
            labels[name] = f"T {{{name}}} {75 * side} {y - 4} 0 {int(side > 0)} 0.2 0.2 {{}}"
    lines += [pins[name] for name in ports] + [labels[name] for name in ports]
    lines += [f"T {{@symname}} -40 {top - 24} 0 0 0.25 0.25 {{}}", f"T {{@name}} -40 {bottom + 4} 0 0 0.2 0.2 {{}}"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def output_path():
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".sch"):
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.sch")
    return sys.argv[1]
