import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from model import carve

DECKS = Path(__file__).resolve().parent / "decks"
CHANNELS = tuple(range(-3, 4))
TIMEOUT_S = 600

# The kit's corner sections that have a mismatch twin. The diode sections have none.
MISMATCH_FAMILIES = ("mos", "res", "cap", "hbt")

# Bisection range of the latch deck, and how close to it a result may come.
LATCH_RANGE_MV = 80.0
LATCH_RESOLUTION_MV = 160.0 / 2**12

# Convergence of the calibrated operating point and of the offset before calibration.
NULL_LIMIT_MV = 1e-3
COMMON_LIMIT_MV = 0.1

# Figures of the decks, printed per channel index k = j + 3, and their names in the result.
PER_CHANNEL = {
    "threshold_mv": ("preamp", "threshold_ch{k}_mv"),
    "gain": ("preamp", "gain_ch{k}"),
    "gain_cos": ("preamp", "gain_cos_ch{k}"),
    "a1_offset_mv": ("a1", "a1_offset_ch{k}_mv"),
    "latch_offset_mv": ("latch", "latch_offset_ch{k}_mv"),
    "offset_before_mv": ("preamp", "offset_before_ch{k}_mv"),
}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOISE_CHANNEL = re.compile(r"^noise of channel (\d)$")
NOISE_TOTAL = re.compile(r"^onoise_total(?:_(.+?))? = (\S+)$")
ITERATIONS = re.compile(r"^Transient iterations = (\d+)$")
LIBRARY = re.compile(r"^(\.lib\s+)(\S+)(\s+)(\S+)(\s*)$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.IGNORECASE)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# Lines of an ngspice log that void the run. A failed operating point falls back to a
# transient one without an error, so that note voids it as well.
FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"warning from checkvalid", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"stepping failed", re.IGNORECASE),
    re.compile(r"can't evaluate", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
)


class BlockError(Exception):
    pass


# HEADER

def mismatch_header(text, seed):
    lines = []
    seeded = False
    mismatch = False
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if match:
            section = match.group(4)
            family = section.split("_")[0].lower()
            if family in MISMATCH_FAMILIES:
                if section.lower().endswith("_stat"):
                    raise BlockError(f"header names the statistical section {section}")
                if not section.lower().endswith("_mismatch"):
                    section += "_mismatch"
                if family == "mos":
                    mismatch = True
                line = match.group(1) + match.group(2) + match.group(3) + section + match.group(5)
        elif SEED.match(line):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not mismatch:
        raise BlockError("header names no MOS corner section to switch to mismatch")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def check_supply(text, vdd):
    # The decks take the supply from the header, which must agree with the corner's.
    values = SUPPLY.findall(text)
    if len(values) != 1:
        raise BlockError(f"header: expected one .param vdd, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError(f"header: vdd is '{values[0]}'") from None
    if abs(value - vdd) > 1e-9:
        raise BlockError(f"header: vdd is {value} V, the corner's is {vdd} V")


def check_sections(text):
    # Every section the header names must exist in its library file.
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if not match:
            continue
        library = Path(match.group(2))
        section = match.group(4)
        if not library.is_file():
            raise BlockError(f"header: no library file {library}")
        names = {
            fields[1].lower()
            for fields in (entry.split() for entry in library.read_text(errors="replace").splitlines())
            if len(fields) >= 2 and fields[0].lower() == ".lib"
        }
        if section.lower() not in names:
            raise BlockError(f"header: {library.name} has no section {section}")


# DECKS

def write_deck(folder, name, header, netlist, bodies, includes=()):
    parts = [f"culflash model blocks, {name}", f".include {header}", f".include {netlist}"]
    parts += [f".include {path}" for path in includes]
    for body in bodies:
        path = DECKS / f"{body}.sp"
        if not path.is_file():
            raise BlockError(f"no deck body {path}")
        parts.append(path.read_text())
    parts.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts) + "\n")
    return deck


