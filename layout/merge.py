import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    tokens = line.split(";")[0].split()
    positional = [token for token in tokens if "=" not in token]
    pairs = tokens[len(positional):]
    if tokens[: len(positional)] != positional:
        raise NetlistError(f"parameter before a node: {line}")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise NetlistError(f"bad parameter {pair}: {line}")
        params[key.lower()] = value
    return positional, params


def parse_mos(line):
    positional, params = split_instance(line)
    if len(positional) != 6:
        raise NetlistError(f"a MOS needs four nodes and a model: {line}")
    name, drain, gate, source, bulk, model = positional
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{key} missing: {line}")
    return {
        "name": name,
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "model": model.lower(),
        "params": params,
    }


def is_mos(line):
    if not line[:1].lower() == "x":
        return False
    positional, _ = split_instance(line)
    return positional[-1].lower() in MOS_MODELS


def group_key(device):
    return (
        frozenset((device["drain"], device["source"])),
        device["gate"],
        device["bulk"],
        device["model"],
        round(number(device["params"]["l"]) * 1e9, 3),
    )


def check_line(line):
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter in "cr":
        if len(tokens) < 4:
            raise NetlistError(f"too few fields: {line}")
        number(tokens[3])
    elif letter == "x":
        positional, _ = split_instance(line)
        if len(positional) < 3:
            raise NetlistError(f"too few fields: {line}")
    else:
        raise NetlistError(f"unexpected element: {line}")


def schematic_instances(text, cell):
    instances = defaultdict(list)
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not line.startswith("*") and is_mos(line):
            device = parse_mos(line)
            instances[group_key(device)].append(device)
    return instances


def fingers_of(device):
    return int(number(device["params"].get("ng", "1")))


def scaled(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def merged_line(target, fingers):
    totals = dict.fromkeys(SUMMED, 0.0)
    extra = None
    for finger in fingers:
        params = finger["params"]
        swapped = finger["drain"] != target["drain"]
        totals["w"] += number(params["w"])
        for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
            if drain_key not in params or source_key not in params:
                raise NetlistError(f"{finger['name']} has no junction areas")
            drain_value = number(params[drain_key])
            source_value = number(params[source_key])
            if swapped:
                drain_value, source_value = source_value, drain_value
            totals[drain_key] += drain_value
            totals[source_key] += source_value
        rest = {key: value for key, value in params.items() if key not in SUMMED + ("ng",)}
        if extra is not None and rest != extra:
            raise NetlistError(f"fingers of {target['name']} differ in {sorted(rest)}")
        extra = rest
    finger_count = sum(fingers_of(finger) for finger in fingers)
    if abs(totals["w"] / number(target["params"]["w"]) - 1) > 0.01:
        raise NetlistError(f"fingers of {target['name']} add up to w={scaled(totals['w'], 'u')}")
    words = [
        target["name"],
        target["drain"],
        target["gate"],
        target["source"],
        target["bulk"],
        target["model"],
        f"w={scaled(totals['w'], 'u')}",
        f"l={extra.pop('l')}",
        f"ng={finger_count}",
        f"ad={scaled(totals['ad'], 'p')}",
        f"as={scaled(totals['as'], 'p')}",
        f"pd={scaled(totals['pd'], 'u')}",
        f"ps={scaled(totals['ps'], 'u')}",
    ]
    words += [f"{key}={value}" for key, value in extra.items()]
    return " ".join(words)


def share_out(fingers, targets):
    # fingers of one group go to the schematic's instances in order, so that
    # every drawn device keeps its own mismatch draw
    drawn = sum(fingers_of(finger) for finger in fingers)
    wanted = sum(fingers_of(target) for target in targets)
    if drawn != wanted:
        names = ", ".join(target["name"] for target in targets)
        raise NetlistError(f"{drawn} fingers drawn for {names}, {wanted} in the schematic")
    shares = []
    remaining = list(fingers)
    for target in targets:
        share = []
        while sum(fingers_of(finger) for finger in share) < fingers_of(target):
            share.append(remaining.pop(0))
        if sum(fingers_of(finger) for finger in share) != fingers_of(target):
            raise NetlistError(f"fingers of {target['name']} do not add up to its ng")
        shares.append((target, share))
    return shares


def merge(extracted, schematic):
    lines = joined_lines(extracted)
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    if cell is None:
        raise NetlistError("no .subckt in the extracted netlist")
    instances = schematic_instances(schematic, cell)

    groups = defaultdict(list)
    order = []
    kept = []
    for line in lines:
        if not line or line.startswith("*") or line.startswith("."):
            kept.append(line)
            continue
        check_line(line)
        if is_mos(line):
            device = parse_mos(line)
            key = group_key(device)
            if key not in groups:
                order.append(key)
                kept.append(key)
            groups[key].append(device)
        else:
            kept.append(line)

    merged = {}
    for key in order:
        targets = instances.get(key)
        if not targets:
            device = groups[key][0]
            raise NetlistError(
                f"{device['name']} ({device['drain']} {device['gate']} {device['source']}) "
                f"has no instance in the schematic of {cell}"
            )
        merged[key] = [merged_line(target, share) for target, share in share_out(groups[key], targets)]

    output = ["* gate fingers merged into the schematic's devices by layout/merge.py"]
    for item in kept:
        if isinstance(item, tuple):
            output += merged[item]
        else:
            output.append(item)
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: merge.py EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, output = (Path(arg) for arg in argv[1:])
    try:
        text = merge(extracted.read_text(), schematic.read_text())
    except NetlistError as error:
        print(f"{extracted}: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
