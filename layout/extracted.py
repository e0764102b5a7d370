"""A drawn block's extracted netlist as the whole sensor simulates it

From signoff's extraction of one block, this writes the netlist that the configurations name
as extracted:
- every npn13G2 gets selft=0 as in the schematic, because the kit's thermal node returns NaN in
  the operating point of the whole sensor;
- dummy devices with every terminal on one net are left out, which changes no current or charge;
- each device takes back the instance name of the schematic device that has its model, its
  nets and its size, because extraction numbers devices anew and the benches probe them by name.
  Devices with the same model, nets and size are in parallel, so which of them takes which name
  does not matter. Inner nets keep the schematic's names only where the layout labels them, so a
  device on an unlabelled net keeps its extracted name, and a bench that probes it fails.
The lines stay in their order, so each device keeps its mismatch draw.
"""
import re
import sys
from pathlib import Path


class ExtractedError(RuntimeError):
    pass


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+)([munpf]?)$")


def value(text):
    """A size such as 20u in metres, or None when it is not a plain number"""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        return None


def is_npn(words):
    return bool(words) and words[0][:1].lower() == "x" and any(word.lower() == "npn13g2" for word in words[1:])


def terminals(words):
    """Nets of an instance line: the plain words between its name and its model"""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def model(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def parameters(words):
    found = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            found[key.lower()] = text
    return found


def is_dummy(words):
    """A device whose terminals all sit on one net, which can carry no current

    Dummy pMOS with gate, drain, source and well on one net stall the operating point of
    the loop benches, so such devices are left out of the netlist that is simulated.
    """
    if not words or words[0][:1].lower() not in "xmqr" or words[0].startswith("*"):
        return False
    nets = terminals(words)
    return len(nets) >= 2 and len({net.lower() for net in nets}) == 1


def signature(words):
    """Model and nets of a device, with the terminals that may swap put in order

    A MOS's drain and source, and a resistor's two ends, are interchangeable in extraction.
    """
    kind, nets = model(words), [net.lower() for net in terminals(words)]
    if "mos" in kind and len(nets) == 4:
        nets = sorted(nets[0:3:2]) + nets[1:2] + nets[3:]
    elif kind.startswith("r") and len(nets) == 3:
        nets = sorted(nets[:2]) + nets[2:]
    return (kind, tuple(nets))


def size(words):
    """w and l of a device in metres, 0 where not given"""
    found = parameters(words)
    return tuple(value(found.get(key, "0")) or 0.0 for key in ("w", "l"))


def schematic_devices(text, cell=None):
    """Instance lines of the schematic's subcircuit, as (name, signature, size)"""
    devices, inside = [], cell is None
    for line in text.splitlines():
        code = line.split(";")[0].strip()
        words = code.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = cell is None or words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = cell is None
            continue
        if inside and head[:1] in "xmqrc" and not is_dummy(words):
            devices.append((words[0], signature(words), size(words)))
    return devices


def near(one, other):
    """Sizes within 2 %, the tolerance for a resistor's bends"""
    return all(abs(a - b) <= 0.02 * max(abs(a), abs(b), 1e-12) for a, b in zip(one, other))


def restore_names(lines, devices):
    """The lines with each extracted device named after its schematic device, and the count named

    A device drawn as k equal parts in parallel gives k extracted devices of width w/k: the
    first takes the schematic name and the others that name with _2 to _k.
    """
    free = list(devices)
    parts = {}
    out = [line for line in lines]
    named = 0
    for whole in (True, False):
        for index, line in enumerate(out):
            words = line.split()
            if not words or words[0][:1].lower() not in "xmqr" or words[0].startswith("*"):
                continue
            if any(words[0] == device[0] or words[0].startswith(device[0] + "_") for device in devices):
                continue
            mine, dims = signature(words), size(words)
            name = None
            if whole:
                candidates = [device for device in free if device[1] == mine and near(device[2], dims)]
                if candidates:
                    best = min(candidates, key=lambda device: sum(abs(a - b) for a, b in zip(device[2], dims)))
                    free.remove(best)
                    name = best[0]
            else:
                for device in free:
                    if device[1] != mine or dims[0] <= 0 or not near(device[2][1:], dims[1:]):
                        continue
                    count = round(device[2][0] / dims[0])
                    if count >= 2 and near((device[2][0],), (count * dims[0],)) and parts.get(device[0], 0) < count:
                        parts[device[0]] = parts.get(device[0], 0) + 1
                        name = device[0] if parts[device[0]] == 1 else f"{device[0]}_{parts[device[0]]}"
                        break
            if name is not None:
                out[index] = " ".join([name] + words[1:])
                named += 1
    return out, named


def edit(text, schematic_text=None, cell=None):
    """The netlist with selft=0 on every npn13G2, no shorted dummies and the schematic's names

    Returns the text, the npn count and the count of devices named.
    """
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if is_dummy(words):
            continue
        if is_npn(words):
            if any(word.lower().startswith("selft=") for word in words):
                raise ExtractedError(f"an npn13G2 already sets selft: {line.strip()}")
            line, count = f"{line} selft=0", count + 1
        lines.append(line)
    named = 0
    if schematic_text is not None:
        lines, named = restore_names(lines, schematic_devices(schematic_text, cell))
        seen = [line.split()[0].lower() for line in lines if line.split() and line.split()[0][:1].lower() in "xmqr"]
        if len(seen) != len(set(seen)):
            raise ExtractedError("two devices would share one instance name")
    return "\n".join(lines) + "\n", count, named


def selft_off(text):
    """The netlist with selft=0 on every npn13G2 instance and no shorted dummies, and the npn count"""
    text, count, _ = edit(text)
    if count == 0:
        raise ExtractedError("no npn13G2 instance in the extracted netlist")
    return text, count


def header(cell):
    return (f"* Generated by 'make extracted' (layout/extracted.py) from signoff's extraction of {cell}.\n"
            "* Every npn13G2 gets selft=0 as in the schematic, because the kit's thermal node\n"
            "* returns NaN in the operating point of the whole sensor. Dummy devices with every\n"
            "* terminal on one net are left out, which changes no current or charge. Each device\n"
            "* has the instance name of the schematic device with its model, nets and size.\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise SystemExit("usage: extracted.py EXTRACTED.spice SCHEMATIC.spice OUT.spice")
    source, schematic, target = map(Path, argv)
    for path, what in ((source, "run signoff extract first"), (schematic, "the schematic is missing")):
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing: {what}")
    cell = target.stem
    schematic_text = schematic.read_text()
    try:
        text, count, named = edit(source.read_text(), schematic_text, cell)
    except ExtractedError as error:
        raise SystemExit(f"error: {source}: {error}") from None
    npn_in_schematic = any(device[1][0] == "npn13g2" for device in schematic_devices(schematic_text, cell))
    if npn_in_schematic and count == 0:
        raise SystemExit(f"error: {source}: no npn13G2 instance in the extracted netlist")
    devices = len(schematic_devices(schematic_text, cell))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header(cell) + text)
    print(f"wrote {target}: selft=0 on {count} npn13G2 units, {named} devices named after the {devices} of the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
