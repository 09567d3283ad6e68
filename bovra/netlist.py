"""Reading flat SPICE netlists as signoff's extraction writes them."""


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, cell):
    """Ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            for end in range(start + 1, len(lines)):
                head = lines[end].split()[0].lower()
                if head == ".ends":
                    return words[2:], lines[start + 1:end]
                if head == ".subckt":
                    break
            raise NetlistError(f".subckt {cell} has no .ends")
    raise NetlistError(f"no .subckt {cell} in the netlist")


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    params = [i for i, word in enumerate(words) if "=" in word]
    first_param = params[0] if params else len(words)
    if first_param < 3:
        raise NetlistError(f"cannot read the instance line: {line}")
    if params and any("=" not in word for word in words[first_param:]):
        raise NetlistError(f"cannot read the instance line: {line}")
    return words[0], words[1:first_param - 1], words[first_param - 1], words[first_param:]


def on_net(node, net):
    """A net of an rc extraction keeps its name with pieces NET__*."""
    return node == net or node.startswith(net + "__")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number with its scale suffix (1.5u, 3meg, 2e-6)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            number = lowered[:-len(suffix)]
            try:
                return float(number) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"unreadable number {text!r}") from None
