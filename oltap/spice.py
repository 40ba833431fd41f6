import math
import os
import re
import select
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
TIMEOUT = 60
DECK = "deck.sp"
OUTPUT = "ngspice.out"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
        Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    )
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"PDK_ROOT={root} holds no {KIT}")
    return kit


def spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit's ngspice set-up file is missing: {path}")
    return path


def prepare(deck, folder):
    """The run folder with the deck and a copy of the kit's set-up file; nothing is made when the kit has none."""
    folder = Path(folder)
    setup = spiceinit().read_text()
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice starts two OpenMP threads per run whatever OMP_NUM_THREADS says, and a full pool of
    # such runs spins several times slower, so the copy of the kit's set-up file sets num_threads to 1
    (folder / ".spiceinit").write_text(setup + "\nset num_threads=1\n")
    (folder / DECK).write_text(deck)
    return folder


def run(deck, folder, timeout=TIMEOUT, ngspice="ngspice"):
    """Run one deck in batch mode in its own folder and return what ngspice printed."""
    folder = prepare(deck, folder)
    (folder / OUTPUT).unlink(missing_ok=True)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", DECK], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice in {folder} did not finish within {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / OUTPUT).write_text(text)
    tail = "\n".join(text.strip().splitlines()[-5:])
    if done.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited with {done.returncode}:\n{tail}")

    # ngspice -b exits 0 after a failed .meas or an unknown vector, so its error lines count
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise SpiceError(f"ngspice in {folder} reported: {errors[0]}")
    return done.stdout


LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse(text, names):
    """The values of `name = value` lines for every wanted name; anything missing or garbled raises."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, raw = match.group(1).lower(), match.group(2)
        if name in found:
            raise SpiceError(f"{name} is printed more than once")
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {raw} is not a finite number")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SpiceError(f"ngspice printed no value for {shown}")
    return {name: found[name.lower()] for name in names}


def cores():
    """The cores this process may run on, which is fewer than the machine has when it is pinned."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def workers(jobs):
    return max(1, min(cores(), jobs))


def map_runs(function, items):
    """function over items on a pool no larger than the core count, results in order."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=workers(len(items))) as pool:
        return list(pool.map(function, items))


# the typical corner's lines in a deck that runs at either corner
TYPICAL_LINES = {
    "models": ".lib cornerMOSlv.lib mos_tt",
    "vdd": ".param vdd=1.2",
    "temp": ".temp 25",
}


def corner_deck(text, corner, name="deck"):
    """The deck with its typical corner lines replaced by the corner's."""
    wanted = {
        "models": f".lib cornerMOSlv.lib {corner.models}",
        "vdd": f".param vdd={corner.vdd:g}",
        "temp": f".temp {corner.temp:g}",
    }
    lines = text.splitlines()
    for key, line in TYPICAL_LINES.items():
        places = [index for index, found in enumerate(lines) if found.strip() == line]
        if len(places) != 1:
            raise SpiceError(f"{name}: {len(places)} lines read {line!r} where one is replaced for the corner")
        lines[places[0]] = wanted[key]
    return "\n".join(lines) + "\n"


def run_corners(text, folder, name, output, timeout=TIMEOUT):
    """The deck at every corner, each in folder/CORNER on the pool, with the output file of an earlier run
    removed first; returns (corner, wall seconds) in the order of CORNERS."""
    folder = Path(folder)
    corners = list(CORNERS.values())
    decks = {corner.name: corner_deck(text, corner, name) for corner in corners}
    for corner in corners:
        (folder / corner.name / output).unlink(missing_ok=True)

    def one(corner):
        began = time.monotonic()
        run(decks[corner.name], folder / corner.name, timeout=timeout)
        return time.monotonic() - began

    return list(zip(corners, map_runs(one, corners)))


def version(ngspice="ngspice"):
    try:
        done = subprocess.run([ngspice, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SpiceError(f"{ngspice} -v gave no version") from None
    found = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not found:
        raise SpiceError(f"{ngspice} -v gave no version")
    return found[0]


class Session:
    """One ngspice process in pipe mode on a deck, for a search whose next run depends on the last.

    The kit's models are read once. Each call of `command` sends lines and returns what ngspice
    printed for them; the whole exchange is kept in the folder's output file."""

    def __init__(self, deck, folder, timeout=TIMEOUT, ngspice="ngspice"):
        self.folder = prepare(deck, folder)
        self.timeout = timeout
        self.count = 0
        self.pending = b""
        self.log = open(self.folder / OUTPUT, "w")
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([ngspice, "-p", DECK], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError(f"{ngspice} is not on PATH") from None
        self.command()

    def command(self, *lines):
        """ngspice's output for the lines; an error line, an exit or a silence past the time-out raises."""
        self.count += 1
        marker = f"oltap-done-{self.count}"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail(f"exited with {self.process.wait()} before reading its commands")
        printed = []
        deadline = time.monotonic() + self.timeout
        while True:
            line = self.line(deadline)
            self.log.write(line)
            # the prompt line echoes the command itself, so only the marker alone ends the exchange
            if line.strip() == marker:
                break
            printed.append(line)
        errors = [line.strip() for line in printed if re.match(r"\s*error\b", line, re.IGNORECASE)]
        if errors:
            self.fail(f"reported: {errors[0]}")
        return "".join(printed)

    def line(self, deadline):
        stream = self.process.stdout.fileno()
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([stream], [], [], left)[0]:
                self.fail(f"did not finish a command within {self.timeout} s")
            chunk = os.read(stream, 65536)
            if not chunk:
                self.fail(f"exited with {self.process.wait()}")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def fail(self, what):
        self.close(stop=True)
        raise SpiceError(f"ngspice in {self.folder} {what}")

    def close(self, stop=False):
        """Quit ngspice, or stop it at once after a failure, when it may no longer read its input."""
        if self.process.poll() is None and stop:
            self.process.kill()
            self.process.wait()
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
