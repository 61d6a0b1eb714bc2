#!/usr/bin/env python3
"""The threshold line at the discriminator's input, from the thline bench's saved run.

Run by signoff after benches/thline.sp (post). Reads the deck (run.sp and its includes) in
$SIGNOFF_DIR to find the net at the `vth` port of the discriminator (subcircuit disc) inside the
instance under test, and the deck's timeline from its .param lines (ten: en rises; t1pe: the
first pulse after ready; t50: the 50 PE pulse); reads that net, ready and DVDD from thline.raw;
and prints, in mV:

    vth_pulse_mv  the largest move of the net from its value 5 ns before t50, over t50 to t50 + 600 ns
    vth_wake_mv   the largest distance of the net from its final value (10 ns before t1pe), from
                  the time ready rises (above DVDD/2, after ten) to that final time
    vth_jump_mv   the same distance, largest from ten to ready (the wake-up transient, for reading)

Exits non-zero, with a message, when the run's log (run.log) shows that an operating point
converged only by ngspice's transient fallback, when a file is missing or garbled, when there is not exactly one
disc under the instance, when a net or parameter is missing, or when ready never rises or rises
after the final time.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, node_name, read_raw  # noqa: E402
from opcheck import LogError, check_log  # noqa: E402
from spicenet import Netlist, NetlistError  # noqa: E402


class MeasureError(Exception):
    pass


def disc_vth_net(net, dut):
    found = net.instances_of("disc", under=dut)
    if len(found) != 1:
        raise NetlistError("%d instances of disc under %s (one expected)" % (len(found), dut))
    path, m = found[0]
    if "vth" not in net.subckts["disc"][0]:
        raise NetlistError("the disc subcircuit has no vth port")
    return m("vth")


def column(names, cols, net):
    for j, v in enumerate(names):
        if node_name(v) == net:
            return cols[j]
    raise RawError("the net %s was not saved" % net)


def value_at(t, v, tx):
    """Linear interpolation of v at time tx."""
    if tx < t[0] or tx > t[-1]:
        raise MeasureError("time %.4g s is outside the run (%.4g to %.4g s)" % (tx, t[0], t[-1]))
    for k in range(1, len(t)):
        if t[k] >= tx:
            if t[k] == t[k - 1]:
                return v[k]
            a = (tx - t[k - 1]) / (t[k] - t[k - 1])
            return v[k - 1] + a * (v[k] - v[k - 1])
    return v[-1]


def largest_move(t, v, ref, t0, t1):
    """max |v - ref| over the samples in [t0, t1]; the window must hold samples."""
    if t1 > t[-1] or t0 < t[0] or t1 <= t0:
        raise MeasureError("window %.4g to %.4g s is outside the run" % (t0, t1))
    d = [abs(x - ref) for tk, x in zip(t, v) if t0 <= tk <= t1]
    if not d:
        raise MeasureError("no sample between %.4g and %.4g s" % (t0, t1))
    return max(d)


def first_rise(t, v, ref, after):
    """The first time after `after` where v crosses above ref (a list, per sample), interpolated."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        if v[k] > ref[k] and v[k - 1] <= ref[k - 1]:
            d0, d1 = v[k - 1] - ref[k - 1], v[k] - ref[k]
            return t[k - 1] + (t[k] - t[k - 1]) * (-d0) / (d1 - d0)
    return None


def measure(t, vth, ready, dvdd, ten, t1pe, t50):
    half = [0.5 * x for x in dvdd]
    tr = first_rise(t, ready, half, ten)
    tfin = t1pe - 10e-9
    if tr is None:
        raise MeasureError("ready never rose after en")
    if tr >= tfin:
        raise MeasureError("ready rose at %.4g s, after the final time %.4g s" % (tr, tfin))
    final = value_at(t, vth, tfin)
    base50 = value_at(t, vth, t50 - 5e-9)
    return {
        "vth_pulse_mv": 1e3 * largest_move(t, vth, base50, t50, t50 + 600e-9),
        "vth_wake_mv": 1e3 * largest_move(t, vth, final, tr, tfin),
        "vth_jump_mv": 1e3 * largest_move(t, vth, final, ten, tr),
        "ready_us": 1e6 * (tr - ten),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="the run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--deck", default="run.sp")
    ap.add_argument("--raw", default="thline.raw")
    ap.add_argument("--dut", default="xdut")
    args = ap.parse_args(argv)
    if not args.dir:
        print("thline: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        check_log(os.path.join(args.dir, "run.log"))
        net = Netlist(os.path.join(args.dir, args.deck))
        vnet = disc_vth_net(net, args.dut.lower())
        ten, t1pe, t50 = net.param("ten"), net.param("t1pe"), net.param("t50")
        names, cols = read_raw(os.path.join(args.dir, args.raw))
        t = cols[0]
        res = measure(t, column(names, cols, vnet), column(names, cols, "ready"),
                      column(names, cols, "dvdd"), ten, t1pe, t50)
    except (LogError, NetlistError, RawError, MeasureError) as e:
        print("thline: %s" % e, file=sys.stderr)
        return 1
    print("thline: the discriminator's vth input is the net %s" % vnet)
    for k in ("vth_pulse_mv", "vth_wake_mv", "vth_jump_mv", "ready_us"):
        print("%s = %.4f" % (k, res[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
