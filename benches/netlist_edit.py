import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from caelum.netlist import Netlist, NetlistError  # noqa: E402,F401


@dataclass
class Terminal:
    """Device terminals, found by the net they sit on in the flat names of cell.

    Nets below cell are named as a flat extraction of cell names them, so one Terminal finds the same
    devices in a schematic and in an extracted netlist. model is the device's model and pins the
    terminals that may hold net. Where far is given, one of its nets must sit on another terminal of
    the same device, to tell it from its neighbours. A device that has net on a terminal outside pins
    as well (a diode-connected MOS, say) is not a match. A device with net on two of pins is refused,
    unless together is set, and then both move (a MOS's source and its bulk, say).
    """

    cell: str
    model: str
    pins: tuple
    net: str
    far: frozenset = frozenset()
    together: bool = False

    def __post_init__(self):
        self.cell, self.model, self.net = self.cell.lower(), self.model.lower(), self.net.lower()
        self.pins = tuple(self.pins)
        self.far = frozenset(net.lower() for net in ((self.far,) if isinstance(self.far, str) else self.far))


@dataclass
class Match:
    path: tuple  # instance names from cell down to the subckt that holds the device
    subckt: object
    device: object
    pin: int
    far: str  # the device's own name for the net of far that it touches, or ""

    def place(self):
        return ".".join(self.path + (self.device.name,))


@dataclass
class Split:
    source: str  # key of the text that was edited
    subckt: str
    devices: tuple
    net: str  # both nets in the names of subckt
    new_net: str
    far: tuple  # the far net of each device, in the names of subckt


def describe(terminal):
    pins = "/".join(map(str, terminal.pins))
    text = f"net {terminal.net} of {terminal.cell} at pin {pins} of a {terminal.model}"
    return text + (f" beside {' or '.join(sorted(terminal.far))}" if terminal.far else "")


def matches(netlist, terminal):
    """Every device terminal at or below terminal.cell that fits."""
    found = []
    for path, subckt, device, nets in netlist.flat(terminal.cell):
        if device.model != terminal.model:
            continue
        if any(net == terminal.net for pin, net in enumerate(nets) if pin not in terminal.pins):
            continue
        fits = []
        for pin in terminal.pins:
            if pin >= len(nets) or nets[pin] != terminal.net:
                continue
            beside = [other for other in range(len(nets)) if other != pin and nets[other] in terminal.far]
            if terminal.far and not beside:
                continue
            fits.append(Match(path, subckt, device, pin, device.nodes[beside[0]] if beside else ""))
        if len(fits) > 1 and not terminal.together:
            pins = " and ".join(str(match.pin) for match in fits)
            raise NetlistError(f"{fits[0].place()} holds {describe(terminal)} at pins {pins}, so no single terminal moves")
        found += fits
    return found


def split_net(texts, terminal, new_net, extra):
    """Copies of texts (a dict of netlist texts) in which every terminal that fits moves from terminal.net to new_net.

    The terminals must sit in one subckt of one text, reached once from terminal.cell. The lines in extra,
    with {net} and {new_net} filled in, are placed after the last device in that subckt, and normally
    hold the source that joins the halves. Returns the edited texts and a Split that says where the cut is.
    """
    netlist = Netlist(texts)
    found = matches(netlist, terminal)
    if not found:
        raise NetlistError(f"{describe(terminal)} is not in the netlist")
    holders = {(match.subckt.name, match.device.source) for match in found}
    if len(holders) > 1:
        places = ", ".join(f"{match.place()} in {match.subckt.name} of {match.device.source or 'the text'}" for match in found)
        raise NetlistError(f"{describe(terminal)} is found in {len(holders)} subckts or texts ({places}), and a split edits only one subckt of one text")
    subckt = found[0].subckt
    copies = {path for path, holder, _, _ in netlist.flat(terminal.cell) if holder is subckt}
    if len(copies) > 1:
        raise NetlistError(f"{subckt.name} sits {len(copies)} times in {terminal.cell}, so a split of {describe(terminal)} would move every copy")
    nets = sorted({match.device.nodes[match.pin] for match in found})
    if len(nets) > 1:
        raise NetlistError(f"{describe(terminal)} is {' and '.join(nets)} in {subckt.name}, so the split has no one net to join")
    net, new_net = nets[0], new_net.lower()
    if new_net in subckt.tokens:
        raise NetlistError(f"net {new_net} already exists in {subckt.name}")

    key = found[0].device.source
    lines = list(netlist.lines[key])
    # right to left, so that an edit leaves the spans before it in place
    for match in sorted(found, key=lambda match: (match.device.line, match.device.spans[match.pin][0]), reverse=True):
        start, stop = match.device.spans[match.pin]
        line = lines[match.device.line]
        lines[match.device.line] = line[:start] + new_net + line[stop:]
    last = max(match.device.line for match in found)
    lines[last + 1:last + 1] = [entry.format(net=net, new_net=new_net) for entry in extra]
    edited = dict(texts)
    edited[key] = "\n".join(lines) + "\n"
    devices = tuple(dict.fromkeys(match.device.name for match in found))
    return edited, Split(key, subckt.name, devices, net, new_net, tuple(match.far for match in found))
