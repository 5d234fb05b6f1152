"""Reading SPICE subcircuits: enough to walk the hierarchy and name every device's nets."""

import re
from dataclasses import dataclass
from pathlib import Path

# relative includes in the slice's netlists name files beside them in top/
TOP = Path(__file__).resolve().parent.parent / "top"


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE value (1k, 4.99e3, 0.76p, 1meg) in base units; a unit name after the scale is refused."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


@dataclass
class Instance:
    path: str
    master: str
    nets: list


def logical_lines(text, base=None):
    """Lines with continuations joined and comments dropped.

    A .include of a relative path is replaced by the lines of that file, found in BASE (top/ by
    default), as ngspice reads it in place. Includes of absolute paths (model files) are kept.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
            continue
        words = stripped.split()
        if words[0].lower() == ".include" and len(words) > 1 and not Path(words[1].strip("\"'")).is_absolute():
            path = Path(base or TOP) / words[1].strip("\"'")
            lines.extend(logical_lines(path.read_text(), path.parent))
        else:
            lines.append(stripped)
    return lines


def subcircuits(text, base=None):
    """Map subcircuit name to (ports, body lines), names in lower case."""
    # subcircuits nested in a cell are kept by name beside the others
    result, stack = {}, []
    for line in logical_lines(text, base):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif head == ".ends":
            if not stack:
                raise ValueError(".ends with no .subckt")
            name, ports, body = stack.pop()
            result[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return result


def instance_words(line):
    words = [w for w in re.split(r"\s+", line) if w]
    plain = [w for w in words if "=" not in w]
    return plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower()


def flatten(text, top, top_nets, prefix, leaves, base=None):
    """Walk TOP (instantiated as PREFIX on TOP_NETS) down to masters in LEAVES or not defined in TEXT."""
    library = subcircuits(text, base)
    found = []

    def walk(name, nets, path):
        ports, body = library[name]
        if len(ports) != len(nets):
            raise ValueError(f"{path}: {name} has {len(ports)} ports, called with {len(nets)}")
        mapping = dict(zip(ports, nets))
        for line in body:
            if not line.lower().startswith("x"):
                continue
            instance, inner, master = instance_words(line)
            full = f"{path}.{instance}"
            outer = [mapping.get(n, f"{path}.{n}") if n not in ("0", "gnd!") else n for n in inner]
            if master in library and master not in leaves:
                walk(master, outer, full)
            else:
                found.append(Instance(full, master, outer))

    walk(top.lower(), [n.lower() for n in top_nets], prefix.lower())
    return found
