import re
from pathlib import Path

from .. import spice
from ..cells import WIRED_NODE
from . import CharacteriseError

FREQUENCY = 1e8
FIGURES = ("w", "gw", "cw", "gp", "cy")


def flat_body(netlist, cell):
    """The devices and capacitors of the extracted subcircuit, with its ports and nets at the top level."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell.name}")
    return match.group(1).strip().splitlines()


def node_deck(cell, netlist, corner, states):
    """Small-signal figures of W and Y in each input state: W's level, conductance and capacitance, the
    change of the supply current with W, and Y's capacitance, all at FREQUENCY."""
    node = WIRED_NODE.lower()
    lines = [f"* oltap energy check {cell.name} at {corner.name}", f".lib cornerMOSlv.lib {corner.models}",
             f".temp {corner.temp:g}", *flat_body(netlist, cell), f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0"]
    lines += [f"v{p.lower()} {p} 0 dc 0" for p in cell.inputs]
    lines += [f"iw 0 {node} dc 0 ac 1", f"iy 0 {cell.output} dc 0 ac 0", "", ".control"]
    for number, state in enumerate(states, 1):
        lines += [f"alter v{p.lower()} dc = {corner.vdd * state[p]:g}" for p in cell.inputs]
        lines += ["op", f"let w{number} = v({node})", f"echo \"w_{number} = $&w{number}\"",
                  "alter iw ac = 1", "alter iy ac = 0", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let gw{number} = real(1/v({node}))", f"let cw{number} = imag(1/v({node}))/(2*pi*{FREQUENCY:g})",
                  f"let gp{number} = real(-i(vvdd)/v({node}))",
                  f"echo \"gw_{number} = $&gw{number}\"", f"echo \"cw_{number} = $&cw{number}\"",
                  f"echo \"gp_{number} = $&gp{number}\"",
                  "alter iw ac = 0", "alter iy ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let cy{number} = imag(1/v({cell.output}))/(2*pi*{FREQUENCY:g})", f"echo \"cy_{number} = $&cy{number}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def node_figures(cell, netlist, corner, states, folder):
    deck = node_deck(cell, netlist, corner, states)
    names = [f"{figure}_{number}" for number in range(1, len(states) + 1) for figure in FIGURES]
    values = spice.parse(spice.run(deck, folder), names)
    return [{figure: values[f"{figure}_{number}"] for figure in FIGURES} for number in range(1, len(states) + 1)]


def hand_energy(low, high, vdd):
    """Energy in J of one rise and one fall of the output beyond the static current, by hand.

    low and high are the node figures of the states with the output low and high. W moves between the
    two levels; the supply gives the share gp/gw of the current that charges W, taken in the state that
    W settles to. Y's own capacitance is charged from VDD once. The static current's step, taken at the
    input's 50 % crossing, comes and goes once each way and cancels over the two edges."""
    for name, figures in (("output low", low), ("output high", high)):
        if figures["gw"] <= 0 or figures["cw"] <= 0 or figures["cy"] <= 0:
            raise CharacteriseError(f"the node figures of the {name} state are not positive: {figures}")
    swing = low["w"] - high["w"]
    if swing <= 0:
        raise CharacteriseError(f"W is lower with the output low ({low['w']:.4g} V) than high ({high['w']:.4g} V)")
    capacitance_w = (low["cw"] + high["cw"]) / 2
    capacitance_y = (low["cy"] + high["cy"]) / 2
    share_rising_w = -low["gp"] / low["gw"]
    share_falling_w = -high["gp"] / high["gw"]
    return {
        "w_swing": swing, "capacitance_w": capacitance_w, "capacitance_y": capacitance_y,
        "share_rising_w": share_rising_w, "share_falling_w": share_falling_w,
        "energy_w": vdd * capacitance_w * swing * (share_rising_w - share_falling_w),
        "energy_y": vdd * vdd * capacitance_y,
        "energy": vdd * capacitance_w * swing * (share_rising_w - share_falling_w) + vdd * vdd * capacitance_y,
    }
