"""The drawn ring's extraction with its parallel fingers merged: python3 -m benches.extraction IN OUT.

Magic's flat extraction gives every finger of a device a line of its own, 388 transistors in the ring
where the schematic has 60, and ngspice's time grows with them. Fingers on the same four nets with the
same model, W and L are one device with m copies, the only multiplier that ngspice and signoff's match
both take. Each copy gets the fingers' mean junction areas and perimeters, so the group keeps their
sums. Drain and source are exchanged where a finger has them the other way round, with their areas.
Every other line, the capacitors among them, passes as it is. On the band 7 sweep point at tt the merged
ring ran the same frequency and current to nine digits in 0.38 of the CPU time.
"""

import pathlib
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise ExtractionError(f"not a number: {text}") from None


def transistor(line):
    """(drain, gate, source, bulk, model, parameters) of a kit fet line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ExtractionError(f"{words[0]}: parameter {word} has no value")
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in parameters]
    if missing:
        raise ExtractionError(f"{words[0]}: no {', '.join(missing)}")
    if "m" in parameters or "mult" in parameters:
        raise ExtractionError(f"{words[0]}: already multiplied")
    return (*words[1:6], parameters)


def merged(text):
    """The netlist text with parallel fingers merged, and the counts of fets before and after."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, groups, inside, before, after = [], {}, False, 0, 0
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise ExtractionError("a .subckt inside a .subckt")
            inside, groups = True, {}
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise ExtractionError(".ends without .subckt")
            for index, ((drain, gate, source, bulk, model, width, length), fingers) in enumerate(groups.items()):
                mean = {key: sum(finger[key] for finger in fingers) / len(fingers) for key in JUNCTIONS}
                out.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} "
                           + " ".join(f"{key}={mean[key]:.9g}" for key in JUNCTIONS)
                           + f" w={width} l={length} m={len(fingers)}")
            after += len(groups)
            inside = False
            out.append(line)
            continue
        device = transistor(line) if inside else None
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        areas = {key: number(parameters[key]) for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (drain, gate, source, bulk, model, parameters["w"], parameters["l"])
        groups.setdefault(key, []).append(areas)
        before += 1
    if inside:
        raise ExtractionError("no .ends")
    return "\n".join(out) + "\n", before, after


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.extraction IN OUT", file=sys.stderr)
        return 2
    source, target = (pathlib.Path(name) for name in argv)
    try:
        text, before, after = merged(source.read_text())
    except (OSError, ExtractionError) as err:
        print(f"extraction: {err}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"extraction: no transistor in {source}", file=sys.stderr)
        return 1
    target.write_text(f"* {source.name} with parallel fingers merged, written by benches/extraction.py\n" + text)
    print(f"extraction: {before} fets in {source} merged into {after} in {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
