"""Running ngspice from the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# ngspice keeps going after these, so the log is searched for them
FATAL = re.compile(r"(^Error|error:|singular matrix|timestep too small|"
                   r"could not find a valid modelname|unknown subckt|"
                   r"no such vector|failed!)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls) -> "Corner":
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(k)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )


def includes(corner: Corner, levels=("resonator",)) -> str:
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in levels]
    return "\n".join(lines)


def run(deck: str, workdir: Path, name: str) -> str:
    """Run one batch deck and return its log; any ngspice error fails the run."""
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=workdir, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}; see {log}")
    match = FATAL.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}' in {path}")
    return text


def read_table(path: Path, columns: int) -> np.ndarray:
    """A wrdata file as an array; a missing, empty or ragged file fails."""
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            values = [float(v) for v in parts]
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numeric") from None
        if len(values) != columns:
            raise SimulationError(f"{path.name} line {number} has {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path.name} is empty")
    return np.array(rows)


def read_raw(path: Path) -> tuple:
    """Lower-cased vector names and a points-by-vectors array of a binary raw file of real vectors."""
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    with open(path, "rb") as raw:
        head = b""
        while b"Binary:\n" not in head:
            chunk = raw.read(1 << 16)
            if not chunk:
                raise SimulationError(f"{path.name} is not a binary raw file")
            head += chunk
    marker = head.index(b"Binary:\n") + len(b"Binary:\n")
    header = head[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [row.split()[1].lower() for row in header[number + 1:-1] if row.strip()]
            break
    count, points = int(fields.get("no. variables", 0)), int(fields.get("no. points", 0))
    if "complex" in fields.get("flags", "") or len(names) != count or points < 1:
        raise SimulationError(f"{path.name} holds no real points")
    if path.stat().st_size < marker + 8 * count * points:
        raise SimulationError(f"{path.name} is cut short")
    return names, np.memmap(path, dtype="<f8", mode="r", offset=marker, shape=(points, count))


def bits_of(code: int, width: int) -> list:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> i) & 1 for i in range(width)]


class Session:
    """One ngspice process that keeps a circuit loaded between analyses.

    Loading the kit's models and the modulator costs about five seconds, so
    a trim search that runs a dozen sweeps sends them all to one process
    in pipe mode.
    """

    def __init__(self, deck: str, workdir: Path, name: str):
        workdir.mkdir(parents=True, exist_ok=True)
        self.path = workdir / f"{name}.sp"
        self.log = workdir / f"{name}.log"
        self.workdir = workdir
        self.path.write_text(deck)
        self.count = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(self.path)],
                                        cwd=workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.transcript = open(self.log, "w")
        self.command(["set num_threads=1"])

    def command(self, lines: list) -> str:
        """Send control lines and return what ngspice printed for them; any error fails."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice for {self.path} has exited; see {self.log}")
        self.count += 1
        marker = f"end_of_batch_{self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(text))
                self.transcript.flush()
                raise SimulationError(f"ngspice for {self.path} stopped; see {self.log}")
            if line.strip() == marker:
                break
            text.append(line)
        output = "".join(text)
        self.transcript.write(output)
        self.transcript.flush()
        match = FATAL.search(output)
        if match:
            line = output[output.rfind("\n", 0, match.start()) + 1:output.find("\n", match.end())]
            raise SimulationError(f"ngspice reported '{line.strip()}' in {self.path}")
        return output

    def close(self) -> None:
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.transcript.close()
