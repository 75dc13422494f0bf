import re


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: body lines} of every .subckt in a SPICE text, continuation lines joined."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current is not None:
            found[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} never ends")
    return found


def device_count(text, top):
    """Primitive devices under top: kit devices called as subcircuits, and R, C, M, D elements."""
    cells = subcircuits(text)

    def count(name, path):
        if name not in cells:
            raise NetlistError(f"subcircuit {name} is not defined")
        if name in path:
            raise NetlistError(f"subcircuit {name} contains itself")
        total = 0
        for words in cells[name]:
            kind = words[0][0].lower()
            if kind == "x":
                target = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
                if target is None:
                    raise NetlistError(f"instance {words[0]} in {name} names no subcircuit")
                total += 1 if re.match(r"sky130_f[dp]_pr__", target) else count(target, path + (name,))
            elif kind in "rcmd":
                total += 1
        return total

    return count(top.lower(), ())
