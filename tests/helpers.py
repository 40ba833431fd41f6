import json


def write_table(path, rows):
    lines = []
    for name, row in rows.items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in row.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


class ShiftedKit:
    """The kit with some rule values moved by a number of nanometres, for a generator drawn one step wrong."""

    def __init__(self, kit, shifts):
        self.kit = kit
        self.shifts = shifts

    def nm(self, name):
        return self.kit.nm(name) + self.shifts.get(name, 0)

    def __getattr__(self, name):
        return getattr(self.kit, name)


def stepped_response(reference, boundary, inside, capture):
    """A flip-flop's answer to a constraint run at an offset: it captures with the reference clock-to-Q
    down to the boundary, with `inside` below it, and nothing below capture."""
    def measure(offset):
        if offset >= boundary:
            return True, reference
        if offset >= capture:
            return True, inside
        return False, None
    return measure
