"""Merges the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a MOS as its own instance, so the extracted core
holds about 1,800 of them against some 60 in the schematic, and ngspice spends
six times as long a time point on it. Fingers on the same four nets (drain and
source in either order) with the same model, length and rfmode are one device:
their widths, finger counts, junction areas and perimeters add. An RF finger is
never merged with a plain one. Every other line, capacitors included, is kept
as it is.
"""
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    low = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * SUFFIX[suffix]
    return float(low)


def finger_key(fields, net=lambda node: node):
    """What makes fingers one device: model, gate, well, the source-drain pair (either
    order) and every parameter that is not summed. net maps a node to the net it
    belongs to. Returns the key and the finger's parameters."""
    drain, gate, source, body, model = fields[1:6]
    params = dict(field.split("=", 1) for field in fields[6:])
    fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
    return (model, net(gate), net(body), frozenset((net(drain), net(source))), fixed), params


def merge(lines):
    merged, output = {}, []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            name, drain, gate, source, body, model = fields[:6]
            key, params = finger_key(fields)
            if any(parameter not in params for parameter in SUMMED + ("l",)):
                raise ValueError("%s: device without %s" % (name, ", ".join(SUMMED + ("l",))))
            fixed = key[4]
            values = {k: number(params[k]) for k in SUMMED}
            values["ng"] = int(params.get("ng", "1"))
            if key not in merged:
                merged[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                               "fixed": fixed, "values": values}
                output.append(key)
            else:
                group = merged[key]
                if drain != group["nets"][0]:
                    values["ad"], values["as"] = values["as"], values["ad"]
                    values["pd"], values["ps"] = values["ps"], values["pd"]
                for k in SUMMED + ("ng",):
                    group["values"][k] += values[k]
        else:
            output.append(line.rstrip("\n"))
    text = []
    for item in output:
        if isinstance(item, tuple):
            group = merged[item]
            values = group["values"]
            parts = [group["name"], *group["nets"], group["model"]]
            parts += ["%s=%.6g" % (k, values[k]) for k in SUMMED]
            parts.append("ng=%d" % values["ng"])
            parts += ["%s=%s" % (k, v) for k, v in group["fixed"]]
            text.append(" ".join(parts))
        else:
            text.append(item)
    return text, len(merged)


def rewrite(argv, script, transform):
    """Reads a netlist, writes what transform makes of it and prints the figures it returns."""
    if len(argv) != 3:
        sys.stderr.write("usage: %s.py EXTRACTED OUTPUT\n" % script)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        text, figures = transform(lines)
    except (OSError, ValueError) as error:
        sys.stderr.write("%s: %s\n" % (script, error))
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* Written by layout/%s.py from %s\n" % (script, argv[1]))
        handle.write("\n".join(text) + "\n")
    for name, value in figures.items():
        print("%s = %d" % (name, value))
    return 0


def merged_netlist(lines):
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("the netlist holds no subcircuit")
    text, devices = merge(lines)
    return text, {"mos_devices": devices}


def main(argv):
    return rewrite(argv, "merge_fingers", merged_netlist)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
