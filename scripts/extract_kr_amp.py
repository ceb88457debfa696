#!/usr/bin/env python3
"""Extract the drawn kr_amp with Magic and merge its fingers back into the schematic's devices."""

import argparse
import itertools
import os
import re
import subprocess
import sys

CELL = "kr_amp"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)
TOLERANCE = 0.01    # relative, as in the LVS size check

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell {cell} was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem"; quit -noprompt }} else {{ puts "EXTRACTION FINISHED" }}
quit -noprompt
"""


class ExtractError(Exception):
    pass


# READING
def value(text):
    pattern = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?"
    match = re.fullmatch(pattern, text.strip().lower())
    if not match:
        raise ExtractError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spice_lines(path):
    """Logical lines with continuations joined and comments dropped."""
    try:
        handle = open(path)
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}")
    lines = []
    with handle:
        for raw in handle:
            line = raw.split(";")[0].split("$ ")[0].rstrip()
            if line.startswith("+"):
                if not lines:
                    raise ExtractError(f"{path} starts with a continuation line")
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    return lines


def read_subcircuits(path):
    subcircuits, body = {}, None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body["elements"].append(words)
    return subcircuits


def element(words, path):
    """Name, nets, model and parameters of an X line."""
    plain = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    if len(plain) < 2:
        raise ExtractError(f"{path}: cannot read {' '.join(words)}")
    return words[0], plain[:-1], plain[-1], params


def check_terminals(model, nets, name):
    count = {"mos": 4, "res": 3, "cap": 2}[kind_of(model, name)]
    if len(nets) != count:
        raise ExtractError(f"{name} ({model}) has {len(nets)} terminals, not {count}")


def kind_of(model, name):
    if model in MOS:
        return "mos"
    if model in RESISTORS:
        return "res"
    if model in CAPACITORS:
        return "cap"
    raise ExtractError(f"{name} is a {model}, which the merge does not know")


def read_schematic(path):
    subcircuits = read_subcircuits(path)
    if CELL not in subcircuits:
        raise ExtractError(f"{path} has no subcircuit {CELL}")
    devices = []
    for words in subcircuits[CELL]["elements"]:
        if not words[0].lower().startswith("x"):
            raise ExtractError(f"{path}: element {words[0]} is not a kit device")
        name, nets, model, params = element(words, path)
        kind = kind_of(model, name)
        check_terminals(model, nets, name)
        device = {"name": name.lower(), "model": model, "kind": kind, "nets": nets,
                  "w": value(params["w"]), "l": value(params["l"])}
        if kind == "mos":
            device["ng"] = int(value(params.get("ng", "1")))
        if kind == "cap":
            device["count"] = int(value(params.get("m", "1")))
        elif "m" in params:
            raise ExtractError(f"{name} has m={params['m']}, which only a capacitor may have")
        devices.append(device)
    return subcircuits[CELL]["ports"], devices


def read_magic(path):
    """Devices, capacitors and ports of Magic's flat netlist."""
    subcircuits = read_subcircuits(path)
    if len(subcircuits) != 1:
        raise ExtractError(f"{path} holds {len(subcircuits)} subcircuits, not one")
    (body,) = subcircuits.values()
    devices, capacitors = [], []
    for words in body["elements"]:
        letter = words[0][0].lower()
        if letter == "c":
            if len(words) < 4:
                raise ExtractError(f"{path}: cannot read {' '.join(words)}")
            capacitors.append((words[1], words[2], value(words[3])))
        elif letter == "x":
            name, nets, model, params = element(words, path)
            kind = kind_of(model, name)
            check_terminals(model, nets, name)
            multiplier = value(params.get("m", "1"))
            device = {"name": name, "model": model, "kind": kind, "nets": nets,
                      "w": value(params["w"]), "l": value(params["l"])}
            if kind == "cap":
                device["count"] = int(round(multiplier))
            else:
                device["w"] *= multiplier
            if kind == "mos":
                device["ng"] = int(round(value(params.get("ng", "1")) * multiplier))
                for key in ("ad", "as", "pd", "ps"):
                    device[key] = value(params.get(key, "0")) * multiplier
            devices.append(device)
        else:
            raise ExtractError(f"{path}: {words[0]} is no kit device or capacitor")
    return body["ports"], devices, capacitors


