"""Writes an xschem schematic from a device list; used by the scripts beside it."""
import os
import sys

OFFS = {
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "rfpmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"pmos": "sg13g2_pr/sg13_lv_pmos.sym", "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
       "rfpmos": "sg13g2_pr/sg13_lv_rf_pmos.sym",
       "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}


def fmt_um(v):
    s = ("%.3f" % v).rstrip("0").rstrip(".")
    return s + "u"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.pin = 0

    def label(self, x, y, net, flip):
        self.pin += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if flip else 0, self.pin, net))

    def text(self, x, y, s):
        self.lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (s, x, y))

    def mos(self, kind, name, x, y, w, l, ng, d, g, s, b, note=None):
        model = "sg13_lv_" + kind.replace("rf", "")
        rf = " rfmode=1" if kind.startswith("rf") else ""
        self.lines.append("C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1%s model=%s spiceprefix=X}"
                          % (SYM[kind], x, y, name, fmt_um(l), fmt_um(w), ng, rf, model))
        o = OFFS[kind]
        self.label(x + o["d"][0], y + o["d"][1], d, True)
        self.label(x + o["g"][0], y + o["g"][1], g, False)
        self.label(x + o["s"][0], y + o["s"][1], s, True)
        self.label(x + o["b"][0], y + o["b"][1], b, True)
        if note:
            self.text(x + 70, y - 20, note)

    def res(self, name, x, y, w, l, p, m, body, note=None):
        self.lines.append("C {%s} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rppd body=%s spiceprefix=X b=0 m=1}"
                          % (SYM["rppd"], x, y, name, ("%g" % w), ("%g" % l), body))
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        if note:
            self.text(x + 70, y - 20, note)

    def title(self, x, y, s):
        self.lines.append("T {%s} %d %d 0 0 0.5 0.5 {}" % (s, x, y))

    def cap(self, name, x, y, side, top, bottom, note=None):
        self.lines.append("C {%s} %d %d 0 0 {name=%s w=%se-6 l=%se-6 m=1 model=cap_cmim spiceprefix=X}"
                          % (SYM["cmim"], x, y, name, ("%g" % side), ("%g" % side)))
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if note:
            self.text(x + 70, y - 20, note)

    def ports(self, names, x=-400, y=-200):
        for i, n in enumerate(names):
            self.pin += 1
            self.lines.append("C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}" % (x, y + 20 * i, self.pin, n))

    def write(self, path):
        script = os.path.basename(sys.argv[0])
        self.text(-400, -280, "Typed out by xschem/gen/%s: edit the script, not this file" % script)
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
