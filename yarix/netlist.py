"""Devices of a SPICE netlist and the nets they touch"""

import re

class NetlistError(ValueError):
    """A netlist that is missing a subcircuit or cannot be read."""


def subcircuits(text):
    """Each .subckt as name -> (ports, instance lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    circuits, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            circuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without a subcircuit")
            current = None
        elif current is not None and keyword[0] == "x":
            circuits[current][1].append(fields)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return circuits


def flatten(circuits, top):
    """Leaf devices of a subcircuit as path -> (model, nets), with inner nets named by path."""
    if top not in circuits:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    devices = {}

    def walk(name, prefix, mapping):
        ports, instances = circuits[name]
        for fields in instances:
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            model, nodes = nodes[-1], nodes[:-1]
            nets = [mapping.get(node, prefix + node) for node in nodes]
            path = prefix + fields[0].lower()
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{path} gives {model} {len(nets)} nodes, not {len(inner_ports)}")
                walk(model, path + ".", dict(zip(inner_ports, nets)))
            else:
                devices[path] = (model, nets)

    walk(top, "", {port: port for port in circuits[top][0]})
    return devices


def core_roles(devices):
    """OTA devices and autozero switches of each port of the CDS core.

    Inner nets of the schematic read xampa.xota.tail, and those of the
    extracted core xampa_xota_tail, so both separators are accepted.
    """
    roles = {}
    for path, (model, nets) in devices.items():
        kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
        if kind is None:
            continue
        for port in "ab":
            if any(re.match(rf"xamp{port}[._]xota[._]", net) for net in nets):
                roles[path] = f"ota_{port}"
            drain, gate, source, _ = nets
            summing = {f"xamp{port}.sum", f"xamp{port}_sum"}
            if gate in ("az", "azb") and {drain, source} & {f"out{port}"} and {drain, source} & summing:
                roles[path] = f"az_{port}"
    for role in ("ota_a", "ota_b", "az_a", "az_b"):
        if role not in roles.values():
            raise NetlistError(f"the core has no device in the role {role}")
    return roles


def devices_between(circuits, circuit, gate, ends):
    """MOS devices of one subcircuit with that gate net and those two channel nets.

    Each is (name, model, parameters), with the name in lower case. Devices are
    found by their nets, because an extracted netlist renames them.
    """
    if circuit not in circuits:
        raise NetlistError(f"the netlist has no subcircuit {circuit}")
    found = []
    for fields in circuits[circuit][1]:
        nodes = [field.lower() for field in fields[1:] if "=" not in field]
        if len(nodes) != 5:
            continue
        drain, device_gate, source, _, model = nodes
        if device_gate == gate and {drain, source} == set(ends):
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            found.append((fields[0].lower(), model, parameters))
    return found
