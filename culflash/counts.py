import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "seq.sv"
CALIBRATION = ROOT / "benches" / "calibration.inc"
COUNTS = ("PRESET", "CALIBRATE")


class CountError(Exception):
    pass


def read_counts(text, pattern, source):
    """One whole-number count of each name, matched case-insensitively."""
    counts = {}
    for name in COUNTS:
        found = re.findall(pattern.format(name=name), text, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise CountError(f"{source}: {len(found)} definitions of {name.lower()}, expected one")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise CountError(f"{source}: {name.lower()} is '{value}', not a whole number of cycles")
        counts[name] = int(value)
    return counts


def sequencer_counts(text, source="sequencer"):
    return read_counts(text, r"^\s*localparam\s+int\s+{name}\s*=\s*([^;\n]*);", source)


def calibration_counts(text, source="calibration include"):
    return read_counts(text, r"^\s*\.param\s+{name}\s*=\s*(\S*)\s*$", source)


def compare(sequencer_text, calibration_text):
    ours = sequencer_counts(sequencer_text)
    theirs = calibration_counts(calibration_text)
    wrong = [f"{name.lower()} {theirs[name]} against {ours[name]}" for name in COUNTS if theirs[name] != ours[name]]
    if wrong:
        raise CountError("calibration include disagrees with the sequencer: " + ", ".join(wrong))
    return ours


def check(sequencer=SEQUENCER, calibration=CALIBRATION):
    texts = []
    for path in (Path(sequencer), Path(calibration)):
        if not path.is_file():
            raise CountError(f"{path}: no such file")
        texts.append(path.read_text())
    return compare(*texts)
