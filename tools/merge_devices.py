#!/usr/bin/env python3
import sys
from pathlib import Path

# Junction geometry is summed over the merged devices, so m times the mean keeps it exact
GEOMETRY = ("ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Physical lines with '+' continuations folded into the line before."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(text):
    """A SPICE number with its scale suffix (2.5k, 1meg, 3f); anything after the suffix is a unit."""
    lowered = text.lower()
    end = len(lowered)
    while end > 0 and lowered[end - 1].isalpha():
        end -= 1
    try:
        value = float(lowered[:end])
    except ValueError as exc:
        raise NetlistError(f"not a number: {text}") from exc
    suffix = lowered[end:]
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SCALES[name]
    return value


def parse_device(line):
    """Name, four terminals, model and parameters of a MOS instance line, or None for other lines."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xXmM" or len(tokens) < 6:
        return None
    model = tokens[5]
    if "fet" not in model:
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"parameter without a value in: {line}")
        key, value = token.split("=", 1)
        try:
            parameters[key.lower()] = spice_number(value)
        except NetlistError as exc:
            raise NetlistError(f"parameter {key} is not a number in: {line}") from exc
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS without {key}: {line}")
    return {"name": tokens[0], "drain": tokens[1], "gate": tokens[2], "source": tokens[3],
            "bulk": tokens[4], "model": model, "parameters": parameters}


def group_key(device):
    """Devices with equal keys are in parallel. Drain and source are taken in name order."""
    low, high = sorted((device["drain"], device["source"]))
    sizes = tuple(sorted((key, value) for key, value in device["parameters"].items()
                         if key not in GEOMETRY + ("m", "mult")))
    return (device["model"], low, device["gate"], high, device["bulk"], sizes)


def is_dummy(device):
    return len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1


def merged_line(devices):
    first = devices[0]
    low, high = sorted((first["drain"], first["source"]))
    count = 0
    sums = dict.fromkeys(GEOMETRY, 0.0)
    for device in devices:
        multiplier = device["parameters"].get("m", 1.0)
        count += multiplier
        reversed_ = device["drain"] != low
        for key in GEOMETRY:
            name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if reversed_ else key
            sums[key] += multiplier * device["parameters"].get(name, 0.0)
    parameters = {key: value for key, value in first["parameters"].items() if key not in GEOMETRY + ("m", "mult")}
    text = " ".join(f"{key}={sums[key] / count:.6g}" for key in GEOMETRY)
    text += "".join(f" {key}={value:.6g}" for key, value in parameters.items())
    if count != round(count):
        raise NetlistError(f"device {first['name']} has a fractional multiplier")
    return f"{first['name']} {low} {first['gate']} {high} {first['bulk']} {first['model']} {text} m={int(round(count))}"


def merge(text):
    """The netlist with parallel MOS devices merged into one with m, and fully shorted dummies dropped."""
    lines = joined_lines(text)
    groups = {}
    order = []
    placed = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            placed.append(line)
            continue
        if is_dummy(device):
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
            placed.append(key)
        groups[key].append(device)
    if not order:
        raise NetlistError("no MOS device found")
    return "\n".join(merged_line(groups[item]) if isinstance(item, tuple) else item for item in placed) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_devices.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel devices merged by tools/merge_devices.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
