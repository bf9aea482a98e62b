"""SPICE netlists of generated cells."""

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}


def um(nanometres):
    """Format a length in nanometres as micrometres."""
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


def mosfet(name, drain, gate, source, bulk, device, width, length, fingers):
    """Return one MOSFET line; width is the total of all fingers."""
    return (
        f"X{name} {drain} {gate} {source} {bulk} {MODELS[device]} "
        f"W={um(width)} L={um(length)} nf={fingers}"
    )


def subcircuit(name, ports, lines, title):
    """Return a subcircuit with a comment line above it."""
    body = "\n".join(lines)
    return f"* {title}\n.subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
