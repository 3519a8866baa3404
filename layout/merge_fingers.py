"""Merge the parallel MOS fingers of a flat Magic extraction into one instance each.

Each merged device is written with both m=N and mult=N. The kit's device
subcircuits pass only m to the transistor and use mult only in the mismatch
term, so both are needed for the merged device to keep its full width and a
mismatch that scales with its whole area.
"""

import argparse
import collections
import re
import sys

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALES:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no .subckt {name}")


def split_device(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], nodes[:-1], nodes[-1], params


def is_mos(model):
    return "fet" in model


def merge(text, name, ports):
    header = None
    mos = collections.OrderedDict()
    others = []
    parasitics = []
    ended = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise NetlistError("more than one .subckt")
            header = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            _, nodes, model, params = split_device(line)
            if is_mos(model):
                if len(nodes) != 4 or any(key not in params for key in AREAS + ("w", "l")):
                    raise NetlistError(f"MOS without four nodes and w, l, ad, pd, as, ps: {line}")
                if "m" in params or "mult" in params:
                    raise NetlistError(f"already merged: {line}")
                drain, gate, source, bulk = nodes
                key = (model, gate, bulk, number(params["w"]), number(params["l"]),
                       tuple(sorted((drain, source))))
                mos.setdefault(key, []).append((drain, source, params))
            elif len(set(nodes)) == 1:
                # a dummy with both plates on one net carries no current
                continue
            else:
                others.append((nodes, model, params))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor without two nodes and a value: {line}")
            if number(words[3]) != 0 and words[1] != words[2]:
                parasitics.append(words[1:])
        else:
            raise NetlistError(f"unexpected line: {line}")

    if header is None or not ended:
        raise NetlistError("no complete .subckt")
    if sorted(header) != sorted(ports):
        missing = sorted(set(ports) - set(header))
        extra = sorted(set(header) - set(ports))
        raise NetlistError(f"ports differ from the schematic: missing {missing}, extra {extra}")

    out = [f".subckt {name} " + " ".join(ports)]
    index = 0
    for (model, gate, bulk, _, _, _), fingers in mos.items():
        drain, source, first = fingers[0]
        count = len(fingers)

        # junctions summed by net, then shared evenly among the merged fingers
        totals = collections.Counter()
        for finger_drain, finger_source, params in fingers:
            totals["a", finger_drain] += number(params["ad"])
            totals["p", finger_drain] += number(params["pd"])
            totals["a", finger_source] += number(params["as"])
            totals["p", finger_source] += number(params["ps"])
        share = 2 if drain == source else 1
        ad = totals["a", drain] / count / share
        pd = totals["p", drain] / count / share
        as_ = totals["a", source] / count / share
        ps = totals["p", source] / count / share

        extra = "".join(f" {key}={value}" for key, value in first.items()
                        if key not in AREAS + ("w", "l"))
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} ad={ad:.8g} pd={pd:.8g} "
                   f"as={as_:.8g} ps={ps:.8g} w={first['w']} l={first['l']}{extra} "
                   f"m={count} mult={count}")
        index += 1
    for nodes, model, params in others:
        values = "".join(f" {key}={value}" for key, value in params.items())
        out.append(f"X{index} " + " ".join(nodes) + f" {model}{values}")
        index += 1
    # Magic lists the wiring capacitors in no fixed order from run to run
    for number_, (first, second, value) in enumerate(sorted(parasitics)):
        out.append(f"C{number_} {first} {second} {value}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", help="Magic's flat netlist, one device a finger")
    parser.add_argument("schematic", help="SPICE file whose .subckt gives the port order")
    parser.add_argument("--name", default="integrator1")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as handle:
            ports = subckt_ports(handle.read(), args.name)
        with open(args.extraction) as handle:
            text = merge(handle.read(), args.name, ports)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.output, "w") as handle:
        handle.write(f"* {args.name}, extracted by Magic with parallel fingers merged\n")
        handle.write(text)


if __name__ == "__main__":
    main()
