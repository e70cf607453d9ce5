import argparse
import re
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")


def _parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"unreadable device line: {line}")
        key, value = word.split("=", 1)
        found[key.lower()] = float(value)
    return found


def merged(text):
    """The netlist with parallel MOS fingers joined into one instance each.

    Fingers join when they have the same model, w and l, the same gate and body, and the same two
    channel nodes in either order. The joined instance carries m and mult equal to the count and
    each finger's mean junction areas, so that ngspice evaluates one device where it evaluated many
    and the kit's mismatch draw spreads over the whole area. Capacitors and other lines pass as
    they are.
    """
    lines = text.split("\n")
    groups = defaultdict(list)
    order = []
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS.fullmatch(words[5]):
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        parameters = _parameters(words[6:], line)
        if {"w", "l"} - set(parameters) or set(parameters) - {"w", "l", *AREAS}:
            raise ValueError(f"unexpected parameters on a finger: {line}")
        channel = tuple(sorted((drain, source)))
        key = (model, parameters["w"], parameters["l"], gate, body, channel)
        if key not in groups:
            order.append(key)
            kept.append(key)
        sides = {drain: ("ad", "pd"), source: ("as", "ps")}
        if drain == source:
            sides = {drain: ("ad", "pd")}
            parameters["ad"] = parameters.get("ad", 0.0) + parameters.get("as", 0.0)
            parameters["pd"] = parameters.get("pd", 0.0) + parameters.get("ps", 0.0)
        groups[key].append({node: (parameters.get(area, 0.0), parameters.get(perimeter, 0.0))
                            for node, (area, perimeter) in sides.items()})

    out = []
    for index, item in enumerate(kept):
        if isinstance(item, str):
            out.append(item)
            continue
        model, width, length, gate, body, (first, second) = item
        fingers = groups[item]
        count = len(fingers)
        totals = {node: [sum(finger.get(node, (0.0, 0.0))[k] for finger in fingers) for k in (0, 1)]
                  for node in (first, second)}
        if first == second:
            totals[first] = [value / 2 for value in totals[first]]
        ad, pd = (value / count for value in totals[first])
        as_, ps = (value / count for value in totals[second])
        out.append(f"XM{index} {first} {gate} {second} {body} {model} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} "
                   f"ps={ps:.6g} w={width:g} l={length:g} m={count} mult={count}")
    return "\n".join(out)


def device_count(text):
    return sum(1 for line in text.split("\n") if (words := line.split()) and len(words) > 5 and MOS.fullmatch(words[5]))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="join the parallel MOS fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("out")
    arguments = parser.parse_args()
    text = Path(arguments.extracted).read_text()
    result = merged(text)
    Path(arguments.out).write_text(result)
    print(f"{device_count(text)} fingers joined into {device_count(result)} devices in {arguments.out}")
