"""Running the project's ngspice decks, under signoff or by hand while designing."""

import fcntl
import os
import re
import string
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STARTED = time.monotonic()

# hand runs only: signoff writes the real header, with the corner's passives
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss": ("ss", 1.71, 125, "high"),
    "ff": ("ff", 1.89, -40, "low"),
    # crossings, run once outside CI
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot_low_supply": ("ff", 1.71, 125, "low"),
    "ff_passives_high": ("ff", 1.89, -40, "high"),
    "ss_passives_low": ("ss", 1.71, 125, "low"),
}


def _section(path, name):
    """The cards of one section of the kit's model library, with the sections it calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


class SimulationError(RuntimeError):
    pass


# signoff runs several benches side by side, one core each, and a bench runs several decks at once,
# so the decks of all benches could number three times the cores. The CPU time of a deck grows with
# that load: blocks at ff took 7.24 CPU minutes in a signoff sim run of commit d2cebc9's tree alone
# on the machine, and 9.47 and 11.13 in the whole CI runs of commits d2cebc9 and f8b057f, and 1, 8,
# 16 and 40 copies of one divider deck at once took 8.14, 8.20, 8.76 and 9.68 CPU seconds each on
# 8 cores. So every ngspice run of the project's benches takes one of as many slots as the machine
# gives this process cores before it starts, in the order in which the runs asked. A slot and a
# place in the queue are file locks, which the kernel frees when their holder ends, however it ends.
SLOTS = ROOT / "build" / "cores"


class CoreSlot:
    """One of `count` slots in `folder` while the block runs. A waiter holds a ticket, named by the
    system's monotonic clock when it asked, and takes a free slot once no live ticket is older;
    it looks every `poll` seconds."""

    def __init__(self, count=None, folder=SLOTS, poll=0.2):
        self.count = len(os.sched_getaffinity(0)) if count is None else count
        if self.count < 1:
            raise ValueError("a slot pool needs at least one slot")
        self.folder = Path(folder)
        self.tickets = self.folder / "tickets"
        self.poll = poll
        self.handle = None
        self.index = None

    def __enter__(self):
        self.tickets.mkdir(parents=True, exist_ok=True)
        # tickets are named under a lock, so their names sort in the order the runs asked, and are
        # locked before they are moved into the queue, where a waiter takes an unlocked one for dead
        with open(self.folder / "queue.lock", "a") as queue:
            fcntl.flock(queue, fcntl.LOCK_EX)
            name = f"{time.monotonic_ns():020d}_{os.getpid()}_{threading.get_ident()}"
            ticket = open(self.folder / f"new_{name}", "w")
            fcntl.flock(ticket, fcntl.LOCK_EX)
            path = self.tickets / name
            os.rename(self.folder / f"new_{name}", path)
        try:
            while self.handle is None:
                if self._first() == path.name:
                    self._take()
                if self.handle is None:
                    time.sleep(self.poll)
        finally:
            path.unlink(missing_ok=True)
            ticket.close()
        return self

    def _first(self):
        """The oldest live ticket's name; a ticket whose holder has ended is removed."""
        for name in sorted(os.listdir(self.tickets)):
            # opened for reading, so that a ticket removed since the listing is not made again
            try:
                handle = open(self.tickets / name)
            except FileNotFoundError:
                continue
            with handle:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    return name
                (self.tickets / name).unlink(missing_ok=True)
        return None

    def _take(self):
        for index in range(self.count):
            handle = open(self.folder / f"slot{index}.lock", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            self.handle, self.index = handle, index
            return

    def __exit__(self, *_):
        handle, self.handle = self.handle, None
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# the drawn ring enters hand runs as Magic's merged extraction, as it enters the models configuration
DRAWN = {"ring": ROOT / "build" / "merged" / "ring.spice"}


def hand_netlists(folder=ROOT / "build" / "netlist", drawn=None):
    """The cells' netlists for a hand run, each drawn cell's from its extraction."""
    drawn = DRAWN if drawn is None else drawn
    paths = []
    for path in sorted(Path(folder).glob("*.spice")):
        extracted = drawn.get(path.stem)
        if extracted is not None and not Path(extracted).exists():
            raise SimulationError(f"{extracted} is missing: run make merged")
        paths.append(Path(extracted) if extracted is not None else path)
    if not paths:
        raise SimulationError(f"no netlists in {folder}: run make netlists")
    return paths


class Context:
    """Where a run's files go, and the header and netlist that its decks include."""

    def __init__(self, corner=None, name="run"):
        self.cpu = {}
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            return
        self.corner = corner or "tt"
        process, self.vdd, self.temp, passives = CORNERS[self.corner]
        self.process = process
        self.folder = ROOT / "build" / "dev" / f"{name}-{self.corner}"
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
        self.passives = passives
        self.header = self.folder / "header.spice"
        self.header.write_text(self._models(process))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("\n".join(path.read_text() for path in hand_netlists()))

    def _models(self, section):
        # the kit pairs its passive corners with typical devices only, so they are swapped in here
        lines = list(_section(KIT / "libs.tech/combined/sky130.lib.spice", section))
        if self.passives != "typical":
            lines = [line.replace("res_nom", f"res_{self.passives}").replace("cap_nom", f"cap_{self.passives}")
                     .replace("res_typical__cap_typical", f"res_{self.passives}__cap_{self.passives}") for line in lines]
        lines += [f".temp {self.temp}", f".param vdd={self.vdd}"]
        return "\n".join(lines) + "\n"

    def seeded_header(self, seed):
        """Hand runs: the corner's header with the kit's mismatch section, drawing sample `seed`
        (ngspice keeps the first seed it reads). Under signoff the header is already a sample's."""
        if "SIGNOFF_HEADER" in os.environ:
            raise SimulationError("signoff draws the samples; a bench run by signoff takes no seed of its own")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(f".option seed={seed}\n" + self._models(f"{self.process}_mm"))
        return path

    def render(self, template, **values):
        text = (ROOT / template).read_text() if not isinstance(template, str) or "\n" not in template else template
        # the kit's standard cells drive the benches; a cell's own copy in the netlist comes first and wins
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "STANDARD": STANDARD_CELLS, "ROOT": ROOT, "VDD": self.vdd, "HALF": self.vdd / 2, "HIGH": 0.9 * self.vdd, "TEMP": self.temp}
        return string.Template(text).substitute(fields | {key.upper(): value for key, value in values.items()})

    def run(self, template, name, **values):
        """Run a deck and return its printed figures; any error or failed measure raises."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.render(template, **values))
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        if "SIGNOFF_HEADER" not in os.environ:
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        queued = time.monotonic()
        with CoreSlot(), open(log, "w") as out:
            began = time.monotonic()
            process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=self.folder, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            ended = time.monotonic()
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        # one line a run, for finding a bench's longest runs and its serial tail
        with open(self.folder / "runs.txt", "a") as out:
            out.write(f"{name} cpu_s={self.cpu[name]:.1f} began_s={began - STARTED:.1f} wall_s={ended - began:.1f} "
                      f"waited_s={began - queued:.1f}\n")
        code = os.waitstatus_to_exitcode(status)
        text = log.read_text(errors="replace")
        problems = errors(text)
        if code != 0 or problems:
            raise SimulationError(f"{deck.name}: {problems[:2] or ['exit code ' + str(code)]}; see {log}")
        return figures(text)


ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|undefined parameter|"
                   r"unable to open|could not find a valid modelname|too (few|many) parameters", re.I)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


def errors(text):
    lines = text.split("\n")
    found = [line.strip() for line in lines if ERROR.search(line)]
    found += [f"measure {match[1] or match[2]} failed" for match in map(FAILED.match, lines) if match]
    return found


def figures(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def vectors(path):
    """Columns of an ngspice wrdata file: {name: list of floats}, the time column as 'time'."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise SimulationError(f"{path} is empty")
    header = rows[0]
    if all(_is_number(word) for word in header):
        raise SimulationError(f"{path} has no header line (set wr_vecnames)")
    data = rows[1:]
    if not data or any(len(row) != len(header) or not all(map(_is_number, row)) for row in data):
        raise SimulationError(f"{path} has a garbled row")
    columns = {name: [float(row[index]) for row in data] for index, name in enumerate(header)}
    columns["time"] = columns[header[0]]
    return columns


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False
