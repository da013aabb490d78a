"""Merge the parallel MOS fingers of an extracted netlist."""

import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
KNOWN = SUMMED + ("l", "pre_layout")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def scaled(value, unit):
    """Value in the given unit, six digits, with its suffix."""
    return f"{value / SCALE[unit]:.6g}{unit}"


def parse_mos(words):
    """Nets, model and parameters of one MOS line, or an error."""
    nets, model = words[1:5], words[5]
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or key not in KNOWN:
            raise NetlistError(f"{words[0]}: unexpected {word!r}")
        params[key] = value
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    values = {key: number(params[key]) for key in SUMMED if key in params}
    values.setdefault("ng", 1.0)
    if values["w"] <= 0 or values["ng"] < 1:
        raise NetlistError(f"{words[0]}: w or ng out of range")
    return nets, model, params, values


def merge(lines):
    """Netlist lines with each set of parallel fingers as one device."""
    out, groups, order = [], {}, []
    inside = seen = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if head == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = seen = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(write(groups, order))
            groups, order = {}, []
            inside = False
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"device outside a subcircuit: {words[0]}")
        if head.startswith("x") and len(words) >= 6 and words[5] in MOS:
            nets, model, params, values = parse_mos(words)
            drain, gate, source, bulk = nets
            # fingers drawn with source and drain swapped are parallel too
            if source < drain:
                drain, source = source, drain
                values["as"], values["ad"] = values["ad"], values["as"]
                values["ps"], values["pd"] = values["pd"], values["ps"]
            key = (model, drain, gate, source, bulk, params["l"], params.get("pre_layout"))
            if key in groups:
                total = groups[key][1]
                for name in SUMMED:
                    total[name] += values[name]
            else:
                groups[key] = (words[0], values)
                order.append(key)
            continue
        if head[0] in "xrc":
            out.append(line)
            continue
        raise NetlistError(f"unexpected line: {line.strip()!r}")
    if inside:
        raise NetlistError("no .ends")
    if not seen:
        raise NetlistError("no subcircuit")
    return out


def write(groups, order):
    lines = []
    for key in order:
        name, values = groups[key]
        model, drain, gate, source, bulk, length, pre_layout = key
        words = [name, drain, gate, source, bulk, model,
                 f"w={scaled(values['w'], 'u')}", f"l={length}", f"ng={values['ng']:.0f}",
                 f"as={scaled(values['as'], 'p')}", f"ad={scaled(values['ad'], 'p')}",
                 f"ps={scaled(values['ps'], 'u')}", f"pd={scaled(values['pd'], 'u')}"]
        if pre_layout is not None:
            words.append(f"pre_layout={pre_layout}")
        lines.append(" ".join(words) + "\n")
    return lines


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(merged)
    before = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS)
    print(f"{source}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
