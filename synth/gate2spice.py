#!/usr/bin/env python3
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

LIBRARY = "sky130_fd_sc_hd"
POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "SUM", "COUT", "COUT_N", "GCLK", "HI", "LO"}
OTHER_SUPPLY_PINS = {"KAPWR", "VPWRIN", "LOWLVPWR"}
PHYSICAL_ONLY = re.compile(rf"^{LIBRARY}__(tap\w*|fill|decap|lpflow_decapkapwr)_\d+$")
PORT_BUFFER = f"{LIBRARY}__buf_2"
TIE_CELL = f"{LIBRARY}__conb_1"
SPICE_GROUNDS = {"0", "gnd"}


class NetlistError(Exception):
    pass


# kit subcircuits

def read_kit(path):
    """Return {cell: [pins]} and {cell: transistor count} from the kit's SPICE file."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error.strerror}")

    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins, bodies, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            bodies[current].append([w for w in words if "=" not in w][-1])
    if not pins:
        raise NetlistError(f"no subcircuits found in kit SPICE {path}")

    counts = {}

    def transistors(cell, depth=0):
        if cell in counts:
            return counts[cell]
        if depth > 20:
            raise NetlistError(f"kit cell {cell} nests too deep")
        total = 0
        for model in bodies.get(cell, []):
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                total += 1
            elif model in bodies:
                total += transistors(model, depth + 1)
        counts[cell] = total
        return total

    for cell in pins:
        transistors(cell)
    return pins, counts


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=#])
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text, source):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: cannot read '{snippet}'")
        kind = match.lastgroup
        if kind in ("name", "escaped", "constant", "number", "symbol"):
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


# Verilog module

@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    header: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def peek(self):
        return self.tokens[self.index]

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.source}:{token.line}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = f"'{text}'" if text is not None else kind
            found = f"'{token.text}'" if token.kind != "end" else "end of file"
            self.fail(f"expected {wanted}, found {found}")
        self.index += 1
        return token

    def accept(self, text):
        if self.peek().kind in ("symbol", "name") and self.peek().text == text:
            self.index += 1
            return True
        return False

    def number(self):
        return int(self.take(kind="number").text)

    def parse(self):
        modules = []
        while self.peek().kind != "end":
            token = self.take(kind="name")
            if token.text != "module":
                self.fail(f"expected 'module', found '{token.text}'", token)
            modules.append(self.module())
        if len(modules) != 1:
            raise NetlistError(f"{self.source}: expected exactly one module, found {len(modules)}")
        return modules[0]

    def module(self):
        module = Module(self.take(kind="name").text)
        if self.accept("#"):
            self.fail("module parameters are not supported")
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module.header.append(self.take(kind="name").text)
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")

        while True:
            token = self.peek()
            if token.kind != "name":
                self.fail(f"unexpected '{token.text or 'end of file'}'")
            keyword = token.text
            if keyword == "endmodule":
                self.index += 1
                break
            if keyword in ("input", "output", "inout", "wire"):
                self.index += 1
                self.declaration(module, keyword)
            elif keyword == "assign":
                self.index += 1
                line = token.line
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    self.fail(f"assign of {len(right)} bits to {len(left)} bits", token)
                module.assigns.append((left, right, line))
            elif keyword in ("reg", "always", "initial", "supply0", "supply1", "parameter",
                             "localparam", "defparam", "generate", "function", "task"):
                self.fail(f"'{keyword}' is not part of a gate netlist")
            else:
                self.instance(module)

        for name in module.header:
            if name not in module.ports:
                self.fail(f"port {name} has no direction")
        for name in module.ports:
            if name not in module.header:
                self.fail(f"{name} is declared as a port but is not in the module header")
        return module

    def range(self):
        if not self.accept("["):
            return None
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return (msb, lsb)

    def declaration(self, module, keyword):
        if keyword != "wire":
            self.accept("wire")
        self.accept("signed")
        width = self.range()
        while True:
            token = self.take(kind="name")
            name = token.text
            if keyword == "wire":
                if name in module.wires and module.wires[name] != width:
                    self.fail(f"wire {name} declared twice with different ranges", token)
                module.wires[name] = width
            else:
                if keyword == "inout":
                    self.fail(f"inout port {name} is not supported", token)
                if name in module.ports:
                    self.fail(f"port {name} declared twice", token)
                module.ports[name] = (keyword, width)
                if name in module.wires and module.wires[name] != width:
                    self.fail(f"port {name} and its wire have different ranges", token)
                module.wires[name] = width
            if self.accept(";"):
                break
            self.take(",")

    def bits_of(self, module, name, token):
        if name not in module.wires:
            self.fail(f"net {name} is not declared", token)
        width = module.wires[name]
        if width is None:
            return [("net", name, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [("net", name, i) for i in range(msb, lsb + step, step)]

    def expression(self, module):
        token = self.peek()
        if self.accept("{"):
            bits = []
            while True:
                bits += self.expression(module)
                if self.accept("}"):
                    return bits
                self.take(",")
        if token.kind == "constant":
            self.index += 1
            return constant_bits(token, self)
        if token.kind == "number":
            self.fail(f"unsized constant '{token.text}'")
        name = self.take(kind="name").text
        bits = self.bits_of(module, name, token)
        if self.accept("["):
            high = self.number()
            low = high
            if self.accept(":"):
                low = self.number()
            self.take("]")
            width = module.wires[name]
            if width is None:
                self.fail(f"{name} is not a bus", token)
            lo, hi = min(width), max(width)
            for index in (high, low):
                if not lo <= index <= hi:
                    self.fail(f"{name}[{index}] is outside [{width[0]}:{width[1]}]", token)
            step = -1 if high >= low else 1
            bits = [("net", name, i) for i in range(high, low + step, step)]
        return bits

    def instance(self, module):
        cell_token = self.take(kind="name")
        if self.accept("#"):
            self.fail(f"parameters on {cell_token.text} are not supported")
        name = self.take(kind="name").text
        instance = Instance(cell_token.text, name, cell_token.line)
        self.take("(")
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"{name}: only named port connections are supported")
                pin_token = self.take(kind="name")
                pin = pin_token.text
                self.take("(")
                bits = [] if self.peek().text == ")" else self.expression(module)
                self.take(")")
                if pin in instance.pins:
                    self.fail(f"{name}: pin {pin} connected twice", pin_token)
                if len(bits) > 1:
                    self.fail(f"{name}: pin {pin} connected to {len(bits)} bits", pin_token)
                instance.pins[pin] = bits[0] if bits else None
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module.instances.append(instance)


def constant_bits(token, parser):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ?_]+)", token.text)
    if not match or not match.group(1):
        parser.fail(f"unsized constant '{token.text}'", token)
    width = int(match.group(1))
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower().replace("?", "z")
    if base == "d":
        if not digits.isdigit():
            parser.fail(f"bad decimal constant '{token.text}'", token)
        text = format(int(digits), "b")
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        text = ""
        for digit in digits:
            if digit in "xz":
                text += digit * size
            else:
                value = int(digit, 16)
                if value >= 1 << size:
                    parser.fail(f"bad digit in constant '{token.text}'", token)
                text += format(value, f"0{size}b")
    if len(text) < width:
        fill = text[0] if text[0] in "xz" else "0"
        text = fill * (width - len(text)) + text
    text = text[-width:]
    return [("const", bit) for bit in text]


# connectivity

class Classes:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[b] = a


def bit_text(bit):
    if bit[0] == "const":
        return f"1'b{bit[1]}"
    return bit[1] if bit[2] is None else f"{bit[1]}[{bit[2]}]"


def port_bits(module, order):
    """Port bits in subcircuit order, with their SPICE names."""
    if order is None:
        order = module.header
    bits, seen = [], set()
    for item in order:
        match = re.fullmatch(r"([^\[\]\s]+)(?:\[(\d+)(?::(\d+))?\])?", item)
        if not match:
            raise NetlistError(f"cannot read port '{item}' of the port order")
        name = match.group(1)
        if name not in module.ports:
            raise NetlistError(f"port order names {name}, which the module does not have")
        width = module.ports[name][1]
        if match.group(2) is None:
            indices = [None] if width is None else \
                list(range(width[0], width[1] + (-1 if width[0] >= width[1] else 1),
                           -1 if width[0] >= width[1] else 1))
        else:
            if width is None:
                raise NetlistError(f"port order gives a range for scalar port {name}")
            high = int(match.group(2))
            low = int(match.group(3)) if match.group(3) is not None else high
            step = -1 if high >= low else 1
            indices = list(range(high, low + step, step))
            for index in indices:
                if not min(width) <= index <= max(width):
                    raise NetlistError(f"port order names {name}[{index}], outside its range")
        for index in indices:
            bit = ("net", name, index)
            if bit in seen:
                raise NetlistError(f"port order names {bit_text(bit)} twice")
            seen.add(bit)
            bits.append(bit)
    for name, (_, width) in module.ports.items():
        indices = [None] if width is None else range(min(width), max(width) + 1)
        for index in indices:
            if ("net", name, index) not in seen:
                raise NetlistError(f"port order leaves out {bit_text(('net', name, index))}")
    return bits


class Namer:
    """SPICE node and instance names, unique without regard to case."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved} | SPICE_GROUNDS

    def claim(self, name):
        key = name.lower()
        if key in self.used:
            raise NetlistError(f"SPICE name {name} is used twice")
        self.used.add(key)
        return name

    def fresh(self, wanted):
        base = re.sub(r"[^A-Za-z0-9_]", "_", wanted)
        if not base[:1].isalpha():
            base = "n" + base
        name, count = base, 1
        while name.lower() in self.used:
            count += 1
            name = f"{base}_{count}"
        self.used.add(name.lower())
        return name


