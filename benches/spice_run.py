import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from caelum.netlist import Netlist  # noqa: E402
from caelum.spice import OPTRAN, SpiceError, run_deck  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]

PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path

    def parameter(self, name):
        value = os.environ.get(f"SIGNOFF_{name.upper()}", "")
        try:
            return float(value)
        except ValueError:
            raise SpiceError(f"SIGNOFF_{name.upper()} is {value!r}, not a number") from None


def setting():
    """Where signoff asks the bench to work, and what it simulates."""
    places = {}
    for name in ("dir", "header", "netlist"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not value or not Path(value).exists():
            raise SpiceError(f"SIGNOFF_{name.upper()} is not set or does not exist; run this bench through signoff")
        places[name] = Path(value).resolve()
    return Setting(places["dir"], places["header"], places["netlist"])


def run(folder, name, body):
    """Run one deck of body lines in folder and return what ngspice printed."""
    return run_deck(folder, name, f"* {name.replace('_', ' ')}\n" + "\n".join(body) + "\n.end\n")


def printed(log, names):
    """The values that the deck printed under names, each exactly once."""
    values = {}
    for match in PRINTED.finditer(log):
        values.setdefault(match[1].lower(), []).append(float(match[2]))
    missing = [name for name in names if len(values.get(name, [])) != 1]
    if missing:
        raise SpiceError(f"the log does not print {', '.join(missing)} exactly once")
    return {name: values[name][0] for name in names}


# NETLISTS AND DECKS

def deck_lines(setting, name, texts, stimulus, control):
    """Deck body that includes each text from its own file, or from a copy in the run folder where it was edited."""
    includes = [f".include {setting.header}"]
    in_header = header_includes(setting)
    for key, text in texts.items():
        path = original_path(setting, key)
        edited = path.read_text() != text
        if key in in_header:
            # ngspice keeps the first definition of a subckt, so an edited copy after the header would be ignored
            if edited:
                raise SpiceError(f"{key} comes in through the header, so an edited copy of it can't take effect")
            continue
        if edited:
            path = setting.folder / f"{name}_{key}.spice"
            path.write_text(text)
        includes.append(f".include {path}")
    return includes + [f".include {ROOT / 'benches/board.spice'}", *stimulus, ".control", "set num_threads=1",
                       OPTRAN, "set numdgt=10", *control, ".endc"]


def original_path(setting, key):
    return setting.netlist if key == "cells" else ROOT / ("circuit/caelum_lna.spice" if key == "top" else f"circuit/{key}.spice")


def header_includes(setting):
    """Names of the circuit/ files that the header includes as model files (spice.include)."""
    found = set()
    for line in setting.header.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip().strip("\"'"))
            if path.parent == ROOT / "circuit":
                found.add(path.stem)
    return found


def netlist_texts(setting):
    """The configured cells, then the cells that the header includes or the configuration left out, then the top."""
    texts = {"cells": setting.netlist.read_text()}
    defined = Netlist(texts["cells"]).subckts
    in_header = header_includes(setting)
    for cell in ("input_match", "output_match", "mode_control", "bypass_switch", "stack_shunts"):
        if cell not in defined:
            if cell not in in_header:
                print(f"note: {cell} is taken from circuit/{cell}.spice, since the bench's netlist does not hold it")
            texts[cell] = original_path(setting, cell).read_text()
    texts["top"] = original_path(setting, "top").read_text()
    return texts


def whole(texts):
    return Netlist({**texts, "board": (ROOT / "benches/board.spice").read_text()})
