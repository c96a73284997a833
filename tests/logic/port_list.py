# ============================================================================
# port_list.py    Output ports of a module from its SystemVerilog header
# ============================================================================

import re


def output_ports(path, module="pll_control"):
    """Names and widths of the module's outputs, from its ANSI port list.
    A declaration that can't be read is an error, so that no port is
    silently left out."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                       text, re.DOTALL)
    if header is None:
        raise ValueError(f"{path}: no port list of module {module}")
    declaration = re.compile(r"(?:(input|output|inout)\s+)?(?:(logic|wire|reg)\s*)?"
                             r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)")
    ports = []
    direction = None
    width = 1
    for item in header.group(1).split(","):
        found = declaration.fullmatch(item.strip())
        if found is None:
            raise ValueError(f"{path}: port declaration {item.strip()!r} not understood")
        given, kind, left, right, name = found.groups()
        if direction is None and given is None:
            raise ValueError(f"{path}: port {name} has no direction")

        # A bare name takes the direction and type of the port before it.
        if left is not None:
            width = abs(int(left) - int(right)) + 1
        elif given is not None or kind is not None:
            width = 1
        direction = given or direction
        ports.append((direction, name, width))
    return [(name, width) for direction, name, width in ports if direction == "output"]
