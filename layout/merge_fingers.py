"""Merges parallel fingers of Magic's extraction into multi-finger devices.

Magic writes every finger as its own transistor, which made the extracted core three times slower
to simulate. Widths, junction areas and perimeters are summed and ng counts the fingers. Dummy MIM
units with both plates on one net and dummy transistors with every terminal on one rail hold no
charge and are left out, because each costs the simulator a node or a device. Other capacitors,
resistors and parasitic capacitances pass through unchanged.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    """The netlist's lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    lines = joined_lines(text)
    groups = {}
    kept = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("X") and words[3] == "cap_cmim" and words[1] == words[2]:
            continue
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        if drain == gate == source == bulk:
            # a dummy finger with every terminal on its rail carries nothing
            continue
        parameters = dict(word.split("=", 1) for word in words[6:])
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise ValueError(f"{words[0]} already has ng or m set; only single fingers are merged")
        nets = tuple(sorted((drain, source)))
        key = (nets, gate, bulk, model, parameters["l"], parameters.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                           **{name: 0.0 for name in SUMMED}}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        swapped = (drain, source) != (group["drain"], group["source"])
        for name in SUMMED:
            # a finger drawn the other way round gives its drain side to the group's source side
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            group[target] += value(parameters.get(name, "0"))

    output = []
    for item in kept:
        if isinstance(item, str):
            output.append(item)
            continue
        _, gate, bulk, model, length, pre_layout = item
        group = groups[item]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        output.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{sizes} l={length} ng={group['fingers']} pre_layout={pre_layout}")
    return "\n".join(output) + "\n", len(groups), sum(group["fingers"] for group in groups.values())


def main(source, target):
    text, devices, fingers = merge(Path(source).read_text())
    Path(target).write_text(f"* merged from {source} by layout/merge_fingers.py: {fingers} fingers into {devices} devices\n"
                            + text)
    print(f"{fingers} transistor fingers merged into {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(*sys.argv[1:])
