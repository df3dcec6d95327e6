import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|\S+")


class NetlistError(RuntimeError):
    pass


@dataclass
class Instance:
    line: int  # index into Netlist.lines
    name: str
    nodes: list
    model: str
    spans: list  # character spans of the nodes in the line


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    tokens: set = field(default_factory=set)


@dataclass
class Terminal:
    """One terminal of one device: the model it instantiates, the pins that may hold the net, and the net.

    far names a net that must sit on another terminal of the same device, to tell it from its neighbours.
    A device that has the net on a terminal outside pins as well (a diode-connected MOS, say) is not a match.
    """

    model: str
    pins: tuple
    net: str
    far: str = ""


@dataclass
class Split:
    source: str  # key of the text that was edited
    subckt: str
    device: str
    net: str
    new_net: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_instance(index, line):
    tokens = [(match.group(0), match.span()) for match in TOKEN.finditer(line)]
    words = [word.lower() for word, _ in tokens]
    first_parameter = len(words)
    for position, word in enumerate(words):
        if word == "params:":
            first_parameter = position
            break
        if "=" in word and not word.startswith("{"):
            first_parameter = position - 1 if word.startswith("=") else position
            break
    if first_parameter < 3:
        raise NetlistError(f"instance line without nodes and a model: {line.strip()}")
    return Instance(index, words[0], words[1:first_parameter - 1], words[first_parameter - 1],
                    [span for _, span in tokens[1:first_parameter - 1]])


class Netlist:
    """Subcircuits and top-level instances of a SPICE text, in lower case as ngspice sees them."""

    TOP = ""

    def __init__(self, text):
        self.lines = logical_lines(text)
        self.subckts = {self.TOP: Subckt(self.TOP, [])}
        current = self.subckts[self.TOP]
        for index, line in enumerate(self.lines):
            stripped = line.strip()
            words = stripped.lower().split()
            if not words or stripped.startswith("*"):
                continue
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                if words[1] in self.subckts and words[1] != self.TOP:
                    current = Subckt(words[1], ports)  # ngspice keeps the first definition
                else:
                    current = self.subckts.setdefault(words[1], Subckt(words[1], ports))
                current.tokens.update(ports)
            elif words[0] == ".ends":
                current = self.subckts[self.TOP]
            elif words[0].startswith("x"):
                instance = parse_instance(index, line)
                current.instances.append(instance)
                current.tokens.update(instance.nodes)
            elif not words[0].startswith("."):
                current.tokens.update(words[1:])

    def matches(self, terminal):
        """(subckt, instance, pin) of every device terminal that fits."""
        model, net, far = terminal.model.lower(), terminal.net.lower(), terminal.far.lower()
        found = []
        for subckt in self.subckts.values():
            for instance in subckt.instances:
                if instance.model != model:
                    continue
                if any(node == net for pin, node in enumerate(instance.nodes) if pin not in terminal.pins):
                    continue
                for pin in terminal.pins:
                    if pin >= len(instance.nodes) or instance.nodes[pin] != net:
                        continue
                    others = instance.nodes[:pin] + instance.nodes[pin + 1:]
                    if not far or far in others:
                        found.append((subckt, instance, pin))
        return found

    def paths(self, target, subckt=TOP, prefix=()):
        """Instance paths from the top level down to every instance of the subckt target."""
        if subckt == target:
            return [prefix]
        found = []
        for instance in self.subckts[subckt].instances:
            if instance.model in self.subckts:
                found += self.paths(target, instance.model, prefix + (instance.name,))
        return found

    def node(self, subckt, net):
        """The ngspice name of a net of a subckt, followed up through its ports to the level that owns it."""
        subckt, net = subckt.lower(), net.lower()
        if subckt == self.TOP:
            return net
        paths = self.paths(subckt)
        if len(paths) != 1:
            raise NetlistError(f"subckt {subckt} is instantiated {len(paths)} times below the top level, so its net {net} has no single name")
        path = paths[0]
        models = [self.TOP]
        for name in path:
            models.append(next(instance.model for instance in self.subckts[models[-1]].instances if instance.name == name))
        depth = len(path)
        while depth > 0 and net in self.subckts[models[depth]].ports:
            port = self.subckts[models[depth]].ports.index(net)
            parent = next(instance for instance in self.subckts[models[depth - 1]].instances if instance.name == path[depth - 1])
            net = parent.nodes[port]
            depth -= 1
        return ".".join(path[:depth] + (net,))

    def element(self, subckt, name):
        """The ngspice name of an element of a subckt, as in i(v.xdut.x1.vprobe)."""
        name = name.lower()
        if subckt == self.TOP:
            return name
        paths = self.paths(subckt.lower())
        if len(paths) != 1:
            raise NetlistError(f"subckt {subckt} is instantiated {len(paths)} times below the top level, so {name} has no single name")
        return ".".join((name[0], *paths[0], name))


def describe(terminal):
    pins = "/".join(map(str, terminal.pins))
    return f"net {terminal.net} at pin {pins} of a {terminal.model}" + (f" beside net {terminal.far}" if terminal.far else "")


def split_net(texts, terminal, new_net, extra):
    """Copies of texts (a dict of netlist texts) in which one device terminal moves from terminal.net to new_net.

    The terminal must be found exactly once over all the texts. The lines in extra, with {net} and {new_net}
    filled in, are placed after the device in its own subckt, and normally hold the source that joins the halves.
    Returns the edited texts and a Split that says where the cut is.
    """
    found = [(key, Netlist(text)) for key, text in texts.items()]
    found = [(key, netlist, match) for key, netlist in found for match in netlist.matches(terminal)]
    if not found:
        raise NetlistError(f"{describe(terminal)} is not in the netlist")
    if len(found) > 1:
        places = ", ".join(f"{instance.name} pin {pin} in {subckt.name or 'the top level'}" for _, _, (subckt, instance, pin) in found)
        raise NetlistError(f"{describe(terminal)} is found {len(found)} times ({places})")
    key, netlist, (subckt, instance, pin) = found[0]
    new_net = new_net.lower()
    if new_net in subckt.tokens:
        raise NetlistError(f"net {new_net} already exists in {subckt.name or 'the top level'}")

    lines = list(netlist.lines)
    start, stop = instance.spans[pin]
    line = lines[instance.line]
    lines[instance.line] = line[:start] + new_net + line[stop:]
    lines[instance.line + 1:instance.line + 1] = [entry.format(net=instance.nodes[pin], new_net=new_net) for entry in extra]
    edited = dict(texts)
    edited[key] = "\n".join(lines) + "\n"
    return edited, Split(key, subckt.name, instance.name, instance.nodes[pin], new_net)