def convert(module, kit_pins, source, port_order=None, power="dvdd", ground="vss"):
    ports = port_bits(module, port_order)
    port_names = {}
    namer = Namer([power, ground])
    for bit in ports:
        spice = bit[1] if bit[2] is None else f"{bit[1]}{bit[2]}"
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", spice):
            raise NetlistError(f"port {bit_text(bit)} has no plain SPICE name")
        port_names[bit] = namer.claim(spice)

    classes = Classes()
    for bit in ports:
        classes.find(bit)
    for left, right, line in module.assigns:
        for a, b in zip(left, right):
            if a[0] == "const":
                raise NetlistError(f"{source}:{line}: assign to a constant")
            classes.join(a, b)

    # cells
    cells, drivers, loads = [], {}, {}
    for instance in module.instances:
        where = f"{source}:{instance.line}"
        if instance.cell not in kit_pins:
            raise NetlistError(f"{where}: unknown cell {instance.cell} "
                               f"(instance {instance.name})")
        if PHYSICAL_ONLY.match(instance.cell):
            continue
        pins = kit_pins[instance.cell]
        for pin, bit in instance.pins.items():
            if pin not in pins:
                raise NetlistError(f"{where}: {instance.cell} has no pin {pin} "
                                   f"(instance {instance.name})")
            if pin in POWER_PINS:
                raise NetlistError(f"{where}: supply pin {pin} of {instance.name} "
                                   f"is connected in the netlist, which is not supported")
        for pin in pins:
            if pin in OTHER_SUPPLY_PINS:
                raise NetlistError(f"{where}: {instance.cell} needs supply {pin}, "
                                   f"which is not supported")
            if pin in POWER_PINS or pin in OUTPUT_PINS:
                continue
            bit = instance.pins.get(pin)
            if bit is None:
                raise NetlistError(f"{where}: input {pin} of {instance.name} "
                                   f"({instance.cell}) is unconnected")
            if bit[0] == "const" and bit[1] not in "01":
                raise NetlistError(f"{where}: input {pin} of {instance.name} "
                                   f"is tied to undefined value {bit[1]}")
            loads.setdefault(classes.find(bit), []).append(instance)
        for pin in pins:
            bit = instance.pins.get(pin)
            if pin in OUTPUT_PINS and bit is not None:
                if bit[0] == "const":
                    raise NetlistError(f"{where}: output {pin} of {instance.name} "
                                       f"drives a constant")
                drivers.setdefault(classes.find(bit), []).append(f"{instance.name}.{pin}")
        cells.append(instance)

    # classes of connected bits
    members = {}
    for bit in list(classes.parent):
        members.setdefault(classes.find(bit), []).append(bit)
    order = {bit: i for i, bit in enumerate(ports)}

    node, buffers, ties = {}, [], []
    for root, group in members.items():
        constants = sorted({bit[1] for bit in group if bit[0] == "const"})
        inputs = sorted((b for b in group if b in order and module.ports[b[1]][0] == "input"),
                        key=order.get)
        outputs = sorted((b for b in group if b in order and module.ports[b[1]][0] == "output"),
                         key=order.get)
        driven = drivers.get(root, [])
        names = [bit_text(b) for b in group if b[0] == "net"]
        nets = ("net " if len(names) == 1 else "nets ") + ", ".join(names)
        sources = len(driven) + len(inputs) + len(constants)

        if any(value not in "01" for value in constants):
            raise NetlistError(f"{nets} tied to an undefined value")
        if sources > 1:
            what = driven + [bit_text(b) for b in inputs] + [f"1'b{c}" for c in constants]
            raise NetlistError(f"{nets} driven more than once: {', '.join(what)}")
        if sources == 0:
            if outputs:
                raise NetlistError(f"output port {bit_text(outputs[0])} is not driven")
            if root in loads:
                raise NetlistError(f"{nets} read by {loads[root][0].name} "
                                   f"but never driven")

        if constants:
            rail = power if constants[0] == "1" else ground
            node[root] = rail
            for bit in outputs:
                ties.append((port_names[bit], constants[0]))
        elif inputs:
            node[root] = port_names[inputs[0]]
            for bit in outputs:
                buffers.append((node[root], port_names[bit]))
        elif outputs:
            node[root] = port_names[outputs[0]]
            for bit in outputs[1:]:
                buffers.append((node[root], port_names[bit]))
        else:
            public = [b for b in group if b[0] == "net" and not b[1].startswith(("_", "$"))]
            bit = min(public or [b for b in group if b[0] == "net"], key=bit_text)
            node[root] = namer.fresh(bit_text(bit))

    position = {name: i for i, name in enumerate(port_names.values())}
    buffers.sort(key=lambda pair: position[pair[1]])
    ties.sort(key=lambda pair: position[pair[0]])

    # instances
    lines, instance_names = [], Namer([])
    for instance in cells:
        connections = []
        for pin in kit_pins[instance.cell]:
            if pin in POWER_PINS:
                connections.append(power if POWER_PINS[pin] == "power" else ground)
            elif instance.pins.get(pin) is None:
                connections.append(namer.fresh(f"{instance.name}_{pin}_open"))
            else:
                connections.append(node[classes.find(instance.pins[pin])])
        name = instance_names.fresh("X" + instance.name)
        lines.append(" ".join([name] + connections + [instance.cell]))

    for source, target in buffers:
        pins = {"A": source, "X": target}
        connections = [pins.get(pin) or (power if POWER_PINS.get(pin) == "power" else ground)
                       for pin in kit_pins[PORT_BUFFER]]
        name = instance_names.fresh(f"Xport_buffer_{target}")
        lines.append(" ".join([name] + connections + [PORT_BUFFER]))
    for target, value in ties:
        spare = namer.fresh(f"{target}_tie_spare")
        pins = {"HI": target, "LO": spare} if value == "1" else {"HI": spare, "LO": target}
        connections = [pins.get(pin) or (power if POWER_PINS.get(pin) == "power" else ground)
                       for pin in kit_pins[TIE_CELL]]
        name = instance_names.fresh(f"Xport_tie_{target}")
        lines.append(" ".join([name] + connections + [TIE_CELL]))

    header = [power, ground] + [port_names[bit] for bit in ports]
    cell_names = [line.split()[-1] for line in lines]
    return header, lines, cell_names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys gate netlist (structural Verilog)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="kit SPICE of the standard cells "
                        "(default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice)")
    parser.add_argument("--ports", help="subcircuit port order, for example "
                        "'clk d[7:0] t[14:0]' (default: module header order)")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("gate2spice: error: give --kit or set PDK_ROOT", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", LIBRARY,
                           "spice", f"{LIBRARY}.spice")

    try:
        kit_pins, kit_transistors = read_kit(kit)
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {args.netlist}: {error.strerror}")
        module = Parser(tokenize(text, args.netlist), args.netlist).parse()
        order = args.ports.split() if args.ports else None
        header, lines, cell_names = convert(module, kit_pins, args.netlist, order,
                                             args.power, args.ground)
    except NetlistError as error:
        print(f"gate2spice: error: {error}", file=sys.stderr)
        return 1

    transistors = sum(kit_transistors[name] for name in cell_names)
    text = [f"* {module.name}: generated by synth/gate2spice.py from {args.netlist}, do not edit",
            f"* {len(cell_names)} cells, {transistors} transistors",
            "",
            f".subckt {module.name} {' '.join(header)}",
            *lines,
            f".ends {module.name}",
            ""]
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(text))
    os.replace(temporary, args.output)
    print(f"gate2spice: {args.output}: {len(cell_names)} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
