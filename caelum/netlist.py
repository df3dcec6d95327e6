import re

HBT = "npn13g2"
Q1_CELL = "input_device"
MIRROR_CELL = "bias_mirror"
REFERENCE_PREFIX = "xqref"


def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped and case folded."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuit(text, name):
    """The element lines inside .subckt name."""
    body = None
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and body is not None:
            raise ValueError(f".subckt {name} has no .ends before {line!r}")
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise ValueError(f".subckt {name} is defined twice")
            body = []
        elif words[0] == ".ends" and body is not None:
            if len(words) > 1 and words[1] != name:
                raise ValueError(f".subckt {name} is closed by {line!r}")
            found.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise ValueError(f".subckt {name} has no .ends")
    if not found:
        raise ValueError(f"the netlist has no .subckt {name}")
    return found[0]


def instance(line):
    """Name, model and parameters of an X line."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) < 2:
        raise ValueError(f"can't read the instance {line!r}")
    return positional[0], positional[-1], parameters


def emitters(name, parameters):
    if "m" in parameters:
        raise ValueError(f"{name} carries m=, which ngspice can drop; repeat the instance")
    value = parameters.get("nx", "1").strip("{}'\"")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"Nx of {name} is not a number: {value!r}") from None
    if number != int(number) or not 1 <= number <= 10:
        raise ValueError(f"Nx of {name} must be a whole number from 1 to 10, got {value}")
    return int(number)


def emitter_counts(text):
    """Emitters of the Q1 array and of the mirror's reference instances."""
    q1 = 0
    for line in subcircuit(text, Q1_CELL):
        if not line.startswith("x"):
            continue
        name, model, parameters = instance(line)
        if model == HBT:  # wire loads and other parts are not emitters
            q1 += emitters(name, parameters)
    if q1 == 0:
        raise ValueError(f"{Q1_CELL} holds no {HBT} instance")

    reference = 0
    for line in subcircuit(text, MIRROR_CELL):
        if not line.startswith(REFERENCE_PREFIX):
            continue
        name, model, parameters = instance(line)
        if model != HBT:
            raise ValueError(f"{name} in {MIRROR_CELL} is {model}, expected {HBT}")
        reference += emitters(name, parameters)
    if reference == 0:
        raise ValueError(f"{MIRROR_CELL} holds no instance named {REFERENCE_PREFIX}*")
    return q1, reference
