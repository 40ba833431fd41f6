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
