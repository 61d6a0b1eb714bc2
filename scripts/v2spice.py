#!/usr/bin/env python3
"""Turn a Yosys gate-level netlist of kit standard cells into a SPICE subcircuit.

    v2spice.py build/seq/seq_syn.v -o build/seq/seq_cells.spice \
        --ports "clk rst_n en hit_raw awake pwr fast hit ready"

Each cell instance becomes an X line whose nodes follow the port order of the cell's .subckt
line in the kit's SPICE netlist (never the Verilog order); the cells' power pins go to the
subcircuit's supply ports (DVDD, DVSS). Constants (1'b0, 1'b1) become kit tie cells; an
`assign` between two nets merges them, and one between two ports becomes a kit buffer. The
output includes the kit's SPICE netlist. Anything that can't be converted exactly (an unknown
cell or pin, an open input, a statement not understood, a missing file) stops the script with
an error and a non-zero exit: nothing is skipped.
"""

import argparse
import os
import re
import sys
from collections import OrderedDict

KIT_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_PINS = {"VDD": "power", "VPWR": "power", "VPB": "power", "VSS": "ground", "VGND": "ground", "VNB": "ground"}
TIE = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
BUFFER = ("sg13g2_buf_1", "A", "X")


class ConvertError(Exception):
    pass


def read_text(path, what):
    real = os.path.expandvars(path)
    if "$" in real or not os.path.isfile(real):
        raise ConvertError(f"{what} {path!r}: no such file")
    with open(real, errors="replace") as handle:
        return handle.read()


def kit_subckts(text):
    """{cell name: [pins in .subckt order]} from a SPICE netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[words[1]] = pins
    if not cells:
        raise ConvertError("the kit's SPICE netlist holds no .subckt")
    return cells


def liberty_outputs(text):
    """{cell name: set of output pins} from a Liberty file; used only to allow open outputs."""
    outputs = {}
    for cell, body in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\n\s*cell\s*\(|\Z)", text, re.S):
        outputs[cell] = {pin for pin, direction in
                         re.findall(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*\"?(\w+)", body)
                         if direction == "output"}
    return outputs


# ---- Verilog ----

IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENT}\s*(?:\[\s*\d+\s*\])?|\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def name_of(token):
    """A Verilog name or bit select as one plain string: \\cnt[0] and cnt[0] are both 'cnt[0]'."""
    token = token.strip()
    if token.startswith("\\"):
        return token[1:]
    return re.sub(r"\s+", "", token)


def constant(token):
    match = re.fullmatch(r"(\d*)'([bBhHdD])([0-9a-fA-FxXzZ_]+)", token.strip())
    if not match:
        return None
    digits = match[3].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise ConvertError(f"the constant {token.strip()} is unknown or floating")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[match[2].lower()])
    if value not in (0, 1) or (match[1] and int(match[1]) != 1):
        raise ConvertError(f"the constant {token.strip()} is not one bit")
    return str(value)


def parse_verilog(text):
    """One module: (name, ports in order, {port: direction}, [(cell, instance, {pin: net})], [(lhs, rhs)])."""
    statements = [part.strip() for part in strip_comments(text).split(";")]
    module, ports, directions, wires, instances, assigns, ended = None, [], {}, set(), [], [], False
    for statement in statements:
        if not statement:
            continue
        statement = re.sub(r"\s+", " ", statement)
        if ended:
            raise ConvertError(f"text after endmodule: {statement[:80]!r}")
        if module is None:
            match = re.fullmatch(rf"module ({IDENT}) ?\((.*)\)", statement)
            if not match:
                raise ConvertError(f"expected a module header, found: {statement[:80]!r}")
            module = name_of(match[1])
            ports = [name_of(port) for port in match[2].split(",") if port.strip()]
            continue
        if statement.startswith("endmodule"):
            ended = True
            rest = statement[len("endmodule"):].strip()
            if rest:
                raise ConvertError(f"more than one module, or text after endmodule: {rest[:80]!r}")
            continue
        match = re.fullmatch(rf"(input|output|inout|wire)(?: wire)? (?:\[ ?(\d+) ?: ?(\d+) ?\] )?(.+)", statement)
        if match:
            names = [name_of(name) for name in match[4].split(",")]
            if not all(re.fullmatch(r"\S+", name) for name in names):
                raise ConvertError(f"can't read the declaration: {statement[:80]!r}")
            bits = names
            if match[2] is not None:
                high, low = int(match[2]), int(match[3])
                bits = [f"{name}[{index}]" for name in names for index in range(min(high, low), max(high, low) + 1)]
                if match[1] != "wire":
                    raise ConvertError(f"bus port {names} : run splitnets -ports before writing the netlist")
            if match[1] == "wire":
                wires.update(bits)
            else:
                for name in names:
                    directions[name] = match[1]
            continue
        match = re.fullmatch(rf"assign ({NET}) ?= ?({NET})", statement)
        if match:
            assigns.append((match[1], match[2]))
            continue
        match = re.fullmatch(rf"({IDENT}) ({IDENT}) ?\((.*)\)", statement)
        if match:
            connections = OrderedDict()
            body = match[3].strip()
            for pin, net in re.findall(rf"\.({IDENT}) ?\( ?({NET})? ?\)", body):
                if pin in connections:
                    raise ConvertError(f"instance {match[2]}: pin {pin} connected twice")
                connections[pin] = net or None
            leftover = re.sub(rf"\.({IDENT}) ?\( ?({NET})? ?\)", "", body).replace(",", "").strip()
            if leftover:
                raise ConvertError(f"instance {match[2]}: can't read the connections {leftover[:60]!r} (only .PIN(net) is read)")
            instances.append((name_of(match[1]), name_of(match[2]), connections))
            continue
        raise ConvertError(f"statement not understood: {statement[:80]!r}")
    if module is None or not ended:
        raise ConvertError("no complete module in the netlist")
    for port in ports:
        if port not in directions:
            raise ConvertError(f"port {port} has no direction")
    declared = set(ports) | wires
    used = [token for _, _, connections in instances for token in connections.values() if token is not None]
    used += [token for pair in assigns for token in pair]
    for token in used:
        if constant(token) is None and name_of(token) not in declared:
            raise ConvertError(f"the net {name_of(token)} is used but not declared")
    return module, ports, directions, instances, assigns


# ---- conversion ----

class Nets:
    """Union-find over net names and the constants '0' and '1'."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, one, two):
        self.parent[self.find(one)] = self.find(two)


