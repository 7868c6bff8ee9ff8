"""The channel's extracted netlist with its parallel fingers joined and its shorted dummies left out.

Magic writes every finger of a transistor as a device of its own, and every dummy too, so the
extracted channel has more than twice the transistors of the schematic. A finger in parallel
with others of the same length carries the same current as one device of their summed width
with that many fingers, and a dummy whose four terminals share one net carries none, so both
steps leave the circuit as it was while ngspice evaluates fewer devices. Each joined device is
named after its gate, drain and source, so that a bench can alter it by name. Wiring capacitance,
resistors and every other line pass through unchanged.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """Name, terminals, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS or not words[0].upper().startswith("X"):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractionError(f"parameter without a value: {line.strip()}")
        name, value = word.split("=", 1)
        parameters[name] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise ExtractionError(f"transistor without {name}: {line.strip()}")
    if "ng" in parameters and parameters["ng"] != "1":
        raise ExtractionError(f"transistor already has fingers: {line.strip()}")
    return words[0], words[1:5], words[5], parameters


def device_name(gate, drain, source, names):
    """A name made of the device's nets, which a bench can reach whatever Magic's numbering."""
    base = "X" + "_".join([gate, *sorted((drain, source))])
    name, count = base, 1
    while name.lower() in names:
        count += 1
        name = f"{base}_{count}"
    names.add(name.lower())
    return name


def joined(name, terminals, model, fingers):
    parameters = dict(fingers[0])
    for key in SUMMED:
        if key in parameters:
            parameters[key] = f"{sum(number(finger[key]) for finger in fingers):.6g}"
    parameters["ng"] = str(len(fingers))
    words = [name, *terminals, model] + [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(words)


def reduce(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("no .ends in the netlist")

    # GROUPS
    # Fingers join when they share drain and source (either way round), gate, bulk, model and length.
    groups, names, out = {}, set(), []
    for line in lines:
        if line.startswith("+"):
            raise ExtractionError("continuation lines are not read")
        found = device(line)
        if found is None:
            out.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, parameters["l"], *sorted((drain, source)))
        if key not in groups:
            groups[key] = (device_name(gate, drain, source, names), [drain, gate, source, bulk], [])
            out.append(("group", key))
        groups[key][2].append(parameters)

    # NETLIST
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
        else:
            name, terminals, fingers = groups[item]
            text.append(joined(name, terminals, item[0], fingers))
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m culflash.extraction EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        reduced = reduce(Path(argv[0]).read_text())
    except (ExtractionError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
