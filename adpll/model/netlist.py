import re


class NetlistError(ValueError):
    pass


def _subckt(text, name):
    """Header ports, body lines and the span of one subcircuit, with continuation lines joined."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {name}")
    start = starts[0]
    header = lines[start].split()[2:]
    index = start + 1
    while index < len(lines) and lines[index].lstrip().startswith("+"):
        header += lines[index].lstrip()[1:].split()
        index += 1
    body = []
    while index < len(lines) and not re.match(r"\s*\.ends\b", lines[index], re.I):
        if re.match(r"\s*\.subckt\b", lines[index], re.I):
            raise NetlistError(f"subcircuit {name} has a nested definition")
        body.append(lines[index])
        index += 1
    if index == len(lines):
        raise NetlistError(f"subcircuit {name} has no .ends")
    ports = [port for port in header if "=" not in port]
    return ports, body


def _nodes_in(body):
    nodes = set()
    for line in body:
        fields = line.split("$")[0].split()
        if fields and fields[0][0].upper() in "NMRCLVIDXQBEGHFK":
            nodes.update(field.upper() for field in fields[1:])
    return nodes


def exposed(text, name, nodes, new_name):
    """A copy of subcircuit name under new_name, with the inner nodes added to its ports.

    The copy holds exactly the original devices, so a deck can reach inner nodes (to kick or hold them)
    without a second hand-made netlist.
    """
    ports, body = _subckt(text, name)
    inner = _nodes_in(body)
    upper = {port.upper() for port in ports}
    for node in nodes:
        if node.upper() in upper:
            raise NetlistError(f"{node} is already a port of {name}")
        if node.upper() not in inner:
            raise NetlistError(f"{name} has no node {node}")
    return "\n".join([f".subckt {new_name} {' '.join(ports + list(nodes))}", *body, ".ends", ""])


def device_cell(text, name, device, new_name, ports):
    """One device of subcircuit name, alone in a subcircuit new_name whose ports are its own nodes."""
    _, body = _subckt(text, name)
    found = [line for line in body if line.split() and line.split()[0].upper() == device.upper()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} devices named {device} in {name}")
    nodes = {field.upper() for field in found[0].split("$")[0].split()[1:]}
    for port in ports:
        if port.upper() not in nodes:
            raise NetlistError(f"{device} in {name} has no node {port}")
    return "\n".join([f".subckt {new_name} {' '.join(ports)}", found[0].split("$")[0].rstrip(), ".ends", ""])
