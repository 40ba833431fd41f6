from dataclasses import dataclass
from pathlib import Path

from .schematic import NMOS, PMOS

KINDS = {NMOS: "n", PMOS: "p"}
RAILS = {"n": "VSS", "p": "VDD"}
VALUES = {"VDD": 1, "VSS": 0}

# the path search stops with an error after this many steps, far above the few dozen a delay cell takes
STEP_LIMIT = 100_000


class InversionError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    line: int

    def other(self, net):
        return self.source if net == self.drain else self.drain


def read_netlist(text, name, where):
    """(ports, devices) of subcircuit name in a CDL text, every device a MOS of the kit's two models."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    starts = [i for i, (_, line) in enumerate(lines) if line.upper().startswith(".SUBCKT") and line.split()[1:2] == [name]]
    if len(starts) != 1:
        raise InversionError(f"{where}: {len(starts)} .SUBCKT {name}, where one belongs")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i][1].upper().split()[0] in (".ENDS", ".SUBCKT")]
    if not ends or not lines[ends[0]][1].upper().startswith(".ENDS"):
        raise InversionError(f"{where}:{lines[start][0]}: .SUBCKT {name} has no .ENDS")
    ports = lines[start][1].split()[2:]
    devices = []
    for number, line in lines[start + 1:ends[0]]:
        words = line.split()
        if words[0][0] not in "Mm" or len(words) < 6 or "=" in "".join(words[:6]):
            raise InversionError(f"{where}:{number}: not a MOS device line (name, drain, gate, source, bulk, model): {line}")
        if words[5] not in KINDS:
            raise InversionError(f"{where}:{number}: device {words[0]} has the model {words[5]}, not {NMOS} or {PMOS}")
        devices.append(Device(words[0], KINDS[words[5]], words[1], words[2], words[3], number))
    if len({device.name for device in devices}) != len(devices):
        raise InversionError(f"{where}: .SUBCKT {name} names a device twice")
    return ports, devices


def stages_of(ports, devices, where):
    """({output: gate} of the inverting stages, the pass devices) of a netlist.

    A stage's output is pulled to VDD through PMOS and to VSS through NMOS, each a series stack whose
    devices share one gate. Every device must belong to a stage or be a pass device between two nets that
    are not rails."""
    touching, gated = {}, set()
    for device in devices:
        for net in {device.drain, device.source}:
            touching.setdefault(net, []).append(device)
        gated.add(device.gate)

    def inner(net, device):
        """The next device of device's stack above net, where net is a node inside one stack."""
        if net in ports or net in gated or net in RAILS.values() or len(touching[net]) != 2:
            return None
        other = next(found for found in touching[net] if found is not device)
        if (other.kind, other.gate) != (device.kind, device.gate) or other.drain == other.source:
            return None
        return other

    pulls, claimed = {}, {}
    for device in devices:
        rail = RAILS[device.kind]
        if rail not in (device.drain, device.source) or device.drain == device.source:
            continue
        chain, net = [device], device.other(rail)
        while (following := inner(net, chain[-1])) is not None and len(chain) <= len(devices):
            chain.append(following)
            net = following.other(net)
        for member in chain:
            if member.name in claimed:
                raise InversionError(f"{where}:{member.line}: device {member.name} is in the stacks of both "
                                     f"{claimed[member.name]} and {net}")
            claimed[member.name] = net
        pulls.setdefault(net, set()).add((device.kind, device.gate))

    stages = {}
    for out, sides in sorted(pulls.items()):
        gates = {gate for _, gate in sides}
        kinds = {kind for kind, _ in sides}
        if out in RAILS.values():
            raise InversionError(f"{where}: a stack joins VDD to VSS through gate {' '.join(sorted(gates))}")
        if len(gates) != 1 or kinds != {"n", "p"}:
            shown = ", ".join(f"{'PMOS to VDD' if kind == 'p' else 'NMOS to VSS'} on {gate}" for kind, gate in sorted(sides))
            raise InversionError(f"{where}: net {out} is pulled by {shown}, which is not one inverting stage")
        stages[out] = gates.pop()

    passes = []
    for device in devices:
        if device.name in claimed:
            continue
        if {device.drain, device.source} & set(RAILS.values()):
            raise InversionError(f"{where}:{device.line}: device {device.name} touches a rail outside an inverting stage")
        passes.append(device)
    return stages, passes


