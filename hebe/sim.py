import os
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def includes(*extra):
    """The corner's models and the listed cells, then the project's own levels above them."""
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    root = Path(__file__).resolve().parent.parent
    lines += [f".include {root / path}" for path in extra]
    return "\n".join(lines) + "\n"


def corner():
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
    }


def workdir():
    return Path(environment("SIGNOFF_DIR"))


def run(deck, name, folder=None):
    """Run one deck in batch mode; return the log text and the raw file's vectors."""
    folder = Path(folder or workdir())
    deck_path, raw_path, log_path = (folder / f"{name}{end}" for end in (".sp", ".raw", ".log"))
    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    # -r would save every node over a deck's own write
    saves = [] if writes_own(deck, raw_path.name) else ["-r", str(raw_path)]
    done = subprocess.run(["ngspice", "-b", *saves, str(deck_path)], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    problems = [line for line in log.splitlines() if _fatal(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {deck_path}: {(problems or ['exit code %d' % done.returncode])[0]}")
    if not raw_path.exists():
        raise SimulationError(f"ngspice wrote no raw file for {deck_path}")
    return log, read_raw(raw_path)


def writes_own(deck, raw_name):
    """True where the deck's control block writes the raw file itself."""
    return any(line.split()[:2] == ["write", raw_name] for line in deck.splitlines())


def _fatal(line):
    text = line.strip().lower()
    return (text.startswith("error") or "timestep too small" in text or "simulation(s) aborted" in text
            or "no such vector" in text or "unable to open" in text)


def read_raw(path):
    """Vectors of the last plot of a binary ngspice raw file, keyed by lower-case name."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        names, fields = [], {}
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise SimulationError(f"{path} has a cut header")
            line = data[position:end].decode("latin-1")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                for _ in range(int(fields["no. variables"])):
                    end = data.index(b"\n", position)
                    names.append(data[position:end].decode("latin-1").split()[1].lower())
                    position = end + 1
            elif key == "values":
                raise SimulationError(f"{path} is ascii; write raw files in binary")
            elif key == "binary":
                break
            else:
                fields[key] = value.strip()
        width = 2 if "complex" in fields.get("flags", "") else 1
        count, points = len(names), int(fields["no. points"])
        size = points * count * width * 8
        array = np.frombuffer(data[position:position + size], dtype="<f8")
        if array.size != points * count * width:
            raise SimulationError(f"{path} ends early")
        position += size
        array = array.reshape(points, count * width)
        if width == 2:
            array = array[:, 0::2] + 1j * array[:, 1::2]
        plots.append({name: array[:, index] for index, name in enumerate(names)})
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots[-1]
