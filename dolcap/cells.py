MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}


def sized(sizes, group, what):
    """(w, l) in um of one device group; what names the cell in the message."""
    entry = sizes[group]
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{what} sizes: {group} = {entry!r} is not {{'w': um, 'l': um}}") from None
    if not (w > 0 and l > 0):
        raise ValueError(f"{what} sizes: {group} w = {w}, l = {l}: not positive")
    return w, l


def sized_parts(parts, sizes, groups, what):
    """Each (name, type, group, drain, gate, source, body) with its group's w and l appended."""
    missing = [group for group in groups if group not in sizes]
    if missing:
        raise ValueError(f"{what} sizes: no size for {', '.join(missing)}")
    return [(*part, *sized(sizes, part[2], what)) for part in parts]


def subcircuit(cell, ports, parts):
    """LVS subcircuit of a transistor cell, in the form that xschem's lvs_netlist writes."""
    lines = [f".subckt {cell} {' '.join(ports)}", "*.PININFO " + " ".join(f"{port}:B" for port in ports)]
    for name, kind, _, drain, gate, source, body, w, l in parts:
        lines.append(f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} L={l:g} W={w:g} nf=1")
    return "\n".join(lines + [".ends", ""])