# MERGING
def same(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def group_mos(devices, name_of):
    """Devices that share gate, bulk, drain and source (either way round), model and L."""
    groups = {}
    for device in devices:
        d, g, s, b = device["nets"]
        key = (device["model"], round(device["l"] * 1e9), g, b, frozenset((d, s)))
        groups.setdefault(key, []).append(device)
    return [{"kind": "mos", "model": key[0], "l": members[0]["l"], "members": members,
             "name": name_of(members)} for key, members in groups.items()]


def group_resistors(devices, ports):
    """Series chains of resistors, joined at nodes that meet nothing but the two of them."""
    ends = {}
    for device in devices:
        if device["kind"] == "res":
            for net in device["nets"][:2]:
                ends.setdefault(net, []).append(device)
    others = {}
    for device in devices:
        nets = device["nets"][2:] if device["kind"] == "res" else device["nets"]
        for net in nets:
            others[net] = others.get(net, 0) + 1
    inner = {net for net, attached in ends.items()
             if len(attached) == 2 and attached[0] is not attached[1] and net not in others
             and net not in ports}

    chains, seen = [], set()
    resistors = [d for d in devices if d["kind"] == "res"]
    starts = [d for d in resistors if not all(n in inner for n in d["nets"][:2])]
    for first in starts + resistors:
        if id(first) in seen:
            continue
        a, c = first["nets"][:2]
        start = a if a not in inner else c
        if start in inner and first not in starts:
            raise ExtractError(f"the resistors around {first['name']} close a loop")
        chain, nodes, device, net = [], [start], first, start
        while True:
            seen.add(id(device))
            far = device["nets"][1] if device["nets"][0] == net else device["nets"][0]
            chain.append(device)
            nodes.append(far)
            if far not in inner:
                break
            following = [d for d in ends[far] if d is not device]
            device, net = following[0], far
            if id(device) in seen:
                raise ExtractError(f"the resistors around {device['name']} close a loop")
        bulks = {d["nets"][2] for d in chain}
        widths = [d["w"] for d in chain]
        models = {d["model"] for d in chain}
        if len(bulks) > 1 or len(models) > 1 or not all(same(w, widths[0]) for w in widths):
            names = ", ".join(d["name"] for d in chain)
            raise ExtractError(f"the series resistors {names} differ in width, model or substrate")
        chains.append({"kind": "res", "model": models.pop(), "w": widths[0], "chain": chain,
                       "nodes": nodes, "l": sum(d["l"] for d in chain), "bulk": bulks.pop()})
    return chains


def units(devices, ports, name_of):
    """The matching units of one netlist: MOS groups, resistor chains and capacitors."""
    result = group_mos([d for d in devices if d["kind"] == "mos"], name_of)
    for chain in group_resistors(devices, ports):
        chain["name"] = name_of(chain["chain"])
        result.append(chain)
    plates = {}
    for device in devices:
        if device["kind"] == "cap":
            plates.setdefault((device["model"], *device["nets"]), []).append(device)
    for (model, top, bottom), members in plates.items():
        first = members[0]
        if not all(same(m["w"], first["w"]) and same(m["l"], first["l"]) for m in members):
            names = ", ".join(m["name"] for m in members)
            raise ExtractError(f"the parallel capacitors {names} differ in size")
        result.append({"kind": "cap", "model": model, "members": members,
                       "name": name_of(members), "w": first["w"], "l": first["l"],
                       "count": sum(m["count"] for m in members)})
    for unit in result:
        if unit["kind"] == "mos":
            first = unit["members"][0]
            d, g, s, b = first["nets"]
            unit["pins"] = {"g": g, "b": b, "ds": (d, s)}
            unit["ng"] = sum(m["ng"] for m in unit["members"])
            unit["w"] = sum(m["w"] for m in unit["members"])
            unit["label"] = ("mos", unit["model"], round(unit["l"] * 1e9), unit["ng"])
        elif unit["kind"] == "res":
            unit["pins"] = {"b": unit["bulk"], "ds": (unit["nodes"][0], unit["nodes"][-1])}
            unit["label"] = ("res", unit["model"], round(unit["w"] * 1e9))
        else:
            top, bottom = unit["members"][0]["nets"]
            unit["pins"] = {"top": top, "bottom": bottom}
            unit["label"] = ("cap", unit["model"], unit["count"])
    return result


# MATCHING
def nets_of(unit):
    for role, nets in sorted(unit["pins"].items()):
        for net in (nets if role == "ds" else (nets,)):
            yield role, net


def balance(schematic, extracted, colours):
    """Stop at the first colour that the two netlists hold a different number of times."""
    unit_classes, net_classes = {}, {}
    for number, (unit_colour, net_colour) in enumerate(colours):
        for index, colour in unit_colour.items():
            unit_classes.setdefault(colour, ([], []))[number].append(index)
        for net, colour in net_colour.items():
            net_classes.setdefault(colour, ([], []))[number].append(net)
    wrong = [pair for pair in unit_classes.values() if len(pair[0]) != len(pair[1])]
    if wrong:
        left = sorted(i for pair in wrong for i in pair[0])
        right = sorted(i for pair in wrong for i in pair[1])
        raise ExtractError(unmatched(schematic, extracted, left, right))
    for left, right in net_classes.values():
        if len(left) != len(right):
            raise ExtractError(f"the schematic nets {', '.join(sorted(left)) or '(none)'} meet "
                               f"the devices differently in the layout")
    return unit_classes, net_classes


def refine(sides, colours, codes):
    """Colour refinement of both netlists at once until the classes stop splitting."""
    def code(key):
        return codes.setdefault(key, len(codes))

    while True:
        before = sum(len(set(c[0].values())) + len(set(c[1].values())) for c in colours)
        for side, (unit_colour, net_colour) in zip(sides, colours):
            attached = {net: [] for net in net_colour}
            for index, unit in enumerate(side["units"]):
                for role, net in nets_of(unit):
                    attached[net].append((unit_colour[index], role))
            new_nets = {net: code((net_colour[net], tuple(sorted(attached[net]))))
                        for net in net_colour}
            new_units = {}
            for index, unit in enumerate(side["units"]):
                pins = tuple((role, tuple(sorted(new_nets[n] for n in nets)) if role == "ds"
                              else new_nets[nets]) for role, nets in sorted(unit["pins"].items()))
                new_units[index] = code((unit_colour[index], pins))
            unit_colour.update(new_units)
            net_colour.update(new_nets)
        balance(*sides, colours)
        after = sum(len(set(c[0].values())) + len(set(c[1].values())) for c in colours)
        if after == before:
            return


def match(schematic, extracted):
    """Pairs of (schematic unit, extracted unit) and the map from extracted to schematic nets."""
    sides = [schematic, extracted]
    codes = {}
    colours = []
    for side in sides:
        unit_colour = {i: codes.setdefault(("unit",) + u["label"], len(codes))
                       for i, u in enumerate(side["units"])}
        net_colour = {}
        for unit in side["units"]:
            for _, net in nets_of(unit):
                key = ("port", net) if net in side["ports"] else ("net",)
                net_colour[net] = codes.setdefault(key, len(codes))
        colours.append((unit_colour, net_colour))
    balance(schematic, extracted, colours)

    while True:
        refine(sides, colours, codes)
        unit_classes, net_classes = balance(schematic, extracted, colours)
        # Units or nets that refinement cannot tell apart are symmetric, so any pairing is as
        # good as another. Pair the first two and refine again.
        tied = [(0, pair) for pair in unit_classes.values() if len(pair[0]) > 1]
        tied += [(1, pair) for pair in net_classes.values() if len(pair[0]) > 1]
        if not tied:
            break
        which, (left, right) = min(tied, key=lambda item: (item[0], str(min(item[1][0]))))
        mark = codes.setdefault(("tie", len(codes)), len(codes))
        colours[0][which][min(left)] = mark
        colours[1][which][min(right)] = mark

    pairs = [(schematic["units"][left[0]], extracted["units"][right[0]])
             for left, right in unit_classes.values()]
    mapping = {right[0]: left[0] for left, right in net_classes.values()}
    for wanted, found in pairs:
        for role in wanted["pins"]:
            ours = wanted["pins"][role]
            theirs = found["pins"][role]
            if role == "ds":
                ours, theirs = sorted(ours), sorted(mapping[n] for n in theirs)
            else:
                theirs = mapping[theirs]
            if ours != theirs:
                raise ExtractError(f"{wanted['name']} is wired to {theirs} in the layout, not {ours}")
    for port in schematic["ports"]:
        if mapping.get(port) != port:
            raise ExtractError(f"the port {port} reaches other devices in the layout")
    return pairs, mapping


def unmatched(schematic, extracted, left, right):
    names = [schematic["units"][i]["name"] for i in left]
    found = [extracted["units"][i]["name"] for i in right]
    if names and found:
        return (f"no one-to-one match for {', '.join(sorted(names))} among the extracted "
                f"{', '.join(sorted(found))}")
    if names:
        return f"no extracted device matches {', '.join(sorted(names))}"
    return f"no schematic device matches the extracted {', '.join(sorted(found))}"


def check_sizes(pairs):
    for wanted, found in pairs:
        name = wanted["name"]
        if wanted["model"] != found["model"]:
            raise ExtractError(f"{name} is a {wanted['model']} but was drawn as {found['model']}")
        if not same(wanted["l"], found["l"]) or not same(wanted["w"], found["w"]):
            raise ExtractError(f"{name} is drawn {found['w'] * 1e6:g}/{found['l'] * 1e6:g} um, "
                               f"not {wanted['w'] * 1e6:g}/{wanted['l'] * 1e6:g} um")
        if wanted["kind"] == "mos" and wanted["ng"] != found["ng"]:
            raise ExtractError(f"{name} is drawn with {found['ng']} fingers, not {wanted['ng']}")


# CAPACITANCE
def drop_floating(capacitors, attached):
    """Fold nets that touch only capacitors into their neighbours (star to mesh), so that no node
    is left without a DC path. Magic leaves resistor bodies as such nets."""
    edges = {}
    for first, second, farad in capacitors:
        if first != second:
            key = tuple(sorted((first, second)))
            edges[key] = edges.get(key, 0.0) + farad
    around = {}
    for first, second in edges:
        around.setdefault(first, set()).add(second)
        around.setdefault(second, set()).add(first)
    floating = sorted(net for net in around if net not in attached)
    for net in floating:
        links = {other: edges.pop(tuple(sorted((net, other)))) for other in around.pop(net)}
        for other in links:
            around[other].discard(net)
        total = sum(links.values())
        for first, second in itertools.combinations(sorted(links), 2):
            key = (first, second)
            if key not in edges:
                around[first].add(second)
                around[second].add(first)
                edges[key] = 0.0
            edges[key] += links[first] * links[second] / total
    return edges, len(floating)


# WRITING
def fmt(number, unit=""):
    return f"{number * 1e6:.6g}u" if unit == "u" else f"{number * 1e12:.6g}p"


def write(path, ports, pairs, mapping, capacitors):
    lines = [f".subckt {CELL} {' '.join(ports)}"]
    inner = {}
    lines.append("")
    lines.append("* DEVICES")
    for wanted, found in sorted(pairs, key=lambda pair: pair[0]["name"]):
        if wanted["kind"] == "mos":
            lines += mos_lines(wanted, found, mapping)
        elif wanted["kind"] == "res":
            lines += resistor_lines(wanted, found, mapping, inner)
        else:
            for device in wanted["members"]:
                top, bottom = device["nets"]
                count = f" m={device['count']}" if device["count"] > 1 else ""
                lines.append(f"{device['name']} {top} {bottom} {device['model']} "
                             f"w={fmt(found['w'], 'u')} l={fmt(found['l'], 'u')}{count}")

    lines.append("")
    lines.append("* WIRING")
    for number, ((first, second), farad) in enumerate(sorted(capacitors.items())):
        first, second = mapping.get(first, inner.get(first)), mapping.get(second, inner.get(second))
        if first is None or second is None:
            raise ExtractError("a capacitor sits on a net that no device reaches")
        if first != second:
            lines.append(f"cw{number} {first} {second} {farad * 1e15:.6g}f")
    lines.append(f".ends {CELL}")

    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def mos_lines(wanted, found, mapping):
    """One device for each schematic device of the group, with the group's fingers shared out."""
    fingers = sorted(found["members"], key=lambda f: -f["w"])
    lines = []
    for member in wanted["members"]:
        taken, width, count = [], 0.0, 0
        for finger in list(fingers):
            fits = width + finger["w"] <= member["w"] * (1 + TOLERANCE)
            if fits and count + finger["ng"] <= member["ng"]:
                taken.append(finger)
                fingers.remove(finger)
                width += finger["w"]
                count += finger["ng"]
        if count != member["ng"] or not same(width, member["w"]):
            raise ExtractError(f"the fingers of {wanted['name']} cannot be shared out by size")
        d, g, s, b = member["nets"]
        area = [0.0] * 4
        for finger in taken:
            straight = mapping[finger["nets"][0]] == d
            own = (finger["ad"], finger["as"], finger["pd"], finger["ps"])
            for k, number in enumerate(own if straight else (own[1], own[0], own[3], own[2])):
                area[k] += number
        lines.append(f"{member['name']} {d} {g} {s} {b} {member['model']} w={fmt(width, 'u')} "
                     f"l={fmt(member['l'], 'u')} ng={count} ad={fmt(area[0])} as={fmt(area[1])} "
                     f"pd={fmt(area[2], 'u')} ps={fmt(area[3], 'u')} pre_layout=0")
    return lines


def resistor_lines(wanted, found, mapping, inner):
    """The drawn segments, named after the schematic resistor that each belongs to."""
    segments = list(found["chain"])
    nodes = list(found["nodes"])
    if mapping[nodes[0]] != wanted["nodes"][0]:
        segments.reverse()
        nodes.reverse()
    lines, position = [], 0
    for index, member in enumerate(wanted["chain"]):
        length, taken = 0.0, []
        while position < len(segments) and not same(length, member["l"]):
            taken.append(segments[position])
            length += segments[position]["l"]
            position += 1
        if not same(length, member["l"]):
            raise ExtractError(f"the drawn segments of {member['name']} add up to "
                               f"{length * 1e6:g} um, not {member['l'] * 1e6:g} um")
        first = position - len(taken)
        for count, segment in enumerate(taken, 1):
            start, end = nodes[first + count - 1], nodes[first + count]
            if end not in mapping:
                last = count == len(taken)
                inner.setdefault(end, wanted["nodes"][index + 1] if last
                                 else f"{member['name']}_{count}")
            name = member["name"] if len(taken) == 1 else f"{member['name']}_{count}"
            a = mapping.get(start, inner.get(start))
            c = mapping.get(end, inner.get(end))
            lines.append(f"{name} {a} {c} {mapping[segment['nets'][2]]} {segment['model']} "
                         f"w={fmt(segment['w'], 'u')} l={fmt(segment['l'], 'u')}")
    if position != len(segments):
        raise ExtractError(f"{wanted['name']} has drawn segments left over")
    return lines


# FLOW
def merge(magic_path, schematic_path, output):
    ports, schematic_devices = read_schematic(schematic_path)
    magic_ports, devices, capacitors = read_magic(magic_path)
    missing = [p for p in ports if p not in magic_ports]
    if missing:
        raise ExtractError(f"the layout has no port {', '.join(missing)}")
    extra = [p for p in magic_ports if p not in ports]
    if extra:
        raise ExtractError(f"the layout has ports that the schematic lacks: {', '.join(extra)}")

    schematic = {"ports": set(ports)}
    schematic["units"] = units(schematic_devices, schematic["ports"],
                               lambda members: "+".join(m["name"] for m in members))
    extracted = {"ports": set(magic_ports)}
    extracted["units"] = units(devices, extracted["ports"],
                               lambda members: f"{members[0]['name']} ({len(members)} parts)"
                               if len(members) > 1 else members[0]["name"])
    pairs, mapping = match(schematic, extracted)
    check_sizes(pairs)

    attached = {net for device in devices for net in device["nets"]} | set(magic_ports)
    edges, floating = drop_floating(capacitors, attached)
    write(output, ports, pairs, mapping, edges)
    drawn = sum(c[2] for c in capacitors)
    kept = sum(farad for (first, second), farad in edges.items() if first != second)
    print(f"extract_kr_amp: {len(devices)} drawn devices as the schematic's "
          f"{len(schematic_devices)}, {len(edges)} capacitors with {kept * 1e15:.0f} of "
          f"{drawn * 1e15:.0f} fF ({floating} floating nets folded), {output}")


def run_magic(gds, folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = os.path.join(kit, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    for path in (gds, rcfile):
        if not os.path.isfile(path):
            raise ExtractError(f"{path} is missing")
    os.makedirs(folder, exist_ok=True)
    spice = os.path.join(folder, f"{CELL}.magic.spice")
    if os.path.exists(spice):
        os.remove(spice)
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=CELL,
                                         spice=os.path.abspath(spice)))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.abspath(script)]
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    with open(os.path.join(folder, "magic.log")) as log:
        text = log.read()
    if status != 0 or "EXTRACTION FINISHED" not in text or not os.path.isfile(spice):
        raise ExtractError(f"Magic failed, see {os.path.join(folder, 'magic.log')}")
    return spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", help="layout of kr_amp, extracted with Magic")
    source.add_argument("--magic-netlist", help="a flat netlist that Magic has already written")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--work", help="folder for Magic's files (default: magic/ beside the output)")
    args = parser.parse_args()
    try:
        netlist = args.magic_netlist
        if args.gds:
            work = args.work or os.path.join(os.path.dirname(args.output) or ".", "magic")
            netlist = run_magic(args.gds, work)
        merge(netlist, args.schematic, args.output)
    except ExtractError as error:
        print(f"extract_kr_amp: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
