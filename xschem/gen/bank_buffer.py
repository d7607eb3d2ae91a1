"""Types out the coarse_bank and out_buffer schematics as xschem text."""
import sys

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
}
SYMS = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
        "cmim": "sg13g2_pr/cap_cmim.sym", "rppd": "sg13g2_pr/rppd.sym"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def device(self, kind, x, y, attrs, nets, note=None):
        self.lines.append(f"C {{{SYMS[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, dx >= 0)
        if note:
            self.text(x + 60, y - 20, note)

    def port(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=io{self.count} lab={net}}}")

    def write(self, path):
        self.text(-600, -480, "Typed out by xschem/gen/bank_buffer.py: edit the script, not this file")
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def mos(kind, name, w, l, ng):
    model = f"sg13_lv_{kind}"
    return f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"


def cap(name, size):
    return f"name={name} w={size} l={size} m=1 model=cap_cmim spiceprefix=X"


def res(name, w, l):
    return f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1"


UNIT_CAP = "6.1e-6"       # unit MIM side in metres
SWITCH_W = 32              # switch width per unit, um
SWITCH_NG = 8              # fingers per unit
PLATE_R_L = "23e-6"        # plate resistor length


SWITCH_NOTES = [
    "32 um per unit: Q above 45 on, off share under 200 fF",
    "2 units",
    "4 units",
    "8 units",
]


def coarse_bank(path):
    sheet = Sheet()
    for index, net in enumerate(["tank_p", "tank_n", "bank0", "bank1", "bank2", "bank3", "vdd", "vss"]):
        sheet.port(-600, -400 + 20 * index, net)

    sheet.device("cmim", -400, 200, cap("CFIX", "6.2e-6"), {"c0": "tank_p", "c1": "tank_n"},
                 "fixed centring cap: 58 fF across the tank (115 fF a side) puts code 8 at 4.9 GHz at tt")

    for bit in range(4):
        units = 2 ** bit
        left = bit * 1400
        top = 0
        sheet.text(left, top - 120, f"BIT {bit}")

        for unit in range(units):
            row = top + unit * 120
            note = "57 fF unit, 43 fF step once the off-state share is taken" if bit == 0 and unit == 0 else None
            sheet.device("cmim", left, row, cap(f"CP{bit}_{unit}", UNIT_CAP), {"c0": "tank_p", "c1": f"plate_a{bit}"}, note)
            sheet.device("cmim", left + 400, row, cap(f"CN{bit}_{unit}", UNIT_CAP), {"c0": "tank_n", "c1": f"plate_b{bit}"})

        base = top + units * 120 + 200
        sheet.device("nmos", left, base, mos("nmos", f"MS{bit}", f"{SWITCH_W * units}u", "0.13u", SWITCH_NG * units),
                     {"D": f"plate_a{bit}", "G": f"bank{bit}", "S": f"plate_b{bit}", "B": "vss"},
                     SWITCH_NOTES[bit])

        sheet.device("pmos", left, base + 200, mos("pmos", f"MP{bit}", "4u", "0.13u", 1),
                     {"D": f"bias{bit}", "G": f"bank{bit}", "S": "vdd", "B": "vdd"},
                     "4u/2u: Ron well below the plate resistors" if bit == 0 else None)
        sheet.device("nmos", left, base + 400, mos("nmos", f"MN{bit}", "2u", "0.13u", 1),
                     {"D": f"bias{bit}", "G": f"bank{bit}", "S": "vss", "B": "vss"})

        sheet.device("rppd", left + 400, base + 200, res(f"RA{bit}", "0.5e-6", PLATE_R_L),
                     {"P": f"bias{bit}", "M": f"plate_a{bit}"},
                     "12 kOhm: MSB plate tau under 12 ns, light tank loading" if bit == 0 else None)
        sheet.device("rppd", left + 400, base + 400, res(f"RB{bit}", "0.5e-6", PLATE_R_L),
                     {"P": f"bias{bit}", "M": f"plate_b{bit}"})
    sheet.write(path)