def simulate(deck, timeout=TIMEOUT_S):
    # Standard error goes to its own file, because the OSDI models' warnings would otherwise
    # land inside figure lines. A timeout of None leaves the bound to signoff's.
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    try:
        with open(log, "w") as out, open(errors, "w") as err:
            completed = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=deck.parent,
                stdout=out, stderr=err, timeout=timeout,
            )
    except FileNotFoundError:
        raise BlockError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck}: ngspice ran past {timeout} s") from None
    if completed.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {completed.returncode}, see {log}")
    check_failures(errors)
    return log


# LOGS

def check_failures(path):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines()]
    for line in lines:
        if any(pattern.search(line) for pattern in FAILURES):
            raise BlockError(f"{path}: {line}")
    return lines


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such log")
    lines = check_failures(path)

    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name.startswith(("onoise_", "inoise_")):
            continue
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{path}: not a number in '{line}'") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BlockError(f"{path}: non-finite value in '{line}'")
        if name in figures:
            raise BlockError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise BlockError(f"{source}: no figure {name}")
    return figures[name]


def iterations(path):
    counts = [int(match.group(1)) for match in map(ITERATIONS.match, Path(path).read_text().splitlines()) if match]
    if len(counts) != 1:
        raise BlockError(f"{path}: expected one 'Transient iterations' line, found {len(counts)}")
    return counts[0]


def noise_totals(path):
    # Integrated output noise of each channel's .noise run, in V rms: the total under "" and
    # each device and generator under its own name.
    channels = {}
    current = None
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        match = NOISE_CHANNEL.match(line)
        if match:
            current = channels.setdefault(int(match.group(1)), {})
            continue
        match = NOISE_TOTAL.match(line)
        if match and current is not None:
            try:
                current[match.group(1) or ""] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{path}: not a number in '{line}'") from None
    return channels


def resistor_share(totals):
    # Device totals are the names that head their own generators (name_flicker, name_body ...).
    # Kit resistors are r3_cmc instances named nr1 inside rppd, rhigh and rsil.
    names = [name for name in totals if name]
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise BlockError("noise: no device contributions in the log")
    resistors = [name for name in devices if name.lower().endswith(".nr1")]
    if not resistors:
        raise BlockError("noise: no resistor among the noise contributions")
    power = sum(totals[name] ** 2 for name in devices)
    resistor_power = sum(totals[name] ** 2 for name in resistors)
    if power <= 0:
        raise BlockError("noise: no output noise")
    if resistor_power <= 0:
        raise BlockError("noise: the poly resistors make no noise in .noise")
    return resistor_power / power


def worst_channel(values):
    # Channel with the largest value, the lower channel index on a tie.
    if not values:
        raise BlockError("no channel to pick from")
    return max(sorted(values), key=lambda k: values[k])


# CHECKS

def check_preamp(figures, source):
    for k in range(7):
        for name, limit in (
            (f"residual_ch{k}_mv", NULL_LIMIT_MV),
            (f"offset_residual_ch{k}_mv", NULL_LIMIT_MV),
            (f"common_residual_ch{k}_mv", COMMON_LIMIT_MV),
        ):
            value = figure(figures, name, source)
            if abs(value) > limit:
                raise BlockError(f"{source}: {name} = {value}, Newton steps did not converge")


def check_latch(figures, source):
    silent = figure(figures, "silent", source)
    if silent:
        raise BlockError(f"{source}: {silent:g} latch runs in which the StrongARM did not fire")
    one_sided = figure(figures, "one_sided", source)
    if one_sided:
        raise BlockError(f"{source}: {one_sided:g} latches with no decision of one kind")
    for k in range(7):
        name = f"latch_offset_ch{k}_mv"
        value = figure(figures, name, source)
        if abs(value) > LATCH_RANGE_MV - LATCH_RESOLUTION_MV:
            raise BlockError(f"{source}: {name} = {value}, at the edge of the +-{LATCH_RANGE_MV:g} mV search")


# RUN

