import math
import sys
from dataclasses import dataclass

import numpy as np

from netlist_edit import NetlistError, Terminal, split_net
from spice_run import SpiceError, deck_lines, netlist_texts, printed, run, setting, whole

CARRIER_HZ = 5.8e9


@dataclass
class Term:
    name: str
    split: Terminal
    read_far: bool  # read at the device's far terminal, not at the split net


# vb2 is split at both Q2 base stoppers and read on their side, while the vb2 filter and the hold
# divider stay on vb2. The Q1 bias is offset between hs and Rf, since Cin blocks DC at the base, and
# read at the base itself.
TERMS = (
    Term("tank", Terminal("caelum_lna", "output_match", (2,), "vcc"), False),
    Term("vb2", Terminal("lna_core", "rppd", (0, 1), "vb2", far={"xstage_b2a", "xstage_b2b"}), False),
    Term("base", Terminal("lna_core", "rppd", (0, 1), "hs", far={"base"}), True),
)


# SIDEBAND ARITHMETIC

def sensitivity(s21_plus, s21_minus, reached_plus, reached_minus):
    """dS21/dV from a split at plus and minus the ripple, over the change actually reached."""
    reached = reached_plus - reached_minus
    if reached == 0:
        raise ValueError("the split moved the read net by exactly 0 V")
    return (complex(s21_plus) - complex(s21_minus)) / reached


def sidebands(sensitivities, ripples, s21):
    """Upper and lower sideband over the carrier, for ripple phasors Vi and sensitivities si."""
    si = np.asarray(sensitivities, dtype=complex)
    vi = np.asarray(ripples, dtype=complex)
    if si.shape != vi.shape or si.size == 0:
        raise ValueError("sensitivities and ripples must be equal, non-empty lists")
    if not np.all(np.isfinite(si)) or not np.all(np.isfinite(vi)) or not np.isfinite(s21) or s21 == 0:
        raise ValueError("a sensitivity, ripple or S21 is not a finite number")
    carrier = 2 * abs(s21)
    return abs(np.sum(si * vi)) / carrier, abs(np.sum(si * np.conj(vi))) / carrier


def worse(upper, lower):
    """(name, ratio) of the larger sideband."""
    return ("upper", upper) if upper >= lower else ("lower", lower)


def dbc(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# DECKS

def read_node(netlist, term, split, net):
    """The ngspice name of the net that a term is read at, net itself or the far side of its devices."""
    if not term.read_far:
        return netlist.node(split.subckt, net)
    far = set(split.far)
    if len(far) != 1:
        raise NetlistError(f"the {term.name} split has {len(far)} far nets, so it has no single net to read")
    return netlist.node(split.subckt, far.pop())


def ripple_run(setting, texts, splits):
    """Complex ripple at the read net of each term, for ripple_vpp on the board-side supply."""
    netlist = whole(texts)
    frequency = setting.parameter("ripple_hz")
    stimulus = ["vsup vdd_board 0 dc {vdd} ac {ripple_vpp/2}", "isrc vdd_board iref {iref}", "vpd pd_drive 0 0", "vbyp byp_drive 0 0",
                "rin rf_in 0 50", "rout rf_out 0 50"]
    control = [f"ac lin 1 {frequency:.9g} {frequency:.9g}"]
    for term in TERMS:
        split = splits[term.name]
        node = read_node(netlist, term, split, split.net)
        control += [f"let {term.name}_re = real(v({node}))", f"let {term.name}_im = imag(v({node}))",
                    f"print {term.name}_re", f"print {term.name}_im"]
    log = run(setting.folder, "ripple_ac", deck_lines(setting, "ripple_ac", texts, stimulus, control))
    values = printed(log, [f"{term.name}_{part}" for term in TERMS for part in ("re", "im")])
    return {term.name: complex(values[f"{term.name}_re"], values[f"{term.name}_im"]) for term in TERMS}


def split_run(setting, term, texts, split, offset):
    """S21 and the DC voltage reached at the read net, for the split at 0 and at plus and minus offset."""
    node = read_node(whole(texts), term, split, split.new_net)
    stimulus = ["vsup vdd_board 0 {vdd}", "isrc vdd_board iref {iref}", "vpd pd_drive 0 0", "vbyp byp_drive 0 0",
                "v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50", ".param ripple_split=0"]
    control = []
    for step, volts in (("zero", 0.0), ("plus", offset), ("minus", -offset)):
        control += [f"alterparam ripple_split={volts:.9e}", "reset", "op", f"let reached_{step} = v({node})", f"print reached_{step}",
                    f"sp lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}", f"let s21_{step}_re = real(s_2_1)", f"let s21_{step}_im = imag(s_2_1)",
                    f"print s21_{step}_re", f"print s21_{step}_im", "destroy all"]
    name = f"ripple_{term.name}"
    log = run(setting.folder, name, deck_lines(setting, name, texts, stimulus, control))
    values = printed(log, [f"{kind}_{step}{part}" for step in ("zero", "plus", "minus") for kind, part in (("reached", ""), ("s21", "_re"), ("s21", "_im"))])
    s21 = {step: complex(values[f"s21_{step}_re"], values[f"s21_{step}_im"]) for step in ("zero", "plus", "minus")}
    reached = {step: values[f"reached_{step}"] for step in ("zero", "plus", "minus")}
    return s21, reached


# BENCH

def main():
    where = setting()
    texts = netlist_texts(where)

    # split copies, one a term
    copies, splits = {}, {}
    for term in TERMS:
        extra = [f"vsplit_{term.name} {{new_net}} {{net}} dc {{{{ripple_split}}}}"]
        copies[term.name], splits[term.name] = split_net(texts, term.split, f"{term.split.net}_split", extra)

    ripples = ripple_run(where, texts, splits)

    # sensitivity of S21 to each net
    s21, sensitivities = None, {}
    for term in TERMS:
        offset = abs(ripples[term.name])
        if offset == 0:
            raise SpiceError(f"no ripple reaches the {term.name} net, so its split has no size")
        steps, reached = split_run(where, term, copies[term.name], splits[term.name], offset)
        if s21 is None:
            s21 = steps["zero"]
        elif abs(steps["zero"] - s21) > 1e-6 * abs(s21):
            raise SpiceError(f"S21 with the {term.name} split at 0 V differs from the first copy, so a split changed the circuit")
        share = (reached["plus"] - reached["minus"]) / (2 * offset)
        if not 0.01 < share < 1.5:
            raise SpiceError(f"the {term.name} split of {offset:.3g} V moved the read net by {share:.3g} of itself, so it is in the wrong place")
        sensitivities[term.name] = sensitivity(steps["plus"], steps["minus"], reached["plus"], reached["minus"])
        print(f"{term.name}: ripple {1e3 * offset:.4g} mV peak, split at {', '.join(splits[term.name].devices)} reached {share:.3f} of its offset, "
              f"dS21/dV {abs(sensitivities[term.name]):.4g} /V at {math.degrees(np.angle(sensitivities[term.name])):.1f} deg")

    names = [term.name for term in TERMS]
    upper, lower = sidebands([sensitivities[name] for name in names], [ripples[name] for name in names], s21)
    side, ratio = worse(upper, lower)
    print(f"sideband_dbc = {dbc(ratio):.3f}")
    for name in names:
        share, _ = sidebands([sensitivities[name]], [ripples[name]], s21)
        print(f"{name}_dbc = {dbc(share):.3f}")
    print(f"worse sideband: {side} (upper {dbc(upper):.2f} dBc, lower {dbc(lower):.2f} dBc, S21 {dbc(abs(s21)):.2f} dB)")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, SpiceError, ValueError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
