"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one MOS device a finger (1248 in the array), which slows every bench about
fivefold. Fingers with the same model, L, gate, body and pair of channel nets become one
device with W, nf, areas and perimeters summed. Resistors, capacitors and other lines pass
through unchanged, except MIM capacitors: units of the same model, size and plates become one
line with m set to their count. Merged devices are numbered XM0, XM1 and so on (XC0 and on for
capacitors); --name GATE=NAME gives the one device on gate net GATE the instance name NAME, so
that a device such as the pass device keeps its schematic name in the merged netlist.

usage: python3 layout/merge_fingers.py [--name GATE=NAME ...] EXTRACTED.spice MERGED.spice
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mos(words):
    """X d g s b model key=value ... -> (nets, model, parameters)."""
    if len(words) < 6 or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not text:
            raise ValueError(f"bad parameter {word!r} in {' '.join(words)}")
        params[key.lower()] = value(text)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"{words[0]} has no {key}")
    return words[1:5], words[5], params


def merge(lines, names=None):
    names = names or {}
    groups = {}
    order = []
    out = []
    units = {}
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            out.append(line.rstrip("\n"))
            continue
        if len(words) >= 4 and MIM.match(words[3]):
            params = dict(word.lower().partition("=")[::2] for word in words[4:])
            if "w" not in params or "l" not in params or "" in params.values():
                raise ValueError(f"{words[0]} has no w or l")
            key = ("mim", words[3], words[1], words[2], round(value(params["w"]), 6), round(value(params["l"]), 6))
            if key not in units:
                units[key] = 0
                out.append(key)
            units[key] += 1
            continue
        device = parse_mos(words)
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        (drain, gate, source, body), model, params = device
        key = (model, round(params["l"], 6), gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "nf": 0,
                           "area": {}, "perimeter": {}, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += params["w"]
        group["nf"] += int(params.get("nf", 1))
        group["ad"] += params["ad"]
        group["as"] += params["as"]
        group["pd"] += params["pd"]
        group["ps"] += params["ps"]
        for net, area, perimeter in ((drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter

    named = {}
    for key in order:
        gate = key[2]
        if gate in names:
            if gate in named:
                raise ValueError(f"more than one merged device on gate {gate}, cannot name it {names[gate]}")
            named[gate] = key
    missing = [gate for gate in names if gate not in named]
    if missing:
        raise ValueError(f"no device on gate {', '.join(missing)} to name")

    merged = []
    capacitors = [item for item in out if isinstance(item, tuple) and item[0] == "mim"]
    for number, item in enumerate(out):
        if isinstance(item, str):
            merged.append(item)
            continue
        if item[0] == "mim":
            _, model, top, bottom, width, length = item
            merged.append(f"XC{capacitors.index(item)} {top} {bottom} {model} w={width:.6g} l={length:.6g} m={units[item]}")
            continue
        model, length, gate, body, _ = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        if drain == source:
            ad, as_, pd, ps = group["ad"], group["as"], group["pd"], group["ps"]
        else:
            ad, pd = group["area"][drain], group["perimeter"][drain]
            as_, ps = group["area"][source], group["perimeter"][source]
        name = names[gate] if gate in names else f"XM{order.index(item)}"
        merged.append(f"{name} {drain} {gate} {source} {body} {model} "
                      f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} "
                      f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}")
    return merged


def main():
    usage = __doc__.strip().splitlines()[-1]
    args = sys.argv[1:]
    names = {}
    while args and args[0] == "--name":
        if len(args) < 2 or "=" not in args[1]:
            sys.exit(usage)
        gate, _, name = args[1].partition("=")
        if not gate or not re.fullmatch(r"[Xx]\w+", name):
            sys.exit(f"bad --name {args[1]}: give GATE=NAME with NAME starting with x")
        names[gate] = name
        args = args[2:]
    if len(args) != 2:
        sys.exit(usage)
    source_path, merged_path = args
    with open(source_path) as netlist:
        lines = netlist.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source_path}: no .subckt line")
    try:
        merged = merge(lines, names)
    except ValueError as error:
        sys.exit(f"{source_path}: {error}")
    with open(merged_path, "w") as netlist:
        netlist.write("* fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")
    def count(netlist):
        return sum(1 for line in netlist if line[:1] in "Xx" and MOS.search(line.split()[5] if len(line.split()) > 5 else ""))
    before, after = count(lines), count(merged)
    print(f"merged {before} MOS fingers into {after} devices")


if __name__ == "__main__":
    main()