def characterise(header, netlist, folder, vdd, seed=None, noise=False, sweep=False):
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    if not header.is_file():
        raise BlockError(f"no header {header}")
    if not netlist.is_file():
        raise BlockError(f"no netlist {netlist}")
    if noise and seed is not None:
        raise BlockError("noise runs take the header as given, with no seed")

    folder = Path(folder).resolve() / ("header" if seed is None else f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    text = header.read_text()
    if seed is not None:
        text = mismatch_header(text, int(seed))
    if noise and not re.search(r"^\.lib\s+\S+\s+mos_tt\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise BlockError("noise runs at tt with no mismatch only")
    check_supply(text, vdd)
    check_sections(text)
    own_header = folder / "header.spice"
    own_header.write_text(text)

    # The latch deck simulates the drawn latch, carved with its wiring from the extracted channel
    # in the netlist, because its layout sets a systematic offset that the schematic lacks.
    try:
        drawn, _, _ = carve.drawn_latch(netlist.read_text(errors="replace"))
    except carve.CarveError as error:
        raise BlockError(f"{netlist}: {error}") from None
    drawn_latch = folder / "latch_drawn.spice"
    drawn_latch.write_text(drawn)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    logs = {}
    for name, bodies, includes in (
        ("a1", ["a1"], []),
        ("preamp", ["preamp", "noise"] if noise else ["preamp"], []),
        ("latch", ["latch_edge", "latch"], [drawn_latch]),
        *([("latch_sweep", ["latch_sweep", "latch"], [drawn_latch])] if sweep else []),
    ):
        logs[name] = simulate(write_deck(folder, name, own_header, netlist, bodies, includes))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {name: read_log(log) for name, log in logs.items()}
    check_preamp(figures["preamp"], logs["preamp"])
    check_latch(figures["latch"], logs["latch"])
    if sweep:
        check_latch(figures["latch_sweep"], logs["latch_sweep"])

    result = {}
    for key, (deck, pattern) in PER_CHANNEL.items():
        result[key] = {
            k - 3: figure(figures[deck], pattern.format(k=k), logs[deck]) for k in range(7)
        }

    if sweep:
        result["latch_sweep_offset_mv"] = {
            k - 3: figure(figures["latch_sweep"], f"latch_offset_ch{k}_mv", logs["latch_sweep"]) for k in range(7)
        }

    if noise:
        channels = noise_totals(logs["preamp"])
        if sorted(channels) != list(range(7)):
            raise BlockError(f"{logs['preamp']}: noise runs for channels {sorted(channels)}")
        noise_uv = {}
        for k, totals in channels.items():
            if "" not in totals:
                raise BlockError(f"{logs['preamp']}: no onoise_total for channel {k}")
            noise_uv[k] = 1e6 * totals[""] / result["gain"][k - 3]
        worst = worst_channel(noise_uv)
        result["preamp_noise_uv"] = noise_uv[worst]
        result["resistor_noise_share"] = resistor_share(channels[worst])

    cost = {
        "cpu_s": (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime),
        "latch_iterations": iterations(logs["latch"]),
    }
    return result, cost


def run(header, netlist, folder, vdd, seed=None, noise=False, sweep=False):
    result, _ = characterise(header, netlist, folder, vdd, seed, noise, sweep)
    return result


# PRINTING

def suffix(j):
    if j > 0:
        return f"p{j}"
    if j < 0:
        return f"m{-j}"
    return "0"


def figure_lines(result):
    lines = []
    for key, values in result.items():
        if isinstance(values, dict):
            stem, unit = (key[:-3], key[-3:]) if key.endswith(("_mv", "_uv")) else (key, "")
            for j in CHANNELS:
                lines.append(f"{stem}_{suffix(j)}{unit} = {values[j]:.6g}")
        else:
            lines.append(f"{key} = {values:.6g}")
    return lines


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"model.blocks: signoff environment incomplete: {problem}", file=sys.stderr)
        return 1
    noise = os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED")
    try:
        result, cost = characterise(header, netlist, folder, vdd, noise=noise)
    except BlockError as problem:
        print(f"model.blocks: {problem}", file=sys.stderr)
        return 1
    for line in figure_lines(result):
        print(line)
    print(f"blocks_cpu_s = {cost['cpu_s']:.3g}")
    print(f"latch_transient_iterations = {cost['latch_iterations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
