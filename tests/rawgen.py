"""Write small ngspice raw files for the scripts' tests."""
import struct


def write_raw(path, names, cols, binary=True):
    """names: variable names as ngspice writes them ("time", "v(x.y)"); cols: equal-length lists."""
    n = len(cols[0])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: %d" % len(names), "No. Points: %d" % n, "Variables:"]
    for j, name in enumerate(names):
        kind = "time" if j == 0 else ("current" if name.startswith("i(") else "voltage")
        head.append("\t%d\t%s\t%s" % (j, name, kind))
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            for k in range(n):
                f.write(struct.pack("<%dd" % len(cols), *[c[k] for c in cols]))
        else:
            f.write(("\n".join(head) + "\nValues:\n").encode())
            for k in range(n):
                f.write((" %d" % k).encode())
                for c in cols:
                    f.write(("\t%.15e\n" % c[k]).encode())
