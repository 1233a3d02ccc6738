# ============================================================================
# fingers.py: the extracted sh_core with its parallel fingers merged
# ============================================================================
# Magic extracts every finger of the drawn core as a device of its own: 58
# transistors where the schematic holds 10. The converter benches simulate
# five cores, and device evaluation is most of their analysis time, so this
# module writes the same extraction with
#   - the fingers that share gate, bulk, model, length and width, and whose
#     drain and source join the same two nets (in either order), merged into
#     one device of the finger's own width and length, multiplied by their
#     count (m) and with the kit's mult set to it, so that the mismatch term,
#     which scales with 1/sqrt(l*w*mult), draws the figure of that many
#     fingers; ad, as, pd and ps are the mean of the fingers' own, taken on
#     the merged device's drain and source side;
#   - the shorted dummies dropped, devices whose four terminals are one net
#     (no current flows in them and every one of their capacitances is from
#     that net to itself).
# These are the reductions that the layout-versus-schematic match makes.
# The finger's own width is kept because the kit's models do not give a
# finger of w/nf the same threshold: at tt a 24 um, nf = 8 device held its
# gate 7.8 mV lower than eight separate 3 um fingers at the same current
# (stage-1 memory gate, first 40 periods of the staircase deck). Every wiring
# capacitor is kept as Magic wrote it.
#
# layout/merge_fingers.py is the command that writes it.
# ============================================================================

# the parameters that a merged device carries, each on every finger
CARRIED = ("w", "l", "ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations ('+') joined, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """A MOSFET instance 'Xn d g s b model key=value ...' as a dictionary."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise ExtractionError(f"not a four-terminal device: {line}")
    values = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line}")
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise ExtractionError(f"parameter {word!r} is not a number in: {line}") from error
    for key in CARRIED:
        if key not in values:
            raise ExtractionError(f"device without {key}: {line}")
    unknown = set(values) - set(CARRIED)
    if unknown:
        raise ExtractionError(f"device with parameters this merge does not carry ({sorted(unknown)}): {line}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], **values}


def merge(text):
    """The extraction with parallel fingers merged and shorted dummies dropped."""
    lines = logical_lines(text)
    opened = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise ExtractionError("the extraction must hold exactly one .subckt ... .ends")
    head, body, tail = lines[:opened[0] + 1], lines[opened[0] + 1:closed[0]], lines[closed[0]:]

    groups = {}
    others = []
    dropped = 0
    for line in body:
        if line[:1].lower() != "x":
            others.append(line)
            continue
        device = parse_device(line)
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dropped += 1
            continue
        pair = tuple(sorted((device["d"], device["s"])))
        key = (device["model"], device["g"], device["b"], pair, device["l"], device["w"])
        groups.setdefault(key, []).append(device)

    devices = []
    for (model, gate, bulk, _, length, width), fingers in groups.items():
        drain, source = fingers[0]["d"], fingers[0]["s"]
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            same = finger["d"] == drain
            area["ad"] += finger["ad"] if same else finger["as"]
            area["pd"] += finger["pd"] if same else finger["ps"]
            area["as"] += finger["as"] if same else finger["ad"]
            area["ps"] += finger["ps"] if same else finger["pd"]
        count = len(fingers)
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        devices.append(f"{fingers[0]['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={width:g} l={length:g}{multiplier} "
                       f"ad={area['ad'] / count:.9g} as={area['as'] / count:.9g} "
                       f"pd={area['pd'] / count:.9g} ps={area['ps'] / count:.9g}")

    note = [f"* parallel fingers merged and {dropped} shorted dummies dropped by layout/merge_fingers.py "
            f"(generated, do not edit)"]
    return "\n".join(head[:1] + note + head[1:] + devices + others + tail) + "\n"
