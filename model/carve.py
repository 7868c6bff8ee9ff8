import re

PREFIX = "xlatch_"
PORTS = {"op": "inp", "om": "inm", "ck": "clk", "d": "d", "vdd": "vdd", "vss": "vss"}
DEVICE_MODELS = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)$")
NAME = "latch_drawn"


class CarveError(Exception):
    pass


def channel_body(text):
    """Lines of the extracted channel's subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt channel ")]
    if len(starts) != 1:
        raise CarveError(f"{len(starts)} subcircuits named channel in the netlist")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise CarveError("the channel's subcircuit has no .ends")


def device_nets(fields):
    for index, field in enumerate(fields[1:], start=1):
        if DEVICE_MODELS.match(field):
            return fields[1:index], fields[index:]
    raise CarveError(f"no known device model in '{' '.join(fields)}'")


def latch_net(net):
    return net.startswith(PREFIX) or net == "d"


def rename(net):
    # The latch's own nets lose the channel's prefix, so they carry the schematic's names. Nets of
    # the channel's other blocks are quiet while the latch decides, so their coupling capacitors
    # go to vss.
    if net.startswith(PREFIX):
        return net[len(PREFIX):]
    return PORTS.get(net, "vss")


def drawn_latch(text):
    """The drawn latch of the extracted channel, its devices and every capacitor on its own nets."""
    devices = capacitors = own = 0
    lines = [f".subckt {NAME} inp inm clk d vdd vss"]
    for line in channel_body(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            nets, rest = device_nets(fields)
            if any(latch_net(net) for net in nets):
                lines.append(" ".join([fields[0], *map(rename, nets), *rest]))
                devices += 1
                own += any(net.startswith(PREFIX) for net in nets)
        elif kind == "c":
            if len(fields) != 4:
                raise CarveError(f"unreadable capacitor '{line}'")
            if latch_net(fields[1]) or latch_net(fields[2]):
                first, second = rename(fields[1]), rename(fields[2])
                if first != second:
                    lines.append(f"{fields[0]} {first} {second} {fields[3]}")
                    capacitors += 1
        elif kind == "r":
            # Leak resistors on floating nets of the drawn resistors' bodies
            if latch_net(fields[1]) or latch_net(fields[2]):
                raise CarveError(f"resistor '{line}' on the latch's nets")
        else:
            raise CarveError(f"unexpected element '{fields[0]}' in the extracted channel")
    if own == 0:
        raise CarveError(f"no device on a net named {PREFIX}* in the extracted channel")
    lines.append(".ends")
    return "\n".join(lines) + "\n", devices, capacitors
