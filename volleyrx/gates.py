import re

SUPPLIES = ("VDD", "VSS")
# the kit cells' output pins, which a netlist may leave open
OUTPUTS = ("Q", "Q_N", "Y", "X", "GCLK", "L_HI", "L_LO")

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"\b(input|output|inout|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?([^;]+);")
INSTANCE = re.compile(r"\b(\w+)\s+(\\?[\w$\[\]\.]+)\s*\((\s*\..*?)\)\s*;", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;")
BIT = re.compile(r"^\\?([A-Za-z_][\w$]*)(?:\s*\[\s*(\d+)\s*\])?$")


def spice_ports(text):
    """Port order of every subcircuit in a SPICE library."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(text):
    text = text.strip()
    if re.fullmatch(r"\d+'[bh][01]", text):
        raise ValueError(f"constant {text} in the netlist; synthesis must place tie cells")
    match = BIT.match(text)
    if not match:
        raise ValueError(f"cannot read net {text!r}")
    name, index = match.groups()
    return name if index is None else f"{name}_{index}"


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, keep, other):
        self.parent[self.find(other)] = self.find(keep)


def read_netlist(text, top):
    text = strip_comments(text)
    for name, port_list, body in MODULE.findall(text):
        if name == top:
            break
    else:
        raise ValueError(f"no module {top} in the netlist")

    ports = [port.strip() for port in port_list.split(",") if port.strip()]
    widths = {}
    for kind, width, names in DECLARATION.findall(body):
        if kind in ("input", "output", "inout") and width:
            for port in names.split(","):
                widths[port.strip()] = width
    if any(port in widths for port in ports):
        raise ValueError("bus ports are not supported; the top has single-bit ports")

    instances = []
    for cell, instance, pins in INSTANCE.findall(body):
        if cell in ("module", "assign"):
            continue
        connections = {pin: net_name(net) for pin, net in PIN.findall(pins) if net}
        instances.append((cell, instance.lstrip("\\"), connections))

    nets = Nets()
    for port in ports:
        nets.find(port)
    for left, right in ASSIGN.findall(body):
        left, right = net_name(left), net_name(right)
        if right in ports and left not in ports:
            nets.join(right, left)
        elif left in ports and right in ports:
            raise ValueError(f"assign joins two ports, {left} and {right}")
        else:
            nets.join(left, right)
    return ports, instances, nets


def to_spice(text, library, top, command):
    ports, instances, nets = read_netlist(text, top)
    if not instances:
        raise ValueError(f"module {top} has no cell instances")
    cell_ports = spice_ports(library)
    lines = [f"* {top}, gate netlist written as SPICE by {command}; generated, do not edit",
             f".subckt {top} {' '.join(SUPPLIES)} {' '.join(port.upper() for port in ports)}"]

    def node(net):
        root = nets.find(net)
        return root.upper() if root in ports else root

    for cell, instance, connections in instances:
        if cell not in cell_ports:
            raise ValueError(f"cell {cell} of {instance} is not in the cell library")
        terminals = []
        for pin in cell_ports[cell]:
            if pin in SUPPLIES:
                terminals.append(pin)
            elif pin in connections:
                terminals.append(node(connections[pin]))
            elif pin in OUTPUTS:
                terminals.append(f"{instance}_{pin}".lower())
            else:
                raise ValueError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connections) - set(cell_ports[cell])
        if unknown:
            raise ValueError(f"{instance} ({cell}) has pins {', '.join(sorted(unknown))} "
                             f"that the cell library does not have")
        name = re.sub(r"\W", "_", instance)
        lines.append(f"x{name} {' '.join(terminals)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"
