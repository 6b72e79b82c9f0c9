#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
CAPACITOR_MODELS = {"cap_cmim"}
WIRE_MODELS = {"cparasitic"}  # wire estimates of the schematic, not drawn
TIE_MODELS = {"ptap1", "ntap1"}
BODY_NODE = {**{model: 3 for model in MOS_MODELS}, **{model: 2 for model in RESISTOR_MODELS}}
LENGTH = re.compile(r"\d+(\.\d+)?u")


class NetlistError(Exception):
    pass


# READING
def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text.strip()))
    return lines


def read_subcircuits(path, subcircuits=None, seen=None):
    """Subcircuits of a schematic and its includes, in the order that they are read."""
    path = Path(path)
    subcircuits = {} if subcircuits is None else subcircuits
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if path.resolve() in seen:
        return subcircuits
    seen.add(path.resolve())

    current = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".include":
            if current is not None or len(words) != 2:
                raise NetlistError(f"{where}: unexpected include")
            read_subcircuits(path.parent / words[1].strip("\"'"), subcircuits, seen)
        elif keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: subcircuit inside a subcircuit")
            name = words[1]
            if name in subcircuits:
                raise NetlistError(f"{where}: {name} defined twice")
            current = subcircuits[name] = {"ports": words[2:], "instances": [], "where": where}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end":
            break
        elif current is not None and keyword.startswith("x"):
            current["instances"].append((where, words))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit without .ends")
    return subcircuits