PAIR_W, PAIR_NG = 60, 12
TAIL_W, TAIL_NG = 380, 38
LOAD_W, LOAD_L = "2e-6", "1.3e-6"


def out_buffer(path):
    sheet = Sheet()
    for index, net in enumerate(["tank_p", "tank_n", "out_p", "out_n", "ibias", "en", "vdd", "vss"]):
        sheet.port(-600, -400 + 20 * index, net)

    sheet.text(0, -160, "BIAS")
    sheet.device("nmos", 0, 200, mos("nmos", "MREF", "5u", "1u", 1),
                 {"D": "ncut", "G": "ibias", "S": "vss", "B": "vss"},
                 "5 um per 50 uA, same L as the v2i diode")
    sheet.device("nmos", 0, 0, mos("nmos", "MCUT", "2u", "0.13u", 1),
                 {"D": "pbias", "G": "en_on", "S": "ncut", "B": "vss"},
                 "drain side, so its drop leaves the mirror exact")
    sheet.device("pmos", 0, -200 + 0, mos("pmos", "MDIO", "10u", "0.2u", 2),
                 {"D": "pbias", "G": "pbias", "S": "vdd", "B": "vdd"},
                 "50 uA unit at 5 uA/um")
    sheet.device("pmos", 600, -200, mos("pmos", "MOFF", "1u", "0.13u", 1),
                 {"D": "pbias", "G": "en_on", "S": "vdd", "B": "vdd"},
                 "holds the tail gate at vdd when disabled")

    sheet.text(0, 400, "ENABLE")
    sheet.device("pmos", 0, 600, mos("pmos", "MIP1", "1u", "0.13u", 1), {"D": "en_b", "G": "en", "S": "vdd", "B": "vdd"}, "logic size, drives two small gates")
    sheet.device("nmos", 0, 800, mos("nmos", "MIN1", "0.5u", "0.13u", 1), {"D": "en_b", "G": "en", "S": "vss", "B": "vss"})
    sheet.device("pmos", 400, 600, mos("pmos", "MIP2", "1u", "0.13u", 1), {"D": "en_on", "G": "en_b", "S": "vdd", "B": "vdd"})
    sheet.device("nmos", 400, 800, mos("nmos", "MIN2", "0.5u", "0.13u", 1), {"D": "en_on", "G": "en_b", "S": "vss", "B": "vss"})

    sheet.text(1200, -160, "PAIR")
    sheet.device("pmos", 1200, -200 + 200, mos("pmos", "MTAIL", f"{TAIL_W}u", "0.2u", TAIL_NG),
                 {"D": "tail", "G": "pbias", "S": "vdd", "B": "vdd"},
                 "38 units, 1.9 mA, buffer under 2.4 mW")
    sheet.device("pmos", 1200, 300, mos("pmos", "MINP", f"{PAIR_W}u", "0.13u", PAIR_NG),
                 {"D": "out_n", "G": "tank_p", "S": "tail", "B": "tail"},
                 "60 um: low Vsg for tail headroom, input under 0.1 pF")
    sheet.device("pmos", 1800, 300, mos("pmos", "MINN", f"{PAIR_W}u", "0.13u", PAIR_NG),
                 {"D": "out_p", "G": "tank_n", "S": "tail", "B": "tail"}, "wells tied to tail, no body effect")
    sheet.device("rppd", 1200, 600, res("RLN", LOAD_W, LOAD_L), {"P": "out_n", "M": "vss"},
                 "200 Ohm: output near 0.2 V, pole above 4.9 GHz with 100 fF")
    sheet.device("rppd", 1800, 600, res("RLP", LOAD_W, LOAD_L), {"P": "out_p", "M": "vss"})
    sheet.write(path)


if __name__ == "__main__":
    coarse_bank(sys.argv[1] + "/coarse_bank.sch")
    out_buffer(sys.argv[1] + "/out_buffer.sch")
