import importlib.util
import shutil
import subprocess
from pathlib import Path

import networkx
import pytest

from oltap import ROOT, schematic
from oltap.cells import read_cells
from oltap.inversions import check

FAULTS = ROOT / "tests" / "faults"
CASES = Path(__file__).parent / "cases"
SELECT_SWAP = FAULTS / "pdly4_select_swap.patch"

# --forward keeps a patch that is already applied from passing as reversed, which --batch alone assumes,
# and --fuzz=0 refuses a hunk whose context has moved on, which could otherwise land in the wrong place
PATCH = ("patch", "-p1", "--batch", "--forward", "--fuzz=0")


def touched(patch):
    """The files that a patch for patch -p1 changes and that must exist, as paths from the project's root;
    None where a path leaves the project."""
    lines = patch.read_text().splitlines()
    names = []
    for line, following in zip(lines, lines[1:]):
        if not (line.startswith("--- ") and following.startswith("+++ ")):
            continue
        old, new = (text[4:].split("\t")[0].strip() for text in (line, following))
        for name in (old, new):
            parts = Path(name).parts[1:]
            if name != "/dev/null" and (not parts or ".." in parts or Path(name).is_absolute()):
                return None
        if old != "/dev/null":
            names.append(Path(*Path(old).parts[1:]))
    return names


def copy_for(patch, root, folder):
    """The files that patch touches, copied from root into folder; a problem line where that can't be done."""
    names = touched(patch)
    if names is None:
        return f"{patch}: names a file outside the project"
    if not any(line.startswith("+++ ") for line in patch.read_text().splitlines()):
        return f"{patch}: names no file to patch"
    for name in names:
        source = root / name
        if not source.is_file():
            return f"{patch}: {name} is not a file of the project"
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, folder / name)
    return None


def patch_problem(patch, root, folder):
    """None where patch applies to root's files as they are, else one line naming the patch."""
    patch = Path(patch).resolve()
    problem = copy_for(patch, root, folder)
    if problem:
        return problem
    result = subprocess.run([*PATCH, "--dry-run", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode:
        said = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        return f"{patch}: does not apply to {root} (patch: {'; '.join(said[-2:])})"
    return None


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_fault_patch_applies(patch, tmp_path):
    assert patch_problem(patch, ROOT, tmp_path) is None
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_faults_folder_holds_the_select_swap():
    assert SELECT_SWAP.is_file()


def test_stale_patch_refused_with_one_line(tmp_path):
    stale = CASES / "faults_stale.patch"
    problem = patch_problem(stale, ROOT, tmp_path)
    assert problem.startswith(f"{stale}: does not apply to {ROOT} (patch: ") and "\n" not in problem
    assert "FAILED" in problem


def test_applied_patch_refused(tmp_path):
    applied = tmp_path / "applied"
    applied.mkdir()
    assert copy_for(SELECT_SWAP, ROOT, applied) is None
    subprocess.run([*PATCH, "-d", str(applied), "-i", str(SELECT_SWAP)], check=True, capture_output=True)
    problem = patch_problem(SELECT_SWAP, applied, tmp_path / "again")
    assert problem.startswith(f"{SELECT_SWAP}: does not apply") and "Reversed" in problem


def test_patch_naming_no_file_refused(tmp_path):
    path = tmp_path / "empty.patch"
    path.write_text("Deliberate test bug that patches nothing.\n")
    assert patch_problem(path, ROOT, tmp_path) == f"{path}: names no file to patch"


@pytest.fixture(scope="module")
def swapped_writer(tmp_path_factory):
    """The schematic writer with the select swap applied to a copy, imported beside the real one."""
    folder = tmp_path_factory.mktemp("select_swap")
    assert copy_for(SELECT_SWAP, ROOT, folder) is None
    subprocess.run([*PATCH, "-d", str(folder), "-i", str(SELECT_SWAP)], check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("oltap.schematic_select_swap", folder / "oltap" / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def select_gates(text, pins):
    """{select pin: the nets of the devices it gates}."""
    found = {pin: set() for pin in pins}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("M") and words[2] in found:
            found[words[2]].add(words[1])
    return found


def test_select_swap_changes_only_the_select_pins(swapped_writer):
    cells = read_cells(drawn_only=False)
    cell = cells["olt_pdly4_1"]
    clean, swapped = schematic.netlist(cell), swapped_writer.netlist(cell)
    assert select_gates(clean, ["S0", "S1"]) == {"S0": {"S0N"}, "S1": {"S1N"}}
    assert select_gates(swapped, ["S0", "S1"]) == {"S0": {"S1N"}, "S1": {"S0N"}}
    changed = [(a, b) for a, b in zip(clean.splitlines(), swapped.splitlines()) if a != b]
    assert len(clean.splitlines()) == len(swapped.splitlines())
    assert sorted(a.split()[0] for a, _ in changed) == ["MNS0N", "MNS1N", "MPS0N", "MPS1N"]
    assert swapped_writer.netlist(cells["olt_dly2_1"]) == schematic.netlist(cells["olt_dly2_1"])


def test_select_swap_keeps_every_path_even(swapped_writer):
    cell = read_cells(drawn_only=False)["olt_pdly4_1"]
    found = check(swapped_writer.netlist(cell), cell, "swapped schematic")

    # codes 1 and 2 exchange their taps and X still follows A at every code, so the swap is left to LVS
    taps = {code: [net for net in paths[0][0] if net.startswith("T")][-1] for code, paths in found.items()}
    assert taps == {0: "T1", 1: "T3", 2: "T2", 3: "T4"}
    assert all(len(paths) == 1 and paths[0][1] % 2 == 0 for paths in found.values())


def circuit(text, ports):
    """A graph of devices and nets in the manner of an LVS comparison: ports by name, devices by model and size,
    drain and source alike."""
    graph = networkx.MultiGraph()
    for line in text.splitlines():
        if not line.startswith("M"):
            continue
        name, drain, gate, source, bulk, model, *sizes = line.split()
        graph.add_node(("device", name), label=" ".join([model, *sizes]))
        for net, terminal in ((drain, "sd"), (gate, "g"), (source, "sd"), (bulk, "b")):
            graph.add_node(("net", net), label=net if net in ports else "net")
            graph.add_edge(("device", name), ("net", net), terminal=terminal)
    return graph


def same_circuit(a, b):
    return networkx.is_isomorphic(a, b, node_match=networkx.algorithms.isomorphism.categorical_node_match("label", None),
                                  edge_match=networkx.algorithms.isomorphism.categorical_multiedge_match("terminal", None))


def test_select_swap_is_a_different_circuit(swapped_writer):
    cell = read_cells(drawn_only=False)["olt_pdly4_1"]
    clean = schematic.netlist(cell)

    # the clean netlist with its internal nets renamed and its devices in reverse order is the same circuit
    devices = [line.split() for line in clean.splitlines() if line.startswith("M")]
    names = {}
    for words in devices:
        for net in words[1:5]:
            if net not in cell.ports:
                names.setdefault(net, f"N{len(names)}")
    renamed = "\n".join(" ".join([words[0], *(names.get(net, net) for net in words[1:5]), *words[5:]])
                        for words in reversed(devices))
    assert "T1" not in renamed and same_circuit(circuit(clean, cell.ports), circuit(renamed, cell.ports))
    assert not same_circuit(circuit(clean, cell.ports), circuit(swapped_writer.netlist(cell), cell.ports))
