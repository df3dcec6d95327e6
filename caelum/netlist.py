import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|\S+")
INLINE_COMMENT = re.compile(r"\s\$|;")
PARAMETER = re.compile(r"([^\s=]+)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")
GROUND = ("0", "gnd")  # ngspice joins both to node 0 at every level

HBT = "npn13g2"
CORE = "lna_core"
CORE_Q1 = ("mid", "base")  # collector and base, in the flat names of lna_core
CORE_REFERENCE = ("iref", "xmirror_rb")
INPUT_DEVICE = ("input_device", "c", "b")  # cell, collector and base of the Q1 array on its own
MIRROR_REFERENCE = ("bias_mirror", "ref", "rb")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    source: str  # key of the text that holds it
    line: int  # index into Netlist.lines[source]
    name: str
    nodes: list
    model: str
    parameters: dict
    spans: list  # character spans of the nodes in the line


@dataclass
class Subckt:
    name: str
    ports: list
    source: str
    instances: list = field(default_factory=list)
    body: list = field(default_factory=list)  # element lines, without comments
    tokens: set = field(default_factory=set)


def logical_lines(text):
    """Lines of a SPICE text with each continuation joined to the element line before it."""
    lines, last = [], None
    for raw in text.splitlines():
        if raw.startswith("+"):
            if last is None:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[last] += " " + raw[1:].strip()
            continue
        lines.append(raw.rstrip())
        if raw.strip() and not raw.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def without_comment(line):
    found = INLINE_COMMENT.search(line)
    return line[:found.start()] if found else line


def split_positional(line):
    """(tokens with their spans, index of the first parameter) of a line."""
    tokens = [(match.group(0).lower(), match.span()) for match in TOKEN.finditer(line)]
    first = len(tokens)
    for position, (word, _) in enumerate(tokens):
        if word == "params:":
            first = position
            break
        if "=" in word and not word.startswith("{"):
            first = position - 1 if word.startswith("=") else position
            break
    return tokens, first


def parameters(text):
    return {name.lower(): value for name, value in PARAMETER.findall(text.lower())}


def parse_instance(line, source="", index=0):
    """An X line as an Instance: its name, nodes, model and parameters."""
    code = without_comment(line)
    tokens, first = split_positional(code)
    if first < 3:
        raise NetlistError(f"instance line without nodes and a model: {line.strip()}")
    rest = code[tokens[first][1][0]:] if first < len(tokens) else ""
    return Instance(source, index, tokens[0][0], [word for word, _ in tokens[1:first - 1]], tokens[first - 1][0],
                    parameters(rest), [span for _, span in tokens[1:first - 1]])


