#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    Merged-finger netlist of the drawn core
# ----------------------------------------------------------------------------

"""Reduce Magic's flat RC extraction of sw_core to one device per FET.

Every finger of a core FET shares that FET's isolated p-well, so fingers are
grouped by body net. The resistor network of each net that carries RF current
(ANT, the throws, VSS and the stack nodes) is then reduced exactly, by Kron
elimination, to the nodes that devices and the port reach, with the finger
terminals of one FET tied together. Gate, body, well and supply nets become
one node each, because their few ohms sit in series with resistors of over
100 kohm or with junctions. Inner nets and devices keep
their schematic paths as names (xs1.g1, xs1.n1, xs1.xrg1, ...), so that the
benches probe the same names on both views, and the further pieces of a net
are NET__1, NET__2, ...

The capacitors come from the capacitance-only extraction, which keeps the
coupling between nets that the resistance pass lumps to the substrate. Each
sits on the kept node of each net that holds most of that net's capacitance
in the resistance pass, every eliminated node counting toward the kept node
that it follows most closely.

The well overlap capacitance that Magic writes between each p-well and its
deep n-well, and between each deep n-well and the substrate, is dropped with
--no-well-overlap, because sw_wells holds those junctions as diodes.

    merge_fingers.py RC_NETLIST C_NETLIST SCHEMATIC_CORE OUTPUT [--no-well-overlap]
"""

import argparse
import collections
import re
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

