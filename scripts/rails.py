#!/usr/bin/env python3
"""Worst excursion of the macro's nets past their own domain's rails, from a bench's saved run.

Run by signoff after the wake and startup decks (post): reads the deck (run.sp and what it
includes) and the node voltages the deck wrote (rails.raw) in $SIGNOFF_DIR, and prints

    rail_avdd_v = worst of V - AVDD and AVSS - V over the AVDD-domain nets, V (0 if none passes)
    rail_dvdd_v = the same over the DVDD-domain nets against DVDD and DVSS

with a line naming each worst net, its side and time. The nets are those of the instance under
test (default xdut) and every subcircuit below it, with its pin nets. DVDD domain: the nets of
the sequencer (seq) and of the down shifters (lsdn) except their input, and the up shifters'
(lsup) input and its inverted copy inb; every other net is in the AVDD domain. The supplies are
the nets at the instance's AVDD, AVSS, DVDD and DVSS pins, as simulated (they may ramp).
Exits non-zero, with a message, when the run's log (run.log) shows that an operating point
converged only by ngspice's transient fallback, when a file is missing or garbled, when the instance, a supply
or any net of the instance is missing from the saved data, or when a value is NaN.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, node_name, read_raw  # noqa: E402
from opcheck import LogError, check_log  # noqa: E402
from spicenet import Netlist, NetlistError  # noqa: E402

SUPPLY_PINS = ("avdd", "avss", "dvdd", "dvss")


def domains(net, dut):
    """Map each flattened net of the instance `dut` to 'a' or 'd'; return (map, supplies)."""
    tops = [(inst, nodes, sub) for inst, nodes, sub in net.top if inst == dut]
    if len(tops) != 1 or tops[0][2] not in net.subckts:
        raise NetlistError("no instance %s of a subcircuit in the deck" % dut)
    inst, nodes, sub = tops[0]
    ports = net.subckts[sub][0]
    pins = dict(zip(ports, nodes))
    supplies = {}
    for p in SUPPLY_PINS:
        if p not in pins:
            raise NetlistError("%s (%s) has no %s pin" % (dut, sub, p.upper()))
        supplies[p] = pins[p]
    dom = {}
    skip = set(supplies.values()) | {"0"}

    def put(n, d):
        if n in skip:
            return
        if d == "d" or n not in dom:
            dom[n] = d

    for p, n in pins.items():
        put(n, "a")
    for path, s, m in net.walk():
        if not (path == dut or path.startswith(dut + ".")):
            continue
        for local in net.nets(s):
            put(m(local), "a")
    # DVDD domain: every net of a sequencer or down shifter and of whatever lies inside it
    # (kit cells), except the down shifter's input; and the up shifter's input inverter
    owners = []
    for path, s, m in net.walk():
        if not (path == dut or path.startswith(dut + ".")):
            continue
        if s in ("seq", "lsdn"):
            owners.append((path, m("in") if s == "lsdn" else None))
        elif s == "lsup":
            for local in ("in", "inb"):
                put(m(local), "d")
    for path, s, m in net.walk():
        for owner, keep in owners:
            if path == owner or path.startswith(owner + "."):
                for local in net.nets(s):
                    if m(local) != keep:
                        put(m(local), "d")
    return dom, supplies


def worst(names, cols, dom, supplies):
    """Return {domain: (excursion, net, side, time)} over the saved nets of each domain."""
    index = {}
    for j, v in enumerate(names):
        n = node_name(v)
        if n is not None:
            index[n] = j
    t = cols[0]

    def supply(net):
        if net == "0":
            return [0.0] * len(t)
        if net not in index:
            raise RawError("the supply net %s was not saved" % net)
        return cols[index[net]]

    hi = {"a": supply(supplies["avdd"]), "d": supply(supplies["dvdd"])}
    lo = {"a": supply(supplies["avss"]), "d": supply(supplies["dvss"])}
    missing = sorted(n for n in dom if n not in index)
    if missing:
        raise RawError("%d net(s) of the macro were not saved: %s"
                       % (len(missing), " ".join(missing[:8])))
    out = {}
    for n, d in sorted(dom.items()):
        v = cols[index[n]]
        h, l = hi[d], lo[d]
        for k in range(len(t)):
            up = v[k] - h[k]
            dn = l[k] - v[k]
            e, side = (up, "above") if up >= dn else (dn, "below")
            if d not in out or e > out[d][0]:
                out[d] = (e, n, side, t[k])
    for d, label in (("a", "AVDD"), ("d", "DVDD")):
        if d not in out:
            raise RawError("the macro has no net of the %s domain" % label)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="the run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--deck", default="run.sp")
    ap.add_argument("--raw", default="rails.raw")
    ap.add_argument("--dut", default="xdut")
    args = ap.parse_args(argv)
    if not args.dir:
        print("rails: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        check_log(os.path.join(args.dir, "run.log"))
        net = Netlist(os.path.join(args.dir, args.deck))
        dom, supplies = domains(net, args.dut.lower())
        names, cols = read_raw(os.path.join(args.dir, args.raw))
        res = worst(names, cols, dom, supplies)
    except (LogError, NetlistError, RawError) as e:
        print("rails: %s" % e, file=sys.stderr)
        return 1
    for d, label in (("a", "avdd"), ("d", "dvdd")):
        e, n, side, tk = res[d]
        ref = {"a": ("AVDD", "AVSS"), "d": ("DVDD", "DVSS")}[d][0 if side == "above" else 1]
        print("rails: worst %s-domain net %s, %.4f V %s %s at %.4g us"
              % (label.upper(), n, e, side, ref, tk * 1e6))
        print("rail_%s_v = %.4f" % (label, max(e, 0.0)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