class Netlist:
    """Subcircuits and top-level instances of one or more SPICE texts, in lower case as ngspice sees them.

    texts is one text or a dict of texts by key. A subckt defined again keeps its first definition.
    """

    TOP = ""

    def __init__(self, texts):
        if isinstance(texts, str):
            texts = {"": texts}
        self.lines = {}
        self.subckts = {self.TOP: Subckt(self.TOP, [], "")}
        self.redefined = set()
        for key, text in texts.items():
            self.lines[key] = logical_lines(text)
            self.read(key)

    def read(self, key):
        top = self.subckts[self.TOP]
        current = top
        for index, line in enumerate(self.lines[key]):
            code = without_comment(line).strip()
            words = code.lower().split()
            if not words or code.startswith("*"):
                continue
            if words[0] == ".subckt":
                if current is not top:
                    raise NetlistError(f".subckt {current.name} has no .ends before {code!r}")
                if len(words) < 2:
                    raise NetlistError(f".subckt without a name: {code!r}")
                tokens, first = split_positional(code)
                ports = [word for word, _ in tokens[2:first]]
                current = Subckt(words[1], ports, key)
                if words[1] in self.subckts:
                    self.redefined.add(words[1])
                else:
                    self.subckts[words[1]] = current
                current.tokens.update(ports)
            elif words[0] == ".ends":
                if current is top:
                    raise NetlistError(f"{code!r} closes no .subckt")
                if len(words) > 1 and words[1] != current.name:
                    raise NetlistError(f".subckt {current.name} is closed by {code!r}")
                current = top
            elif words[0].startswith("x"):
                element = parse_instance(line, key, index)
                current.instances.append(element)
                current.body.append(" ".join(words))
                current.tokens.update(element.nodes)
            elif not words[0].startswith("."):
                current.body.append(" ".join(words))
                current.tokens.update(words[1:])
        if current is not top:
            raise NetlistError(f".subckt {current.name} has no .ends")

    def cell(self, name):
        name = name.lower()
        if name not in self.subckts or name == self.TOP:
            raise NetlistError(f"the netlist has no .subckt {name}")
        return self.subckts[name]

    # FLAT NAMES

    def flat(self, cell):
        """(path, subckt, instance, nets) of every instance at or below cell, nets in the flat names of cell.

        A net of cell's own level keeps its name, a port below maps to its parent's net, and an inner
        net below becomes INSTANCE_NET, the instance names of its path joined with _, as a flat
        extraction names it.
        """
        found = []

        def name(net, path, ports):
            if net in GROUND:
                return "0"
            if not path:
                return net
            return ports[net] if net in ports else "_".join(path + (net,))

        def walk(subckt, path, ports, models):
            for element in subckt.instances:
                nets = [name(node, path, ports) for node in element.nodes]
                found.append((path, subckt, element, nets))
                child = self.subckts.get(element.model)
                if child is None:
                    continue
                if element.model in models:
                    raise NetlistError(f"{element.model} instantiates itself through {'.'.join(path + (element.name,))}")
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{element.name} in {subckt.name} gives {len(nets)} nodes "
                                       f"to {element.model}, which has {len(child.ports)} ports")
                walk(child, path + (element.name,), dict(zip(child.ports, nets)), models | {element.model})

        top = self.cell(cell)
        walk(top, (), {}, {top.name})
        return found

    # NGSPICE NAMES

    def paths(self, target, subckt=TOP, prefix=()):
        """Instance paths from the top level down to every instance of the subckt target."""
        if subckt == target:
            return [prefix]
        found = []
        for element in self.subckts[subckt].instances:
            if element.model in self.subckts:
                found += self.paths(target, element.model, prefix + (element.name,))
        return found

    def single_path(self, subckt, what):
        paths = self.paths(subckt)
        if len(paths) != 1:
            raise NetlistError(f"subckt {subckt} is instantiated {len(paths)} times below the top level, so {what} has no single name")
        return paths[0]

    def node(self, subckt, net):
        """The ngspice name of a net of a subckt, followed up through its ports to the level that owns it."""
        subckt, net = subckt.lower(), net.lower()
        if subckt == self.TOP or net in GROUND:
            return net
        path = self.single_path(subckt, f"its net {net}")
        models = [self.TOP]
        for name in path:
            models.append(next(element.model for element in self.subckts[models[-1]].instances if element.name == name))
        depth = len(path)
        while depth > 0 and net in self.subckts[models[depth]].ports:
            port = self.subckts[models[depth]].ports.index(net)
            parent = next(element for element in self.subckts[models[depth - 1]].instances if element.name == path[depth - 1])
            net = parent.nodes[port]
            depth -= 1
        return ".".join(path[:depth] + (net,))

    def element(self, subckt, name):
        """The ngspice name of an element of a subckt, as in i(v.xdut.x1.vprobe)."""
        name = name.lower()
        if subckt == self.TOP:
            return name
        path = self.single_path(subckt.lower(), name)
        return ".".join((name[0], *path, name))


# SCHEMATIC CELLS

def subcircuit(text, name):
    """The element lines inside .subckt name, in lower case and without comments."""
    netlist = Netlist(text)
    if name in netlist.redefined:
        raise NetlistError(f".subckt {name} is defined twice")
    return list(netlist.cell(name).body)


def instance(line):
    """Name, model and parameters of an X line."""
    element = parse_instance(line)
    return element.name, element.model, element.parameters


# EMITTER COUNTS

def emitters(element):
    if "m" in element.parameters:
        raise NetlistError(f"{element.name} carries m=, which ngspice can drop; repeat the instance")
    value = element.parameters.get("nx", "1").strip("{}'\"")
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"Nx of {element.name} is not a number: {value!r}") from None
    if number != int(number) or not 1 <= number <= 10:
        raise NetlistError(f"Nx of {element.name} must be a whole number from 1 to 10, got {value}")
    return int(number)


def emitters_on(netlist, cell, collector, base):
    """Emitters of every npn13G2 at or below cell with its collector and base on the nets given in its flat names."""
    total = 0
    for _, _, element, nets in netlist.flat(cell):
        if element.model == HBT and nets[:2] == [collector, base]:
            total += emitters(element)
    if total == 0:
        raise NetlistError(f"no {HBT} in {cell} has its collector on {collector} and its base on {base}")
    return total


def core_emitters(text):
    """Emitters of Q1 and of the mirror's reference in lna_core, as a schematic or a flat extraction holds it.

    Devices are found by terminal, so the dummies with every terminal on vss count for neither.
    """
    netlist = Netlist(text)
    return emitters_on(netlist, CORE, *CORE_Q1), emitters_on(netlist, CORE, *CORE_REFERENCE)


def emitter_counts(text):
    """Emitters of the Q1 array in input_device and of the reference in bias_mirror, from their schematics."""
    netlist = Netlist(text)
    return emitters_on(netlist, *INPUT_DEVICE), emitters_on(netlist, *MIRROR_REFERENCE)
