import re
from pathlib import Path

from measure import MeasureError


def logical_lines(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _split_params(tokens):
    """Separate node and subcircuit names from name=value pairs, which may have spaces round '='."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    words = joined.split()
    plain = [word for word in words if "=" not in word]
    return plain


def read_subcircuits(text):
    """Subcircuit definitions as name -> (ports, instance lines), all names in lower case."""
    subcircuits = {}
    current = None
    top = []
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise MeasureError(f"nested .subckt {words[1]}")
            plain = _split_params(words[2:])
            current = (words[1], plain, [])
        elif words[0] == ".ends":
            if not current:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
        else:
            top.append(words)
    if current:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def leaf_instances(text, leaves):
    """Every instance of a subcircuit in leaves, flattened from the top level.

    Returns (path, cell, nets), where path is the ngspice instance path (xdut.xfront.xq1)
    and nets are the ngspice names of the nets on its pins, in pin order.
    """
    leaves = {name.lower() for name in leaves}
    subcircuits, top = read_subcircuits(text)
    found = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuit nesting deeper than 20")
        for words in lines:
            if not words[0].startswith("x"):
                continue
            plain = _split_params(words[1:])
            if len(plain) < 2:
                raise MeasureError(f"instance {words[0]} has no subcircuit name")
            cell, pins = plain[-1], plain[:-1]
            path = prefix + words[0]
            nets = [mapping(pin) for pin in pins]
            if cell in leaves:
                found.append((path, cell, nets))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(pins):
                    raise MeasureError(f"{path}: {len(pins)} pins for {cell}, which has {len(ports)} ports")
                inner = dict(zip(ports, nets))

                def child(net, inner=inner, path=path):
                    if net in ("0", "gnd!"):
                        return "0"
                    return inner.get(net, f"{path}.{net}")

                walk(body, path + ".", child, depth + 1)

    walk(top, "", lambda net: net, 0)
    return found


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")