def select_values(stages, select_pins, code):
    """The level of every net that the select pins set at a code, through the stages they drive."""
    values = dict(VALUES)
    values.update({pin: (code >> bit) & 1 for bit, pin in enumerate(select_pins)})
    for _ in range(len(stages) + 1):
        changed = False
        for out, gate in stages.items():
            if gate in values and out not in values:
                values[out] = 1 - values[gate]
                changed = True
        if not changed:
            break
    return values


def conducting(passes, values, code_text, where):
    """The pairs of nets joined by a pass gate that is on; the NMOS and PMOS of one gate must agree."""
    pairs = {}
    for device in passes:
        if device.gate not in values:
            raise InversionError(f"{where}:{device.line}: pass device {device.name} is gated by {device.gate}, "
                                 f"which no select pin sets")
        on = values[device.gate] == (1 if device.kind == "n" else 0)
        pairs.setdefault(frozenset((device.drain, device.source)), []).append((device, on))
    joined = []
    for pair, members in pairs.items():
        states = {on for _, on in members}
        if len(states) != 1:
            names = ", ".join(f"{device.name} {'on' if on else 'off'}" for device, on in members)
            raise InversionError(f"{where}: at {code_text} the pass gate between {' and '.join(sorted(pair))} is half on ({names})")
        if states == {True}:
            joined.append(tuple(sorted(pair)))
    return joined


def paths(data, output, stages, joined, where):
    """Every simple path from data to output as (nets, inverting stages passed)."""
    following = {}
    for out, gate in stages.items():
        following.setdefault(gate, []).append((out, 1))
    for a, b in joined:
        following.setdefault(a, []).append((b, 0))
        following.setdefault(b, []).append((a, 0))
    found, steps = [], 0
    stack = [(data, (data,), 0)]
    while stack:
        steps += 1
        if steps > STEP_LIMIT:
            raise InversionError(f"{where}: the path search passed {STEP_LIMIT} steps")
        net, path, count = stack.pop()
        if net == output:
            found.append((path, count))
            continue
        for next_net, inversions in sorted(following.get(net, []), reverse=True):
            if next_net not in path:
                stack.append((next_net, (*path, next_net), count + inversions))
    return found


def code_text(select_pins, code):
    if not select_pins:
        return "the one code (no select pins)"
    return f"code {code} ({', '.join(f'{pin}={(code >> bit) & 1}' for bit, pin in enumerate(select_pins))})"


def check(text, cell, where):
    """{code: [(nets, inversions)]} of a delay cell's netlist, every path from the data pin to the output
    at every select code; raises where a code has no path or a path passes an odd number of inverting stages."""
    data, select_pins = cell.inputs[0], cell.inputs[1:]
    ports, devices = read_netlist(text, cell.name, where)
    missing = [pin for pin in (*cell.inputs, cell.output, *VALUES) if pin not in ports]
    if missing:
        raise InversionError(f"{where}: .SUBCKT {cell.name} has no port {', '.join(missing)}")
    stages, passes = stages_of(ports, devices, where)
    found = {}
    for code in range(2 ** len(select_pins)):
        shown = code_text(select_pins, code)
        values = select_values(stages, select_pins, code)
        joined = conducting(passes, values, shown, where)
        found[code] = paths(data, cell.output, stages, joined, where)
        if not found[code]:
            raise InversionError(f"{where}: {cell.name} at {shown}: no path from {data} to {cell.output} conducts")
        for nets, count in found[code]:
            if count % 2:
                raise InversionError(f"{where}: {cell.name} at {shown}: the path {' > '.join(nets)} passes "
                                     f"{count} inverting stages, an odd count, so {cell.output} inverts {data}")
    return found


def check_file(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InversionError(f"{path}: cannot be read: {error}") from None
    return check(text, cell, str(path))
