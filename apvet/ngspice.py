import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

REPO_ROOT = Path(__file__).resolve().parent.parent
LIMITS = REPO_ROOT / "signoff" / "apvet.limits.toml"
KIT = "ihp-sg13g2"
MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")

# ngspice prints these on a clean run of the PDK's models
HARMLESS = (
    re.compile(r"^Note: "),
    re.compile(r"^Warning: .*(no DC path|has no load|is too small)"),
    re.compile(r"^\s*$"),
)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def __post_init__(self):
        if self.process not in MOS_PROCESSES:
            raise SimulationError(f"corner {self.name}: unknown process {self.process!r}")
        for kind in ("res", "cap", "hbt"):
            if getattr(self, kind) not in SPREADS:
                raise SimulationError(f"corner {self.name}: unknown {kind} {getattr(self, kind)!r}")
        if self.vdd <= 0:
            raise SimulationError(f"corner {self.name}: vdd must be positive")

    def model_lines(self, pdk_root):
        models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
        diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(self.process, "dio_tt")
        sections = [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerMOShv.lib", f"mos_{self.process}"),
            ("cornerRES.lib", f"res_{self.res}"),
            ("cornerCAP.lib", f"cap_{self.cap}"),
            ("cornerHBT.lib", f"hbt_{self.hbt}"),
            ("cornerDIO.lib", diode),
        ]
        return [f".lib {models / name} {section}" for name, section in sections]


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.get("kit") != KIT:
        raise SimulationError(f"{path}: kit is {data.get('kit')!r}, not {KIT}")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
        except KeyError as error:
            raise SimulationError(f"{path}: corner without {error.args[0]}") from None
        corners[corner.name] = corner
    if not corners:
        raise SimulationError(f"{path}: no [[corner]]")
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def subckt(netlist, cell):
    """The words of a cell's .subckt line and the lines of its body, continuations joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"no netlist {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise SimulationError(f"{netlist}: no .subckt {cell}")
    end = re.search(r"^\.ends", text[match.end():], re.I | re.M)
    if not end:
        raise SimulationError(f"{netlist}: .subckt {cell} has no .ends")
    return match.group(1).split(), text[match.end():match.end() + end.start()].splitlines()


def subckt_ports(netlist, cell):
    ports, _ = subckt(netlist, cell)
    if not ports or any("=" in port for port in ports):
        raise SimulationError(f"{netlist}: cannot read the ports of {cell}")
    return ports


def internal_nodes(netlist, cell):
    ports, body = subckt(netlist, cell)
    nodes = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] == "*":
            continue
        kind = words[0][0].lower()
        if kind in "crl":
            terminals = words[1:3]
        elif kind == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif kind == "m":
            terminals = words[1:5]
        else:
            raise SimulationError(f"{netlist}: cannot read the nodes of {words[0]}")
        nodes.update(word.lower() for word in terminals)
    return sorted(nodes - {port.lower() for port in ports} - {"0", "gnd"})


@dataclass
class Run:
    sources: dict
    stop: float
    loads: dict = field(default_factory=dict)
    max_step: float = 5e-12
    probes: bool = False


@dataclass
class Waveform:
    time: numpy.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise SimulationError(f"no vector {name} in the waveform") from None


class Bench:
    """One cell at one corner in one run folder, simulated by batches of transient runs."""

    def __init__(self, netlist, cell, corner, run_dir, supplies=("VDD", "VSS"),
                 ngspice="ngspice", options="method=gear reltol=1e-4"):
        self.netlist = Path(netlist).resolve()
        self.cell = cell
        self.corner = corner
        self.run_dir = Path(run_dir)
        self.ports = subckt_ports(self.netlist, cell)
        missing = [name for name in supplies if name not in self.ports]
        if missing:
            raise SimulationError(f"{cell}: no supply port {' '.join(missing)}")
        self.supplies = supplies
        self.signals = [port for port in self.ports if port not in supplies]
        self.ngspice = ngspice
        self.options = options
        self.batches = 0
        self.runs = 0

    def node(self, port):
        return port.lower()

    def deck(self, runs, tag):
        vdd, vss = self.supplies
        lines = [f"* apvet.characterise {self.cell} at {self.corner.name}, batch {tag}"]
        lines += self.corner.model_lines(pdk_root())
        lines += [
            f".temp {self.corner.temp:g}",
            f".include {self.netlist}",
            f"xdut {' '.join(self.node(port) for port in self.ports)} {self.cell}",
            f"v{self.node(vdd)} {self.node(vdd)} 0 {self.corner.vdd:g}",
            f"v{self.node(vss)} {self.node(vss)} 0 0",
        ]
        inputs = sorted(runs[0].sources)
        outputs = sorted(runs[0].loads)
        for run in runs:
            if sorted(run.sources) != inputs or sorted(run.loads) != outputs:
                raise SimulationError("every run of a batch must drive and load the same pins")
        for pin in inputs:
            lines.append(f"v{self.node(pin)} {self.node(pin)} 0 pwl(0 0 1 0)")
        for pin in outputs:
            lines.append(f"cload_{self.node(pin)} {self.node(pin)} 0 1f")
        lines.append(f".option {self.options}")

        vectors = [f"v({self.node(port)})" for port in self.signals]
        vectors += [f"i(v{self.node(vdd)})"] + [f"i(v{self.node(pin)})" for pin in inputs]
        if any(run.probes for run in runs):
            vectors += [f"v(xdut.{node})" for node in internal_nodes(self.netlist, self.cell)]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]
        for index, run in enumerate(runs):
            for pin in inputs:
                points = " ".join(f"{t:.6e} {v:.6g}" for t, v in run.sources[pin])
                lines.append(f"alter @v{self.node(pin)}[pwl] = [ {points} ]")
            for pin in outputs:
                lines.append(f"alter cload_{self.node(pin)} = {run.loads[pin]:.6e}")
            lines.append(f"tran {run.max_step:.4e} {tran_stop(run):.6e} 0 {run.max_step:.4e}")
            lines.append(f"wrdata {tag}.{index}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def leakage_deck(self, states, tag):
        vdd, vss = self.supplies
        lines = [f"* apvet.characterise {self.cell} at {self.corner.name}, leakage {tag}"]
        lines += self.corner.model_lines(pdk_root())
        lines += [f".temp {self.corner.temp:g}", f".include {self.netlist}",
                  ".option klu abstol=1e-15 vntol=1e-6 itl1=1000"]
        prints = []
        for index, (levels, nodeset) in enumerate(states):
            lines.append(f".subckt state{index}")
            lines.append(f"xdut {' '.join(self.node(port) for port in self.ports)} {self.cell}")
            lines.append(f"v{self.node(vdd)} {self.node(vdd)} 0 {self.corner.vdd:g}")
            lines.append(f"v{self.node(vss)} {self.node(vss)} 0 0")
            for pin, level in sorted(levels.items()):
                lines.append(f"v{self.node(pin)} {self.node(pin)} 0 {level * self.corner.vdd:g}")
            lines.append(".ends")
            lines.append(f"xs{index} state{index}")
            for node, volts in sorted(nodeset.items()):
                lines.append(f".nodeset v(xs{index}.{node})={volts:.6g}")
            terms = [f"{self.corner.vdd:g} * i(v.xs{index}.v{self.node(vdd)})"]
            terms += [f"{level * self.corner.vdd:g} * i(v.xs{index}.v{self.node(pin)})"
                      for pin, level in sorted(levels.items())]
            prints.append(f"let power{index} = -({' + '.join(terms)})")
            prints.append(f"print power{index}")
        lines += [".control", "op"] + prints + ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def leakage(self, states):
        """Static power from every source, in W, of each state: input levels and a nodeset."""
        if self.batches == 0:
            self.prepare()
        tag = f"batch{self.batches}"
        self.batches += 1
        deck = self.run_dir / f"{tag}.sp"
        deck.write_text(self.leakage_deck(states, tag))
        text = self.ngspice_run(deck)
        found = dict((int(index), float(value)) for index, value in
                     re.findall(r"^power(\d+)\s*=\s*(\S+)", text, re.M))
        if sorted(found) != list(range(len(states))):
            raise SimulationError(f"{deck}: not every state printed its power")
        return [found[index] for index in range(len(states))]

    def ngspice_run(self, deck):
        return run_deck(deck, self.run_dir, self.ngspice)

    def prepare(self):
        prepare_run_dir(self.run_dir)

    def simulate(self, runs):
        if not runs:
            return []
        if self.batches == 0:
            self.prepare()
        tag = f"batch{self.batches}"
        self.batches += 1
        self.runs += len(runs)
        deck = self.run_dir / f"{tag}.sp"
        deck.write_text(self.deck(runs, tag))
        for stale in self.run_dir.glob(f"{tag}.*.txt"):
            stale.unlink()

        self.ngspice_run(deck)
        return [read_wrdata(self.run_dir / f"{tag}.{index}.txt") for index in range(len(runs))]


def prepare_run_dir(run_dir):
    """A run folder with the PDK's .spiceinit, limited to one thread."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"no {source}")
    init = run_dir / ".spiceinit"
    shutil.copyfile(source, init)
    with init.open("a") as stream:
        stream.write("set num_threads=1\n")


