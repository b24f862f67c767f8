import argparse
import os
import re
import sys

MOS = re.compile(r"sg13_(hv|lv)_[np]mos")
SIZES = ("w", "l", "ng", "m")
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")

# The kit reads as = 0 as "not given" and then computes both areas from w and ng,
# so a terminal that Magic gave no area is written with this negligible one (m2).
NO_AREA = 1e-24


class MergeError(Exception):
    pass


def number(text):
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise MergeError(f"cannot read the number '{text}'")
    value, suffix = found.groups()
    return float(value) * SCALE.get(suffix, 1.0)


def spice(value, unit):
    return f"{value / SCALE[unit]:.10g}{unit}"


class Mos:
    def __init__(self, name, nodes, model, values, texts):
        self.name = name
        self.d, self.g, self.s, self.b = nodes
        self.model = model
        self.values = values
        self.texts = texts
        self.w = values["w"]
        self.ng = values.get("ng", 1.0)
        self.m = values.get("m", 1.0)
        self.areas = any(key in values for key in AREAS)

    def flipped(self):
        """The same device with drain and source exchanged, which the kit's symmetric junctions allow."""
        values = dict(self.values)
        for a, b in (("as", "ad"), ("ps", "pd")):
            if a in self.values or b in self.values:
                values[a], values[b] = self.values.get(b, 0.0), self.values.get(a, 0.0)
        return Mos(self.name, [self.s, self.g, self.d, self.b], self.model, values, self.texts)

    def key(self):
        """Devices with equal keys are copies of one device, apart from their junctions."""
        others = tuple(sorted((k, v) for k, v in self.texts.items() if k not in SIZES + AREAS))
        return (self.model, self.d, self.g, self.s, self.b, round(self.w * 1e12), round(self.values["l"] * 1e12),
                self.ng, self.areas, others)


def parse_mos(words, line):
    split = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if split != 6:
        raise MergeError(f"a MOS device needs four nodes and a model: '{line}'")
    name, d, g, s, b, model = words[:6]
    texts, values = {}, {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not key or not text or "=" in text:
            raise MergeError(f"cannot read '{word}' in '{line}'")
        key = key.lower()
        texts[key] = text
        if key in SIZES + AREAS:
            values[key] = number(text)
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"no {key} in '{line}'")
    if values["w"] <= 0 or values["l"] <= 0 or values.get("ng", 1.0) < 1 or values.get("m", 1.0) <= 0:
        raise MergeError(f"a size is out of range in '{line}'")
    return Mos(name, [d, g, s, b], model, values, texts)


def check_plain(words, line):
    """A capacitor or resistor: two nodes and a value."""
    if len(words) < 4 or "=" in "".join(words[:3]):
        raise MergeError(f"a {words[0][0]} needs two nodes and a value: '{line}'")
    number(words[3])


def read(text):
    """The cards outside the subcircuit, its .subckt line and its elements."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.split(";")[0].strip())

    outside, header, elements, ended = [], None, [], False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if header or ended:
                raise MergeError("more than one .subckt")
            if len(words) < 3:
                raise MergeError(f"a .subckt with no ports: '{line}'")
            header = line
        elif first == ".ends":
            if not header or ended:
                raise MergeError(".ends without its .subckt")
            ended = line
        elif header and not ended:
            model = next((n for n, word in enumerate(words) if "=" in word), len(words)) - 1
            if first[0] == "x" and MOS.fullmatch(words[model].lower()):
                elements.append(parse_mos(words, line))
            elif first[0] == "x":
                elements.append(line)
            elif first[0] in "cr":
                check_plain(words, line)
                elements.append(line)
            else:
                raise MergeError(f"an element that is no kit device, resistor or capacitor: '{line}'")
        elif first == ".global":
            outside.append(line)
        else:
            raise MergeError(f"a line outside the subcircuit: '{line}'")
    if not header:
        raise MergeError("no .subckt")
    if not ended:
        raise MergeError("no .ends")
    return outside, header, elements, ended


def oriented(device):
    """Drain and source in a fixed order, so that flipped fingers meet."""
    return device.flipped() if device.s < device.d else device


def merge_group(group):
    """m copies of one finger, with their mean junctions. Summing w and ng would not give the
    same device in PSP, which counts the gate resistance RGO once for each device."""
    first = group[0]
    values = dict(first.values)
    copies = values["m"] = sum(device.m for device in group)
    if first.areas:
        for key in ("as", "ad"):
            values[key] = sum(device.m * device.values.get(key, 0.0) for device in group) / copies
        # A perimeter shorter than the gate edge counts as no STI edge in the model (SWJUNCAP 3),
        # so each finger counts its width at least, to keep the mean from taking the others' edges.
        for key in ("ps", "pd"):
            values[key] = sum(device.m * max(device.values.get(key, 0.0), device.w) for device in group) / copies
    merged = Mos(first.name, [first.d, first.g, first.s, first.b], first.model, values, first.texts)
    if first.areas and merged.values["as"] <= 0 < merged.values["ad"]:
        merged = merged.flipped()
    if first.areas and merged.values["as"] <= 0:
        merged.values["as"] = NO_AREA
    return merged


def line_of(device):
    words = [device.name, device.d, device.g, device.s, device.b, device.model, f"w={device.texts['w']}",
             f"l={device.texts['l']}", f"ng={device.ng:g}", f"m={device.m:g}"]
    if device.areas:
        words += [f"{key}={spice(device.values[key], 'p' if key in ('as', 'ad') else 'u')}" for key in AREAS]
    words += [f"{key}={text}" for key, text in device.texts.items() if key not in SIZES + AREAS]
    return " ".join(words)


def merge(text, title):
    outside, header, elements, footer = read(text)
    groups, order = {}, []
    for element in elements:
        if isinstance(element, Mos):
            element = oriented(element)
            key = element.key()
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(element)
        else:
            order.append(element)

    lines = [f"* {title}", *outside, header]
    for item in order:
        lines.append(line_of(merge_group(groups[item])) if isinstance(item, tuple) else item)
    lines.append(footer)
    devices = sum(isinstance(element, Mos) for element in elements)
    return "\n".join(lines) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of Magic's flat extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default=os.path.join("build", "extracted"))
    parser.add_argument("--to", default=os.path.join("build", "merged"))
    args = parser.parse_args(argv)

    os.makedirs(args.to, exist_ok=True)
    for cell in args.cells:
        source = os.path.join(args.source, f"{cell}.spice")
        try:
            with open(source) as file:
                text = file.read()
            merged, before, after = merge(text, f"{cell}, fingers merged from {source} by layout/merge.py")
        except (OSError, MergeError) as error:
            print(f"merge: {cell}: {error}", file=sys.stderr)
            return 1
        with open(os.path.join(args.to, f"{cell}.spice"), "w") as file:
            file.write(merged)
        print(f"{cell}: {before} MOS devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