def spice_name(name):
    return re.sub(r"[^\w]", "_", name)


def convert(verilog, kit, outputs=None, expect_ports=None, power="DVDD", ground="DVSS", include=KIT_SPICE, source=""):
    module, ports, directions, instances, assigns = parse_verilog(verilog)
    if expect_ports is not None and ports != expect_ports:
        raise ConvertError(f"module {module} has the ports {' '.join(ports)}, not {' '.join(expect_ports)}")
    nets = Nets()

    def net_key(token):
        value = constant(token)
        return f"'{value}" if value is not None else name_of(token)

    for lhs, rhs in assigns:
        if constant(lhs) is not None:
            raise ConvertError(f"assign to a constant: {lhs}")
        nets.join(net_key(lhs), net_key(rhs))
    for _, _, connections in instances:
        for net in connections.values():
            if net is not None:
                nets.find(net_key(net))
    for port in ports:
        nets.find(port)

    # Each class of joined nets gets one node: its input port, else its first port, else a net name.
    classes = OrderedDict()
    for net in list(nets.parent):
        classes.setdefault(nets.find(net), []).append(net)
    node, extra = {}, []
    names_used = {spice_name(port): port for port in ports} | {power: power, ground: ground}

    def tie(value, out_node):
        cell, pin = TIE[value]
        if cell not in kit:
            raise ConvertError(f"the kit has no {cell} for a constant {value}")
        extra.append((cell, f"tie_{out_node}", {pin: out_node}))

    def buffer(in_node, out_node):
        cell, pin_in, pin_out = BUFFER
        if cell not in kit:
            raise ConvertError(f"the kit has no {cell} to join two ports")
        extra.append((cell, f"join_{out_node}", {pin_in: in_node, pin_out: out_node}))

    for root, members in classes.items():
        constants = sorted({member[1] for member in members if member.startswith("'")})
        plain = [member for member in members if not member.startswith("'")]
        in_ports = [port for port in ports if port in plain and directions[port] == "input"]
        out_ports = [port for port in ports if port in plain and directions[port] != "input"]
        if len(constants) > 1:
            raise ConvertError(f"the nets {' '.join(plain)} are tied to 0 and to 1 at once")
        if len(in_ports) > 1:
            raise ConvertError(f"the input ports {' '.join(in_ports)} are joined")
        if constants and in_ports:
            raise ConvertError(f"the input port {in_ports[0]} is tied to a constant")
        if in_ports:
            main = in_ports[0]
        elif out_ports:
            main = out_ports[0]
        elif plain:
            main = spice_name(plain[0])
            base, count = main, 1
            while main in names_used and names_used[main] not in plain:
                main, count = f"{base}_{count}", count + 1
            names_used[main] = plain[0]
        else:  # a constant used only in a pin connection
            main = f"tie_{'hi' if constants[0] == '1' else 'lo'}"
        for member in members:
            node[member] = main
        if constants:
            for port in out_ports or [main]:
                tie(constants[0], port)
        else:
            for port in out_ports[1:] if not in_ports else out_ports:
                buffer(main, port)

    lines = [f"* {module} as kit standard cells, converted by scripts/v2spice.py" + (f" from {source}" if source else ""),
             "* Cell port order from the kit's .subckt lines; cell supplies on the subcircuit's supply ports.",
             f".include {include}",
             f".subckt {module} {' '.join(spice_name(port) for port in ports)} {power} {ground}"]
    seen = set()
    for cell, instance, connections, resolved in [(*one, False) for one in instances] + [(*one, True) for one in extra]:
        if cell not in kit:
            raise ConvertError(f"instance {instance}: cell {cell} is not in the kit's SPICE netlist")
        pins = kit[cell]
        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise ConvertError(f"instance {instance}: cell {cell} has no pin {' '.join(unknown)} (its pins: {' '.join(pins)})")
        row = []
        for pin in pins:
            if pin in POWER_PINS:
                if pin in connections:
                    raise ConvertError(f"instance {instance}: supply pin {pin} is connected in the netlist")
                row.append(power if POWER_PINS[pin] == "power" else ground)
            elif resolved and pin in connections:
                row.append(connections[pin])
            elif connections.get(pin) is not None:
                key = f"'{constant(connections[pin])}" if constant(connections[pin]) is not None else name_of(connections[pin])
                row.append(node[key])
            elif outputs is not None and pin in outputs.get(cell, set()):
                row.append(f"nc_{spice_name(instance)}_{pin}")
            else:
                raise ConvertError(f"instance {instance}: pin {pin} of {cell} is open" +
                                   ("" if outputs is not None else " (no Liberty was given to tell an open output)"))
        name = "X" + spice_name(instance)
        if name.lower() in seen:
            raise ConvertError(f"two instances are named {name}")
        seen.add(name.lower())
        lines.append(f"{name} {' '.join(row)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", help="Yosys write_verilog netlist of kit cells")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--kit-spice", default=KIT_SPICE, help="the kit's cell netlist (read for port order, and included)")
    parser.add_argument("--liberty", default=KIT_LIBERTY, help="the kit's Liberty (tells which open pins are outputs)")
    parser.add_argument("--ports", help="the port order that the module must have (space separated)")
    parser.add_argument("--power", default="DVDD")
    parser.add_argument("--ground", default="DVSS")
    args = parser.parse_args(argv)
    try:
        kit = kit_subckts(read_text(args.kit_spice, "kit SPICE netlist"))
        outputs = liberty_outputs(read_text(args.liberty, "Liberty")) if args.liberty else None
        text = convert(read_text(args.netlist, "netlist"), kit, outputs, args.ports.split() if args.ports else None,
                       args.power, args.ground, args.kit_spice, args.netlist)
    except ConvertError as error:
        print(f"v2spice: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
