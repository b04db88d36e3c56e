# ------------------------------------------------------------------------------
# extraction.py  Merges parallel MOS fingers of an extracted cell
# ------------------------------------------------------------------------------
# The kit's MOS subcircuits (sg13g2_mos{hv,lv}_mod*.lib) pass non-zero ad, as,
# pd and ps to PSP as given, with no ng correction, so a merged instance
# carries its fingers' sums. Their mismatch draws delvto and factuo once per
# instance with a sigma over sqrt(m*l*w), w being the width of all ng fingers,
# so summed w and ng keep the fingers' mismatch where m copies would share one
# draw. The absolute agauss offset on w (3 nm) is negligible at these widths.
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
ELEMENTS = set("cdeghiklmqrvx")
NUMBER = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NOTE = "* parallel MOS fingers merged by lo24/extraction.py"


class ExtractionError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix], suffix


def format_number(value, suffix):
    scaled = value / SCALE[suffix]
    return f"{scaled:.9g}{suffix or ''}"


# ==============================================================================
# Reading
# ==============================================================================
# Each logical line keeps its physical lines, so that an unmerged one is
# written back exactly as read.

def logical_lines(text, name):
    if not text.strip():
        raise ExtractionError(f"{name}: netlist is empty")
    if "\0" in text:
        raise ExtractionError(f"{name}: netlist holds binary data")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExtractionError(f"{name}: line 1 continues nothing")
            lines[-1].append(raw)
        else:
            lines.append([raw])
    return lines


class Finger:
    def __init__(self, words, where):
        if len(words) < 6:
            raise ExtractionError(f"{where}: MOS instance with {len(words) - 2} terminals, four are needed")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5].lower()
        self.order = []
        self.values = {}
        for word in words[6:]:
            key, equal, value = word.partition("=")
            if not equal or not key or not value:
                raise ExtractionError(f"{where}: {word!r} is not a key=value parameter")
            key = key.lower()
            if key in self.values:
                raise ExtractionError(f"{where}: parameter {key} given twice")
            self.order.append(key)
            self.values[key] = value
        for key in ("w", "l"):
            if key not in self.values:
                raise ExtractionError(f"{where}: MOS instance {self.name} has no {key}")
        self.numbers = {key: parse_number(self.values[key], where) for key in (*SUMMED, "ng", "m", "l")
                        if key in self.values}
        self.where = where

    def key(self):
        """Model, gate, bulk, the drain and source as a pair, every parameter not
        summed, and which of the summed ones are given."""
        fixed = tuple(sorted((key, self.numbers[key][0] if key in self.numbers else value.lower())
                             for key, value in self.values.items() if key not in (*SUMMED, "ng")))
        given = frozenset(key for key in SUMMED if key in self.values)
        return (self.model, self.gate.lower(), self.bulk.lower(),
                frozenset((self.drain.lower(), self.source.lower())), fixed, given)


# ==============================================================================
# Merging
# ==============================================================================
# The kit's MOS is symmetric, and Magic names the two diffusions of each
# finger in the order it meets them, so half the fingers of a switch come out
# with drain and source exchanged. Such a finger joins the group with its ad
# and as, pd and ps exchanged too.

def merge_group(fingers):
    first = fingers[0]
    totals = {key: 0.0 for key in SUMMED}
    count = 0
    for finger in fingers:
        swapped = finger.drain.lower() != first.drain.lower()
        for key in SUMMED:
            source_key = SWAPPED.get(key, key) if swapped else key
            if source_key in finger.numbers:
                totals[key] += finger.numbers[source_key][0]
        count += int(round(finger.numbers["ng"][0])) if "ng" in finger.numbers else 1

    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key in first.order:
        if key in SUMMED:
            words.append(f"{key}={format_number(totals[key], first.numbers[key][1])}")
        elif key == "ng":
            words.append(f"ng={count}")
        else:
            words.append(f"{key}={first.values[key]}")
    if "ng" not in first.order:
        words.insert(words.index(f"l={first.values['l']}") + 1, f"ng={count}")
    return " ".join(words), totals, count


def merge(text, name="netlist"):
    """Netlist text with the parallel fingers of each MOS merged, and a summary.

    Every line that is not a merged finger is returned unchanged and in its
    place. The merged instance stands where its first finger stood.
    """
    lines = logical_lines(text, name)
    groups = {}
    subcircuit = None
    seen_subcircuit = False
    number = 1
    for index, physical in enumerate(lines):
        where = f"{name}: line {number}"
        number += len(physical)
        line = " ".join([physical[0]] + [part[1:] for part in physical[1:]])
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if subcircuit is not None:
                raise ExtractionError(f"{where}: .subckt inside {subcircuit}")
            if len(words) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            subcircuit = words[1]
            seen_subcircuit = True
        elif head.startswith(".ends"):
            if subcircuit is None:
                raise ExtractionError(f"{where}: .ends without .subckt")
            subcircuit = None
        elif head.startswith("."):
            continue
        elif head[0] not in ELEMENTS:
            raise ExtractionError(f"{where}: {words[0][:40]!r} is not a SPICE element")
        elif subcircuit is None:
            raise ExtractionError(f"{where}: element {words[0]} outside any .subckt")
        elif head[0] == "c":
            if len(words) < 4:
                raise ExtractionError(f"{where}: capacitor {words[0]} has {len(words) - 1} fields, three are needed")
            parse_number(words[3], where)
        elif head[0] == "x":
            models = [word for word in words[1:] if "=" not in word]
            if models and models[-1].lower() in MOS_MODELS:
                finger = Finger(words, where)
                key = (subcircuit, finger.key())
                groups.setdefault(key, []).append((index, finger))
    if not seen_subcircuit:
        raise ExtractionError(f"{name}: no .subckt in the netlist")
    if subcircuit is not None:
        raise ExtractionError(f"{name}: .subckt {subcircuit} has no .ends")

    replaced = {}
    dropped = set()
    summary = []
    for key, members in groups.items():
        if len(members) < 2:
            continue
        text_line, totals, count = merge_group([finger for _, finger in members])
        replaced[members[0][0]] = text_line
        dropped.update(index for index, _ in members[1:])
        summary.append((members[0][1].name, len(members), count, totals))

    output = []
    for index, physical in enumerate(lines):
        if index in dropped:
            continue
        if index in replaced:
            output.append(replaced[index])
        else:
            output.extend(physical)
        if index == 0 and physical[0].startswith("*"):
            output.append(NOTE)
    if not lines[0][0].startswith("*"):
        output.insert(0, NOTE)
    fingers = sum(len(members) for members in groups.values())
    return "\n".join(output) + "\n", {"fingers": fingers, "instances": len(groups), "merged": summary}


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path, help="signoff's extraction of one cell")
    parser.add_argument("output", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise ExtractionError(f"{args.netlist}: netlist is missing")
        text, summary = merge(args.netlist.read_text(errors="strict"), str(args.netlist))
    except (ExtractionError, UnicodeDecodeError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1

    # Write beside the target and rename, so that a stopped run leaves no
    # half netlist for make to take as current. A device or pipe is written
    # in place, since renaming over it would replace it.
    if args.output.exists() and not args.output.is_file():
        args.output.write_text(text)
    else:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        partial = args.output.with_name(args.output.name + ".part")
        partial.write_text(text)
        partial.replace(args.output)
    print(f"{args.output}: {summary['fingers']} MOS fingers as {summary['instances']} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