def read_ties(path):
    """Drawn ties as (model, tie net, body net, w, l), one entry for each PCell."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    ties, body_of = [], {}
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 6:
            raise NetlistError(f"{where}: expected model, tie, body, w, l and count in '{line}'")
        model, tie, body, width, length, count = words
        if model not in TIE_MODELS:
            raise NetlistError(f"{where}: {model} is not a tie")
        if not (LENGTH.fullmatch(width) and LENGTH.fullmatch(length)) or float(width[:-1]) * float(length[:-1]) == 0:
            raise NetlistError(f"{where}: w and l must be lengths in um, such as 1.5u")
        if not count.isdigit() or int(count) == 0:
            raise NetlistError(f"{where}: count {count} is not a positive whole number")
        if tie == body:
            raise NetlistError(f"{where}: {model} ties {tie} to itself")
        # Every body on the tied net is moved to one body net, so a net tied to two wells is ambiguous.
        if body_of.setdefault(tie, body) != body:
            raise NetlistError(f"{where}: {tie} is tied to both {body_of[tie]} and {body}")
        ties += [(model, tie, body, width, length)] * int(count)
    for body in body_of.values():
        if body in body_of:
            raise NetlistError(f"{path}: {body} is both a tied net and a body")
    return ties


# HIERARCHY
def split(where, words):
    """Name, nodes, model and parameters of an instance line."""
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional = words[1:first_parameter]
    if len(positional) < 2:
        raise NetlistError(f"{where}: {words[0]} has no model")
    return words[0], positional[:-1], positional[-1], words[first_parameter:]


def top_circuit(subcircuits):
    called = {split(where, words)[2] for subcircuit in subcircuits.values()
              for where, words in subcircuit["instances"]}
    tops = [name for name in subcircuits if name not in called]
    if len(tops) != 1:
        raise NetlistError(f"expected one subcircuit that nothing calls, found {tops or 'none'}")
    return tops[0]


def body_maps(subcircuits, top, ties):
    """For each subcircuit, the body net that replaces each tied net in a body terminal.

    Below the top a tied net is reached through a port, so the body net becomes an extra port."""
    maps = {top: {tie: body for _, tie, body, _, _ in ties}}
    nets = {node for where, words in subcircuits[top]["instances"] for node in split(where, words)[1]}
    for tie in maps[top]:
        if tie not in nets and tie not in subcircuits[top]["ports"]:
            raise NetlistError(f"tied net {tie} is not a net of {top}")
    pending = [top]
    while pending:
        parent = pending.pop()
        for where, words in subcircuits[parent]["instances"]:
            _, nodes, model, _ = split(where, words)
            if model not in subcircuits:
                continue
            ports = subcircuits[model]["ports"]
            child = {port: maps[parent][node] for port, node in zip(ports, nodes) if node in maps[parent]}
            if model in maps and maps[model] != child:
                raise NetlistError(f"{where}: {model} is called with other tied nets elsewhere")
            if model not in maps:
                maps[model] = child
                pending.append(model)

    for name, mapping in maps.items():
        used = set(subcircuits[name]["ports"]) | {node for where, words in subcircuits[name]["instances"]
                                                  for node in split(where, words)[1]}
        clash = used & set(mapping.values())
        if clash:
            raise NetlistError(f"{name} already has a net named {sorted(clash)[0]}, which a tie uses as a body")
    return maps


def extra_ports(mapping):
    return sorted(set(mapping.values()))


# WRITING
def device_line(where, words, subcircuits, mapping):
    """The CDL form of one instance, or None for a wire estimate."""
    name, nodes, model, parameters = split(where, words)
    base = name[1:]

    def expect(count):
        if len(nodes) != count:
            raise NetlistError(f"{where}: {name} ({model}) has {len(nodes)} nodes, not {count}")

    if model in WIRE_MODELS:
        return None
    if model in BODY_NODE:
        body = BODY_NODE[model]
        nodes = nodes[:body] + [mapping.get(node, node) for node in nodes[body:]]
    if model in MOS_MODELS:
        expect(4)
        return " ".join([f"M{base}", *nodes, model, *parameters])
    if model in RESISTOR_MODELS:
        expect(3)  # the body is kept as the third node
        return " ".join([f"R{base}", *nodes, model, *parameters])
    if model in CAPACITOR_MODELS:
        expect(2)
        return " ".join([f"C{base}", *nodes, model, *parameters])
    if model in subcircuits:
        expect(len(subcircuits[model]["ports"]))
        if parameters:
            raise NetlistError(f"{where}: {name} passes parameters to {model}")
        return " ".join([name, *nodes, *extra_ports({port: mapping[node] for port, node in
                                                     zip(subcircuits[model]["ports"], nodes) if node in mapping}),
                         model])
    raise NetlistError(f"{where}: {name} uses {model}, which has no CDL form here")


def cdl_text(schematic, ties_path):
    subcircuits = read_subcircuits(schematic)
    if not subcircuits:
        raise NetlistError(f"{schematic}: no subcircuit")
    ties = read_ties(ties_path)
    top = top_circuit(subcircuits)
    maps = body_maps(subcircuits, top, ties)

    lines = [f"* Written by layout/cdl.py from {schematic} and {ties_path}. Do not edit."]
    devices = left_out = 0
    for name, subcircuit in subcircuits.items():
        if name not in maps:
            raise NetlistError(f"{subcircuit['where']}: {name} is not used by {top}")
        mapping = maps[name]
        ports = subcircuit["ports"] + ([] if name == top else extra_ports(mapping))
        lines.append("")
        lines.append(" ".join([".SUBCKT", name, *ports]))
        for where, words in subcircuit["instances"]:
            line = device_line(where, words, subcircuits, mapping)
            if line is None:
                left_out += 1
                continue
            devices += 1
            lines.append(line)
        if name == top:
            for number, (model, tie, body, width, length) in enumerate(ties, 1):
                lines.append(f"Rtie{number} {tie} {body} {model} w={width} l={length}")
        lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n", devices, len(ties), left_out


def main(argv):
    if len(argv) not in (1, 3, 4):
        print("usage: cdl.py [SCHEMATIC OUTPUT [TIES]]", file=sys.stderr)
        return 2
    schematic, output = (argv[1], argv[2]) if len(argv) >= 3 else (
        "spice/kisrail_core.spice", "build/lvs/kisrail_core.cdl")
    ties = argv[3] if len(argv) == 4 else str(Path(schematic).with_suffix(".ties"))
    try:
        text, devices, tie_count, left_out = cdl_text(schematic, ties)
    except NetlistError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{output}: {devices} devices and calls, {tie_count} ties, {left_out} wire estimates left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