FET        = "sky130_fd_pr__nfet_01v8"
LEAK_S     = 1e-12
KEEP_S     = 1e-9
ARM_BODY   = re.compile(r"^B([SH])(\d)_(\d)$")
WELL_NET   = re.compile(r"^W[SH]\d$")
RF_NET     = re.compile(r"^(ANT|RF\d|VSS|x[sh]\d\.n\d)$")


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def cards(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def parent(node):
    return node.split(".")[0].rstrip("#")


def read_extraction(path):
    ports, resistors, capacitors, devices = None, [], [], []
    for line in cards(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head.startswith(".end"):
            continue
        elif head.startswith("r"):
            resistors.append((words[1], words[2], float(words[3])))
        elif head.startswith("c"):
            capacitors.append((words[1], words[2], value(words[3])))
        elif head.startswith("x"):
            model = next((i for i, w in enumerate(words) if "=" not in w and i > 1
                          and w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise NetlistError(f"device without a kit model: {line}")
            params = dict(w.split("=", 1) for w in words[model + 1:])
            devices.append({"name": words[0], "nodes": words[1:model],
                            "model": words[model], "params": params})
        else:
            raise NetlistError(f"unread card: {line}")
    if ports is None or not devices:
        raise NetlistError(f"{path} holds no extracted subcircuit")
    return ports, resistors, capacitors, devices


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unread value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def schematic_ports(path):
    for line in cards(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "sw_core":
            return words[2:]
    raise NetlistError(f"{path} has no .subckt sw_core")


# ----------------------------------------------------------------------------
# Fingers to FETs
# ----------------------------------------------------------------------------

def merge_fets(devices):
    fets = collections.OrderedDict()
    others = []
    for device in devices:
        if device["model"] != FET:
            others.append(device)
            continue
        drain, gate, source, body = device["nodes"]
        key = parent(body)
        if not ARM_BODY.match(key):
            raise NetlistError(f"{device['name']} sits in no arm p-well ({key})")
        fet = fets.setdefault(key, {"fingers": [], "gate": parent(gate)})
        if fet["gate"] != parent(gate):
            raise NetlistError(f"p-well {key} holds fingers of two gates")
        fet["fingers"].append(device)
    return fets, others


def name_arm_nets(fets):
    """Schematic names of gate and stack nets, from the body port of each FET."""
    names = {}
    arms = collections.defaultdict(dict)
    for body, fet in fets.items():
        kind, arm, index = ARM_BODY.match(body).groups()
        arms[(kind, arm)][int(index)] = fet
        names[fet["gate"]] = f"x{kind.lower()}{arm}.g{index}"
    for (kind, arm), stack in arms.items():
        for index in range(1, len(stack)):
            lower = {parent(n) for f in stack[index]["fingers"] for n in (f["nodes"][0], f["nodes"][2])}
            upper = {parent(n) for f in stack[index + 1]["fingers"] for n in (f["nodes"][0], f["nodes"][2])}
            shared = lower & upper
            if len(shared) != 1:
                raise NetlistError(f"arm x{kind.lower()}{arm}: FETs {index} and {index + 1} share {sorted(shared)}")
            names[shared.pop()] = f"x{kind.lower()}{arm}.n{index}"
    return names, arms


# ----------------------------------------------------------------------------
# Resistor networks
# ----------------------------------------------------------------------------

def reduce_net(net, resistors, terminals):
    """Kron reduction of one net onto its terminal groups.

    terminals maps a group name to its sub-nodes. Returns the conductances
    between groups and, for every sub-node, the group that it follows most.
    """
    nodes = {}
    for group, members in terminals.items():
        for node in members:
            nodes.setdefault(node, len(nodes))
    for a, b, _ in resistors:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    groups = list(terminals)
    follow = {node: groups[0] for node in nodes}
    if not resistors or len(groups) == 1:
        return {}, follow

    # Terminal sub-nodes of one group are tied, so each group is one row
    row = {}
    for index, group in enumerate(groups):
        for node in terminals[group]:
            row[node] = index
    inner = [node for node in nodes if node not in row]
    for offset, node in enumerate(inner):
        row[node] = len(groups) + offset
    size = len(groups) + len(inner)

    rows, cols, values = [], [], []
    for a, b, ohm in resistors:
        i, k = row[a], row[b]
        if i == k:
            continue
        g = 1.0 / max(ohm, 1e-6)
        rows += [i, k, i, k]
        cols += [i, k, k, i]
        values += [g, g, -g, -g]
    laplacian = sparse.csr_matrix((values, (rows, cols)), shape=(size, size)).tocsc()
    count = len(groups)
    tt = laplacian[:count, :count].toarray()
    if not inner:
        reduced = tt
    else:
        ii = laplacian[count:, count:] + sparse.identity(len(inner), format="csc") * LEAK_S
        it = laplacian[count:, :count].toarray()
        weights = -linalg.splu(ii).solve(it)
        reduced = tt + laplacian[:count, count:].toarray() @ weights
        for offset, node in enumerate(inner):
            follow[node] = groups[int(np.argmax(weights[offset]))]
    for node, index in row.items():
        if index < count:
            follow[node] = groups[index]

    conductance = {}
    for i in range(count):
        for k in range(i + 1, count):
            g = -reduced[i, k]
            if g > KEEP_S:
                conductance[(groups[i], groups[k])] = g
    return conductance, follow


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def merge(path, coupled, schematic, drop_well_overlap):
    ports, resistors, lumped_rc, devices = read_extraction(path)
    _, _, capacitors, _ = read_extraction(coupled)
    fets, others = merge_fets(devices)
    names, arms = name_arm_nets(fets)
    order = schematic_ports(schematic)
    if sorted(order) != sorted(ports):
        raise NetlistError("extracted ports differ from the schematic's: "
                           f"{sorted(set(order) ^ set(ports))}")

    # Terminal groups per net: one per FET and terminal kind, one per other
    # device pin, and the port itself.
    terminals = collections.defaultdict(collections.OrderedDict)
    for body, fet in fets.items():
        for finger in fet["fingers"]:
            for pin, node in zip("dgsb", finger["nodes"]):
                kind = "g" if pin == "g" else ("b" if pin == "b" else "c")
                terminals[parent(node)].setdefault(f"{body}:{kind}", set()).add(node)
    for device in others:
        for node in device["nodes"]:
            terminals[parent(node)].setdefault(node, {node})
    for port in ports:
        terminals[port].setdefault(port, {port})
        terminals[port].move_to_end(port, last=False)

    by_net = collections.defaultdict(list)
    for a, b, ohm in resistors:
        if parent(a) != parent(b):
            raise NetlistError(f"resistor between nets {a} and {b}")
        by_net[parent(a)].append((a, b, ohm))

    # Each group's node name: the first group of a net takes the net's name
    node_of, links, follow = {}, [], {}
    for net, groups in terminals.items():
        base = names.get(net, net)
        resistive = bool(RF_NET.match(base))
        for index, group in enumerate(groups):
            node_of[(net, group)] = base if index == 0 or not resistive else f"{base}__{index}"
        if not resistive:
            continue
        conductance, followed = reduce_net(net, by_net.get(net, []), groups)
        follow.update(followed)
        for (a, b), g in conductance.items():
            links.append((node_of[(net, a)], node_of[(net, b)], 1.0 / g))

    # Where each net holds its capacitance, from the resistance pass
    share = collections.defaultdict(lambda: collections.defaultdict(float))
    for a, b, farad in lumped_rc:
        for sub in (a, b):
            net = parent(sub)
            if net in terminals:
                share[net][follow.get(sub, next(iter(terminals[net])))] += farad
    spread = {net: placement(terminals[net], share.get(net)) for net in terminals}

    # Capacitors over the kept nodes
    lumped = collections.defaultdict(float)
    dropped = 0.0
    for a, b, farad in capacitors:
        na, nb = parent(a), parent(b)
        if drop_well_overlap and well_overlap(na, nb):
            dropped += farad
            continue
        for ga, wa in spread.get(na, {None: 1.0}).items():
            for gb, wb in spread.get(nb, {None: 1.0}).items():
                x = node_of.get((na, ga), names.get(na, na))
                y = node_of.get((nb, gb), names.get(nb, nb))
                if x != y:
                    lumped[tuple(sorted((x, y)))] += farad * wa * wb

    lines = ["* generated by layout/merge_fingers.py from Magic's RC extraction of sw_core",
             f"* {len(fets)} FETs from {sum(len(f['fingers']) for f in fets.values())} fingers, "
             f"{len(links)} resistors, {len(lumped)} capacitors"
             + (f", {dropped * 1e15:.0f} fF of well overlap left to sw_wells" if drop_well_overlap else ""),
             ".subckt sw_core " + " ".join(order)]

    # FETs
    for body, fet in fets.items():
        kind, arm, index = ARM_BODY.match(body).groups()
        fingers = fet["fingers"]
        drain_net = sorted({parent(f["nodes"][0]) for f in fingers} | {parent(f["nodes"][2]) for f in fingers},
                           key=lambda n: stack_rank(names.get(n, n), kind))
        if len(drain_net) != 2:
            raise NetlistError(f"{body}: fingers reach {drain_net}")
        area = collections.defaultdict(float)
        perimeter = collections.defaultdict(float)
        for finger in fingers:
            p = finger["params"]
            area[parent(finger["nodes"][0])] += float(p.get("ad", 0))
            perimeter[parent(finger["nodes"][0])] += float(p.get("pd", 0))
            area[parent(finger["nodes"][2])] += float(p.get("as", 0))
            perimeter[parent(finger["nodes"][2])] += float(p.get("ps", 0))
        width = sum(float(f["params"]["w"]) for f in fingers)
        length = fingers[0]["params"]["l"]
        d, s = drain_net
        lines.append(f"x{kind.lower()}{arm}.xm{index} {node_of[(d, body + ':c')]} "
                     f"{node_of[(fet['gate'], body + ':g')]} {node_of[(s, body + ':c')]} "
                     f"{node_of[(body, body + ':b')]} {FET} l={length} w={width:g} nf={len(fingers)} "
                     f"ad={area[d]:.4g} pd={perimeter[d]:.4g} as={area[s]:.4g} ps={perimeter[s]:.4g}")

    # Other devices, named as in the schematic. A kit resistor of fixed width
    # is written as the general one, as the schematic has it, so that its
    # inner current keeps the same name.
    roles = arm_roles(arms, names)
    for device in others:
        pins = " ".join(node_of[(parent(n), n)] for n in device["nodes"])
        model, params = device["model"], dict(device["params"])
        sized = re.fullmatch(r"(sky130_fd_pr__res_\w+_po)_(\d)p(\d+)", model)
        if sized:
            model = sized.group(1)
            params = {"w": f"{sized.group(2)}.{sized.group(3)}", **params}
        params = " ".join(f"{k}={v}" for k, v in params.items())
        name = device_name(device, roles, names)
        lines.append(f"{name} {pins} {model} {params}".rstrip())

    for index, (a, b, ohm) in enumerate(links):
        lines.append(f"rp{index} {a} {b} {ohm:.6g}")
    for index, ((a, b), farad) in enumerate(sorted(lumped.items())):
        lines.append(f"cp{index} {a} {b} {farad:.6g}")
    lines.append(".ends sw_core")
    return "\n".join(lines) + "\n"


def arm_roles(arms, names):
    """Net to its (arm, role) pairs: n0 to nN along the stack, g1 to gN, b1 to bN, gate, well."""
    roles = collections.defaultdict(set)
    for (kind, arm), stack in arms.items():
        prefix = f"x{kind.lower()}{arm}"
        top, bottom = ("ANT", f"RF{arm}") if kind == "S" else (f"RF{arm}", "VSS")
        roles[top].add((prefix, "n0"))
        roles[bottom].add((prefix, f"n{len(stack)}"))
        roles[f"G{kind}{arm}"].add((prefix, "gate"))
        roles[f"W{kind}{arm}"].add((prefix, "well"))
        for index in stack:
            roles[f"{prefix}.g{index}"].add((prefix, f"g{index}"))
            roles[f"B{kind}{arm}_{index}"].add((prefix, f"b{index}"))
        for index in range(1, len(stack)):
            roles[f"{prefix}.n{index}"].add((prefix, f"n{index}"))
    return roles


def device_name(device, roles, names):
    """The schematic path of a resistor, body diode, well clamp or MIM, from the nets it joins."""
    pins = [names.get(parent(n), parent(n)) for n in device["nodes"]]
    if "nfet_g5v0d10v5" in device["model"]:
        first, second = pins[0], pins[2]
    else:
        first, second = pins[0], pins[1]
    for a, b in ((first, second), (second, first)):
        for prefix, role in roles.get(a, ()):
            other = {r for p, r in roles.get(b, ()) if p == prefix}
            if "res_high_po" in device["model"]:
                if role == "gate" and len(other) == 1 and next(iter(other)).startswith("g"):
                    return f"{prefix}.xrg{next(iter(other))[1:]}"
                if role == "well" and b == "VDD":
                    return f"{prefix}.xrw"
                if role.startswith("n") and f"n{int(role[1:]) + 1}" in other:
                    return f"{prefix}.xrd{int(role[1:]) + 1}"
            elif "nfet_g5v0d10v5" in device["model"]:
                if role.startswith("b") and f"g{role[1:]}" in other:
                    return f"{prefix}.xmb{role[1:]}"
                if role == "well" and b == "VDD":
                    return f"{prefix}.xmw"
            elif "cap_mim" in device["model"]:
                if role == "g1" and "n0" in other:
                    return f"{prefix}.xcm1"
    raise NetlistError(f"{device['name']} ({device['model']}) on {first}, {second} has no place in an arm")


def placement(groups, share, cover=0.95, most=1):
    """The groups that hold a net's capacitance, as weights that sum to 1.

    One group served: spread over eight, the core's loss moved by 0.0001 dB
    and the whole-circuit transients took 15% longer.
    """
    total = sum(share.values()) if share else 0.0
    if total <= 0:
        return {next(iter(groups)): 1.0}
    kept, held = {}, 0.0
    for group, farad in sorted(share.items(), key=lambda item: -item[1]):
        kept[group] = farad
        held += farad
        if held >= cover * total or len(kept) == most:
            break
    return {group: farad / held for group, farad in kept.items()}


def stack_rank(name, kind):
    """Orders a FET's two nets from the arm's A end toward its B end."""
    match = re.search(r"\.n(\d)$", name)
    if match:
        return int(match.group(1))
    top = "ANT" if kind == "S" else "RF"
    return 0 if name.startswith(top) else 99


def well_overlap(a, b):
    pair = {a, b}
    wells = [n for n in pair if WELL_NET.match(n)]
    if not wells:
        return False
    other = (pair - set(wells)) or set(wells)
    other = other.pop()
    return bool(ARM_BODY.match(other)) or other == "VSS"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction")
    parser.add_argument("coupled")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--no-well-overlap", action="store_true")
    args = parser.parse_args(argv)
    try:
        text = merge(args.extraction, args.coupled, args.schematic, args.no_well_overlap)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
