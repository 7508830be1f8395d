#!/usr/bin/env python3
"""Fold the fingers of an extracted netlist back into multi-finger transistors.

Magic writes each gate finger as a transistor of its own, which doubles the simulation time of the
drawn input core. Fingers with the same model, length, gate, bulk and channel nets become one
device with their widths, finger counts and junction areas and perimeters summed. A dummy with
every terminal on one net carries no current or charge and is dropped. Every other line, the
wiring capacitances among them, is kept as it is.

    python3 layout/fold.py EXTRACTED.spice FOLDED.spice
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The netlist holds a line that we can't read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: stray word {word}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"{words[0]}: m = {params['m']}")
    return words[0], words[1:5], words[5], params


def fold(text):
    out = []
    groups = {}
    order = []
    for line in join_lines(text):
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(emit(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            continue
        swap = source < drain
        if swap:
            drain, source = source, drain
        key = (model, drain, gate, source, bulk, round(value(params["l"]), 15))
        numbers = {k: value(params[k]) if k in params else 0.0 for k in SUMMED}
        if swap:
            numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
            numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
        fingers = int(value(params.get("ng", "1")))
        if key not in groups:
            groups[key] = {"name": name, "numbers": dict.fromkeys(SUMMED, 0.0), "ng": 0,
                           "rest": {k: v for k, v in params.items() if k not in SUMMED + ("ng", "l")},
                           "l": params["l"]}
            order.append(key)
        group = groups[key]
        for k in SUMMED:
            group["numbers"][k] += numbers[k]
        group["ng"] += fingers
    if groups:
        raise NetlistError("transistors after the last .ends")
    return "\n".join(out) + "\n"


def emit(groups, order):
    lines = []
    for key in order:
        model, drain, gate, source, bulk, _ = key
        group = groups[key]
        numbers = group["numbers"]
        words = [group["name"], drain, gate, source, bulk, model,
                 f"w={numbers['w']:.6g}", f"l={group['l']}", f"ng={group['ng']}"]
        words += [f"{k}={numbers[k]:.6g}" for k in ("ad", "as", "pd", "ps") if numbers[k] > 0]
        words += [f"{k}={v}" for k, v in group["rest"].items()]
        lines.append(" ".join(words))
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fold.py EXTRACTED.spice FOLDED.spice")
    try:
        with open(argv[1]) as f:
            text = f.read()
        folded = fold(text)
    except (OSError, NetlistError) as e:
        sys.exit(f"fold: {e}")
    with open(argv[2], "w") as f:
        f.write(folded)


if __name__ == "__main__":
    main(sys.argv)
