"""Reduce Magic's flat extraction of a drawn block for long transient runs.

Parallel transistors become one device with m, and every chain of rppd
segments joined only by metal becomes one rppd of the same resistance, named
after the nets at its ends (XR_ap_VINP), so benches can find it. The
capacitance on a chain's inner nodes is shared between its two ends in
proportion to where the node sits along the chain; the share that would land
between an end and itself is dropped (about 2 fF of integrator 1's 10.9 pF).
Weak couplings become capacitance to ground.

    python3 layout/reduce_pex.py build/extracted/integrator1.spice build/pex/integrator1.spice
"""

import re
import sys
from collections import Counter, OrderedDict, defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# rppd at the typical corner and 27 C, from the kit's resistors_mod.lib and
# cornerRES.lib: sheet resistance, head resistance per um of width and the
# model's width growth. Each joint that a merge removes takes two heads with
# it, which the merged body makes up in length. The heads' own temperature
# coefficient and the sheet's spread over the corners move a 100 kOhm chain of
# ten segments by under 0.1 %.
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH_GROWTH_UM = 0.012


# Couplings under 1 fF (2230 of the 3038 capacitors, 4 % of the capacitance)
# go to ground at both ends. They filled the matrix and slowed a whole-modulator
# run by a quarter; with them grounded the bitstream did not change.
COUPLING_FLOOR_F = 1e-15
GROUND = "VSS"

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def parse_si(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value: {text}")
    return float(match.group(1)) * SI[match.group(2)]


def parse_length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise NetlistError(f"unreadable length: {text}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def device_params(tokens):
    params = OrderedDict()
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"parameter without a value: {token}")
        key, value = token.split("=", 1)
        params[key] = value
    return params


def joint_length_um(width_um):
    return 2 * RPPD_HEAD_OHM_UM / width_um * (width_um + RPPD_WIDTH_GROWTH_UM) / RPPD_SHEET_OHM


def read_subckt(lines):
    header, body, ends = None, [], None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not body:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            body[-1] += " " + line[1:].strip()
        elif not line.strip() or line.startswith("*"):
            continue
        elif line.lower().startswith(".subckt"):
            if header is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            header = line
        elif line.lower().startswith(".ends"):
            ends = line
        elif header is None or ends is not None:
            raise NetlistError(f"line {number}: outside the subcircuit: {line}")
        else:
            body.append(line)
    if header is None or ends is None:
        raise NetlistError("no complete .subckt ... .ends")
    return header, body, ends


def reduce(lines):
    header, body, ends = read_subckt(lines)
    ports = set(header.split()[2:])

    mos, resistors, caps, others = [], [], [], []
    for line in body:
        tokens = line.split()
        name = tokens[0]
        if name[0] in "Xx" and len(tokens) > 5 and tokens[5] in MOS_MODELS:
            mos.append(tokens)
        elif name[0] in "Xx" and len(tokens) > 4 and tokens[4] == "rppd":
            resistors.append(tokens)
        elif name[0] in "Cc":
            if len(tokens) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            caps.append((tokens[0], tokens[1], tokens[2], float(tokens[3])))
        else:
            others.append(line)

    out = []

    # parallel transistors; the fingers at a row's ends have smaller junctions,
    # so the merged device takes the mean of each junction's area and perimeter
    groups = OrderedDict()
    for tokens in mos:
        drain, gate, source, bulk, model = tokens[1:6]
        params = device_params(tokens[6:])
        multiplier = int(params.pop("m", "1"))
        junctions = {key: parse_si(params.pop(key, "0")) for key in JUNCTIONS}
        key = (model, frozenset((drain, source)), gate, bulk, tuple(params.items()))
        if key not in groups:
            groups[key] = [tokens, 0, params, dict.fromkeys(JUNCTIONS, 0.0)]
        group = groups[key]
        swapped = drain != group[0][1]
        for name, value in junctions.items():
            if swapped:
                name = SWAPPED[name]
            group[3][name] += value * multiplier
        group[1] += multiplier
    for tokens, multiplier, params, junctions in groups.values():
        sizes = [f"{key}={value}" for key, value in params.items()]
        sizes += [f"{key}={junctions[key] / multiplier:.6g}" for key in JUNCTIONS]
        out.append(" ".join(tokens[:6] + sizes) + (f" m={multiplier}" if multiplier > 1 else ""))

    # inner nodes of resistor chains
    terminals = Counter()
    for tokens in resistors:
        terminals[tokens[1]] += 1
        terminals[tokens[2]] += 1
    elsewhere = set(ports)
    for tokens in mos:
        elsewhere.update(tokens[1:5])
    for tokens in resistors:
        elsewhere.add(tokens[3])
    for line in others:
        elsewhere.update(line.split()[1:-1])
    inner = {node for node, count in terminals.items() if count == 2 and node not in elsewhere}

    by_node = defaultdict(list)
    for index, tokens in enumerate(resistors):
        by_node[tokens[1]].append(index)
        by_node[tokens[2]].append(index)

    # walk each chain from one end to the other
    placed = {}
    used = set()
    names = Counter()
    for start, tokens in enumerate(resistors):
        if start in used:
            continue
        end_a = tokens[1]
        index = start
        while end_a in inner:
            previous = [other for other in by_node[end_a] if other != index][0]
            if previous == start:
                raise NetlistError(f"a resistor loop through {end_a}")
            index = previous
            end_a = resistors[index][2] if resistors[index][1] == end_a else resistors[index][1]
        chain, node = [], end_a
        while True:
            used.add(index)
            segment = resistors[index]
            chain.append(segment)
            node = segment[2] if segment[1] == node else segment[1]
            if node not in inner:
                break
            index = [other for other in by_node[node] if other != index][0]
        end_b = node

        bulk = {segment[3] for segment in chain}
        params = [device_params(segment[5:]) for segment in chain]
        widths = {p.get("w") for p in params}
        if len(bulk) != 1 or len(widths) != 1 or any(set(p) - {"l", "w"} for p in params):
            raise NetlistError(f"chain {end_a} to {end_b} mixes widths, bulks or parameters")
        width = parse_length_um(widths.pop())
        lengths = [parse_length_um(p["l"]) for p in params]
        total = sum(lengths)
        length = total + (len(chain) - 1) * joint_length_um(width)
        name = "XR_" + "_".join(sorted((end_a, end_b), key=str.lower))
        names[name] += 1
        if names[name] > 1:
            name += f"_{names[name]}"
        out.append(f"{name} {end_a} {end_b} {bulk.pop()} rppd l={length:.4f}u w={width:g}u")

        # fraction of the body from end A to each inner node
        along = 0.0
        node = end_a
        for segment, segment_length in zip(chain[:-1], lengths[:-1]):
            along += segment_length
            node = segment[2] if segment[1] == node else segment[1]
            placed[node] = (end_a, end_b, along / total)

    # capacitance on inner nodes, shared between the chain's ends
    def spread(node):
        if node in placed:
            end_a, end_b, fraction = placed[node]
            return [(end_a, 1 - fraction), (end_b, fraction)]
        return [(node, 1.0)]

    merged = OrderedDict()
    for name, node_1, node_2, value in caps:
        for end_1, share_1 in spread(node_1):
            for end_2, share_2 in spread(node_2):
                if end_1 == end_2:
                    continue
                key = tuple(sorted((end_1, end_2)))
                merged[key] = merged.get(key, 0.0) + value * share_1 * share_2
    # weak couplings to ground at both ends
    kept = OrderedDict()
    for (node_1, node_2), value in merged.items():
        if value < COUPLING_FLOOR_F and GROUND not in (node_1, node_2):
            for node in (node_1, node_2):
                key = tuple(sorted((node, GROUND)))
                kept[key] = kept.get(key, 0.0) + value
        else:
            kept[(node_1, node_2)] = kept.get((node_1, node_2), 0.0) + value
    for number, ((node_1, node_2), value) in enumerate(kept.items()):
        out.append(f"Cw{number} {node_1} {node_2} {value:.6g}")

    out += others
    return [header] + out + [ends]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: reduce_pex.py EXTRACTED.spice REDUCED.spice")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    try:
        reduced = reduce(lines)
    except NetlistError as error:
        sys.exit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {lines[0].lstrip('* ').strip()}, reduced by layout/reduce_pex.py\n")
        handle.write("\n".join(reduced) + "\n")


if __name__ == "__main__":
    main(sys.argv)