def run_deck(deck, run_dir, program="ngspice"):
    """One batch ngspice run in its folder; the log is checked and returned."""
    deck = Path(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", deck.name], cwd=run_dir, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{program} is not on the PATH") from None
    text = result.stdout + "\n" + result.stderr
    deck.with_suffix(".out").write_text(text)
    check_log(text, result.returncode, deck)
    return text


def tran_stop(run):
    # a stop time off the max-step grid can leave a last step of 1e-24 s, which ngspice
    # refuses as too small, so the run goes on to the next whole step
    steps = math.ceil(run.stop / run.max_step * (1 - 1e-9))
    return steps * run.max_step


def check_log(text, returncode, deck):
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} on {deck}")
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "singular" in lowered or "timestep too small" in lowered) \
                and not any(pattern.search(line) for pattern in HARMLESS):
            raise SimulationError(f"ngspice on {deck}: {line.strip()}")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: too few lines")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SimulationError(f"{path.name}: no header line")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path.name}: {len(names)} names but rows of another length")
    try:
        data = numpy.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise SimulationError(f"{path.name}: a line that is not numbers") from None
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path.name}: a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    signals = {}
    for index, name in enumerate(names[1:], start=1):
        signals[name.lower()] = data[:, index]
    return Waveform(time=time, signals=signals)
