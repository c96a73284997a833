# ============================================================================
# netlist.py    Device counts of SPICE netlists
# ============================================================================

WIRE_LOAD = "cparasitic"


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Map each subcircuit name to the instance lines in its body."""
    bodies = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            bodies[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return bodies


def _instance_master(words):
    """Subcircuit name of an X line: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def device_count(text, top):
    """Devices under top, flattened: transistors, resistors and capacitors of
    the kit or of SPICE, without the wire loads. An instance with m counts once."""
    bodies = subcircuits(text)
    top = top.lower()
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top}")
    memo = {}

    def count(name, stack):
        if name in stack:
            raise NetlistError(f"subcircuit {name} contains itself")
        if name in memo:
            return memo[name]
        total = 0
        for words in bodies[name]:
            letter = words[0][0].lower()
            if letter == "x":
                master = _instance_master(words)
                if master == WIRE_LOAD:
                    continue
                if master in bodies:
                    total += count(master, stack + (name,))
                else:
                    total += 1
            elif letter in "mrcqdl":
                total += 1
            elif letter in "vieghfba":
                continue
            else:
                raise NetlistError(f"unknown element {words[0]} in {name}")
        memo[name] = total
        return total

    return count(top, ())
