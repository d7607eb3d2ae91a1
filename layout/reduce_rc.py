"""Reduces Magic's resistance-extracted core to one device per merged group.

Magic gives every finger of a MOS its own terminal nodes, each tied to the
net's wire network through its own resistors, so the netlist holds about 1,900
devices and ngspice spends far too long on a time point. The fingers that
layout/merge_fingers.py would merge (same model, length, gate, body and
source-drain nets) are tied together here at each terminal: all their nodes on
one net become one node. Every wire resistor and capacitor outside those node
groups is kept, so a finger group reaches its ports through the parallel
combination of its fingers' own paths. The resistance inside a group (from one
finger's contact to the next along the device) is what is dropped. Resistors
and capacitors in parallel are then combined, internal nodes with no
capacitance joined by exactly two resistors are folded into one, and the
fingers are merged.
"""
import sys
from collections import defaultdict

import merge_fingers

MOS_MODELS = merge_fingers.MOS_MODELS


def net_of(node):
    return node.split("__", 1)[0]


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = self.parent.setdefault(node, node)
        while root != self.parent[root]:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def parse(lines):
    header, devices, resistors, capacitors, others = None, [], [], [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            header = fields
        elif word == ".ends":
            continue
        elif word.startswith(".") or word.startswith("+"):
            raise ValueError("unexpected line: %s" % line.strip())
        elif word[0] == "x" and len(fields) > 5 and fields[5] in MOS_MODELS:
            devices.append(fields)
        elif word[0] == "r" and len(fields) == 4:
            resistors.append((fields[1], fields[2], merge_fingers.number(fields[3])))
        elif word[0] == "c" and len(fields) == 4:
            capacitors.append((fields[1], fields[2], merge_fingers.number(fields[3])))
        elif word[0] == "x":
            others.append(fields)
        else:
            raise ValueError("unexpected line: %s" % line.strip())
    if header is None:
        raise ValueError("no subcircuit")
    return header, devices, resistors, capacitors, others


# FINGER GROUPS
def tie_fingers(devices, groups):
    members = defaultdict(list)
    for fields in devices:
        key, _ = merge_fingers.finger_key(fields, net_of)
        members[key].append(tuple(fields[1:5]))
    # Drain and source swap from finger to finger, so they are tied by net. The
    # gate and the well are tied apart from them even where the net is the same.
    for fingers in members.values():
        first = {}
        for nodes in fingers:
            for role, node in zip(("channel", "gate", "channel", "body"), nodes):
                key = (role, net_of(node))
                if key in first:
                    groups.join(first[key], node)
                else:
                    first[key] = node
    return len(members)


def representative(groups, ports):
    # A port keeps its own name, so that the subcircuit's pins stay connected.
    name = {}
    members = defaultdict(list)
    for node in list(groups.parent):
        members[groups.find(node)].append(node)
    for root, nodes in members.items():
        chosen = [node for node in nodes if node in ports]
        if len(chosen) > 1:
            raise ValueError("ports %s tied together" % ", ".join(chosen))
        label = chosen[0] if chosen else min(nodes)
        for node in nodes:
            name[node] = label
    return name


# PARALLEL AND SERIES ELEMENTS
def combine(resistors, capacitors, rename):
    conductance = defaultdict(float)
    for first, second, value in resistors:
        first, second = rename(first), rename(second)
        if first == second:
            continue
        if value <= 0.0:
            raise ValueError("resistor of %g Ohm between %s and %s" % (value, first, second))
        conductance[tuple(sorted((first, second)))] += 1.0 / value
    capacitance = defaultdict(float)
    for first, second, value in capacitors:
        first, second = rename(first), rename(second)
        if first != second:
            capacitance[tuple(sorted((first, second)))] += value
    return conductance, capacitance


def fold_series(conductance, capacitance, kept):
    touched = set(kept)
    for first, second in capacitance:
        touched.update((first, second))
    changed = True
    folded = 0
    while changed:
        changed = False
        neighbours = defaultdict(list)
        for pair in conductance:
            neighbours[pair[0]].append(pair)
            neighbours[pair[1]].append(pair)
        for node, pairs in neighbours.items():
            if node in touched or len(pairs) != 2:
                continue
            if any(pair not in conductance for pair in pairs):
                continue
            ends = [pair[0] if pair[1] == node else pair[1] for pair in pairs]
            if ends[0] == ends[1]:
                continue
            resistance = sum(1.0 / conductance.pop(pair) for pair in pairs)
            key = tuple(sorted(ends))
            conductance[key] = conductance.get(key, 0.0) + 1.0 / resistance
            folded += 1
            changed = True
    return folded


def model_index(fields):
    return max(index for index, field in enumerate(fields) if "=" not in field)


def reduce(lines):
    header, devices, resistors, capacitors, others = parse(lines)
    ports = set(header[2:])
    groups = Groups()
    count = tie_fingers(devices, groups)
    name = representative(groups, ports)

    def rename(node):
        return name.get(node, node)

    conductance, capacitance = combine(resistors, capacitors, rename)
    kept = set(ports)
    for fields in devices:
        kept.update(rename(node) for node in fields[1:5])
    for fields in others:
        kept.update(rename(node) for node in fields[1:model_index(fields)])
    folded = fold_series(conductance, capacitance, kept)

    text = [" ".join(header)]
    for fields in devices:
        text.append(" ".join([fields[0]] + [rename(node) for node in fields[1:5]] + fields[5:]))
    for fields in others:
        index = model_index(fields)
        text.append(" ".join([fields[0]] + [rename(node) for node in fields[1:index]]
                             + fields[index:]))
    for index, ((first, second), value) in enumerate(sorted(conductance.items())):
        text.append("Rr%d %s %s %.6g" % (index, first, second, 1.0 / value))
    for index, ((first, second), value) in enumerate(sorted(capacitance.items())):
        text.append("Cr%d %s %s %.6g" % (index, first, second, value))
    text.append(".ends")
    merged, mos = merge_fingers.merge(text)
    figures = {"finger_groups": count, "mos_devices": mos, "resistors_in": len(resistors),
               "resistors_out": len(conductance), "capacitors_in": len(capacitors),
               "capacitors_out": len(capacitance), "series_folded": folded}
    return merged, figures


def main(argv):
    return merge_fingers.rewrite(argv, "reduce_rc", reduce)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
