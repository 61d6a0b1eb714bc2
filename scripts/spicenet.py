"""Read the hierarchy of an ngspice deck: subcircuits, their ports and instances, and the
flattened names that ngspice gives their nets (lower case, "x1.x2.net" inside instances).

Only what the bench scripts need: .subckt/.ends, X lines, .include (relative to the including
file), .param, continuation lines and comments. Element lines other than X are not parsed.
"""
import os
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix ("2.6u", "10meg", "1e-6")."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\s*", text.lower())
    if not m:
        raise NetlistError("not a number: %r" % text)
    value, unit = float(m.group(1)), m.group(2)
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(s):
            return value * SUFFIX[s]
    if unit and not unit.isalpha():
        raise NetlistError("not a number: %r" % text)
    return value


def _logical_lines(path, seen=None):
    """The deck's lines with continuations joined and includes expanded, in lower case."""
    seen = seen or set()
    real = os.path.realpath(path)
    if real in seen:
        raise NetlistError("include loop at %s" % path)
    seen = seen | {real}
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise NetlistError("cannot read %s: %s" % (path, e))
    lines = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise NetlistError("continuation without a line in %s" % path)
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
    out = []
    in_control = False
    for s in lines:
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            parts = s.split(None, 1)
            if len(parts) < 2:
                raise NetlistError("empty include in %s" % path)
            name = os.path.expandvars(parts[1].strip().strip("'\""))
            if "$" in name:
                raise NetlistError("include %s: a variable is not set" % parts[1])
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            out.extend(_logical_lines(name, seen))
            continue
        out.append(low.split(";")[0].split(" $ ")[0].strip())
    return out


class Netlist:
    """subckts: name -> (ports, [(inst, nodes, subckt)]); top: [(inst, nodes, subckt)]."""

    def __init__(self, path):
        self.subckts = {}
        self.top = []
        self.params = {}
        stack = []
        for s in _logical_lines(path):
            tok = s.split()
            if tok[0] == ".subckt":
                if len(tok) < 2:
                    raise NetlistError("a .subckt without a name")
                ports = [t for t in tok[2:] if "=" not in t and t != "params:"]
                stack.append((tok[1], ports, []))
            elif tok[0] == ".ends":
                if not stack:
                    raise NetlistError(".ends without .subckt")
                name, ports, insts = stack.pop()
                self.subckts[name] = (ports, insts)
            elif tok[0] == ".param" and not stack:
                body = " ".join(tok[1:])
                for k, v in re.findall(r"(\w+)\s*=\s*([^\s=]+)", body):
                    self.params[k] = v
            elif tok[0].startswith("x"):
                words = [t for t in tok[1:] if "=" not in t]
                if len(words) < 1:
                    raise NetlistError("an instance without a subcircuit: %s" % s)
                inst = (tok[0], words[:-1], words[-1])
                (stack[-1][2] if stack else self.top).append(inst)
            elif tok[0][0] in "rcld" and stack and len(tok) >= 3:
                # two-terminal elements: their nets, as an instance of no subcircuit; a
                # resistor of 1 Tohm or more (the extraction's tie of a floating piece) is none
                if tok[0][0] == "r" and len(tok) >= 4 and _huge(tok[3]):
                    continue
                stack[-1][2].append((tok[0], tok[1:3], None))
        if stack:
            raise NetlistError("unterminated .subckt %s" % stack[-1][0])

    def param(self, name):
        """A top-level .param as a number."""
        if name not in self.params:
            raise NetlistError("no .param %s in the deck" % name)
        return spice_number(self.params[name].strip("{}"))

    def walk(self):
        """Yield (path, subckt, netmap) for every instance of a known subcircuit, depth first.
        path is the flattened instance name ("xdut.xafe"); netmap maps each local net of the
        subcircuit (ports and internal nets) to its flattened name."""
        def visit(insts, prefix, netmap):
            for inst, nodes, sub in insts:
                if sub not in self.subckts:
                    continue
                ports, children = self.subckts[sub]
                if len(ports) != len(nodes):
                    raise NetlistError("%s%s has %d nodes, %s has %d ports"
                                       % (prefix, inst, len(nodes), sub, len(ports)))
                path = prefix + inst
                local = {}
                for p, n in zip(ports, nodes):
                    local[p] = netmap(n)
                inner = _Inner(path, local)
                yield path, sub, inner
                yield from visit(children, path + ".", inner)

        yield from visit(self.top, "", _top_net)

    def nets(self, subckt):
        """The local nets of a subcircuit: its ports and every net that a device touches. A net
        that only capacitors touch (in an extracted netlist, the body of a resistor between its
        contacts) holds no node of the circuit and is left out."""
        ports, insts = self.subckts[subckt]
        out = list(ports)
        for inst, nodes, _ in insts:
            if inst[0] == "c":
                continue
            for n in nodes:
                if n not in out:
                    out.append(n)
        return out

    def instances_of(self, subckt, under=""):
        """The flattened paths and net maps of every instance of a subcircuit, below a prefix."""
        return [(p, m) for p, s, m in self.walk() if s == subckt and
                (not under or p == under or p.startswith(under + "."))]


def _huge(text):
    try:
        return spice_number(text) >= 1e12
    except (NetlistError, ValueError):
        return False


def _top_net(n):
    return n


class _Inner:
    """The flattened name of a net seen inside an instance."""

    def __init__(self, path, ports):
        self.path = path
        self.ports = ports

    def __call__(self, n):
        if n == "0" or n == "gnd":
            return "0"
        if n in self.ports:
            return self.ports[n]
        return self.path + "." + n
