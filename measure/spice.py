import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def value(word):
    """A SPICE number with its scale suffix (6.84n, 5.57k, 1meg)."""
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def lines(text):
    """A netlist's lines with comments dropped and continuations joined."""
    found = []
    for raw in text.replace("\r", "").split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def subcircuit(text, name):
    """The element lines of .subckt NAME as (element, nodes, value) and its ports."""
    inside, ports, elements = False, None, []
    for line in lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, [word.upper() for word in words[2:] if "=" not in word]
        elif inside and words[0].lower().startswith(".ends"):
            return ports, elements
        elif inside and words[0][0].upper() in "RLC":
            if len(words) < 4:
                raise ValueError(f"element line too short: {line!r}")
            elements.append((words[0], (words[1].upper(), words[2].upper()), value(words[3])))
        elif inside:
            raise ValueError(f"unexpected line in {name}: {line!r}")
    raise ValueError(f"no complete .subckt {name}" if ports is None else f".subckt {name} has no .ends")
