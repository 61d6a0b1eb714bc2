"""Read an ngspice raw file (binary or ascii, real data, one plot) written by `write`."""
import math
import struct


class RawError(Exception):
    pass


def read_raw(path, scale="time"):
    """Return (names, columns): names as written ("time", "v(xdut.gout)", "i(vavdd)"), in lower
    case; columns a list of lists of floats, one per variable. The first variable must be
    `scale` ("frequency" for a noise plot)."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise RawError("cannot read %s: %s" % (path, e))
    nvar = npts = None
    names = []
    flags = ""
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError("%s: header ends without Binary: or Values:" % path)
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = val.strip().lower()
        elif key == "no. variables":
            nvar = _int(val, path)
        elif key == "no. points":
            npts = _int(val, path)
        elif key == "variables":
            if nvar is None:
                raise RawError("%s: variables before their count" % path)
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError("%s: variable list cut short" % path)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 2:
                    raise RawError("%s: garbled variable line" % path)
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if nvar is None or npts is None or len(names) != nvar:
        raise RawError("%s: header lacks the variable or point count" % path)
    if "complex" in flags:
        raise RawError("%s: complex data (an AC plot), not a transient" % path)
    if npts < 1:
        raise RawError("%s: no points" % path)
    cols = [[0.0] * npts for _ in range(nvar)]
    if key == "binary":
        need = 8 * nvar * npts
        body = data[pos:pos + need]
        if len(body) != need:
            raise RawError("%s: binary data cut short (%d of %d bytes)" % (path, len(body), need))
        vals = struct.unpack("<%dd" % (nvar * npts), body)
        cols = [list(vals[j::nvar]) for j in range(nvar)]
    else:
        toks = data[pos:].decode("latin-1").split()
        expect = npts * (nvar + 1)
        if len(toks) < expect:
            raise RawError("%s: ascii data cut short" % path)
        try:
            for k in range(npts):
                base = k * (nvar + 1)
                if int(toks[base]) != k:
                    raise RawError("%s: point %d out of order" % (path, k))
                for j in range(nvar):
                    cols[j][k] = float(toks[base + 1 + j].split(",")[0])
        except ValueError as e:
            raise RawError("%s: garbled ascii data: %s" % (path, e))
    for j, c in enumerate(cols):
        if any(math.isnan(x) or math.isinf(x) for x in c):
            raise RawError("%s: %s holds NaN or infinity" % (path, names[j]))
    if names[0] != scale:
        raise RawError("%s: the first variable is %s, not %s" % (path, names[0], scale))
    return names, cols


def _int(text, path):
    try:
        return int(text.strip())
    except ValueError:
        raise RawError("%s: %r is not a count" % (path, text))


def node_name(var):
    """'v(xdut.gout)' -> 'xdut.gout'; a plain name stays; currents give None."""
    if var.startswith("v(") and var.endswith(")"):
        return var[2:-1]
    if var.startswith("i(") or var.endswith("#branch") or var == "time":
        return None
    return var
