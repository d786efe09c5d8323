"""ngspice runs inside a command bench, on the header and netlist that sign-off writes."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["rx_term", "ctle", "clkbuf", "track_hold", "ladder", "preamp",
              "cml_master", "cml_latch", "cml2cmos", "bias"]
PARENT_CELLS = ["comparator", "subadc", "slice"]

# ngspice prints these for a run that did not finish, yet may still exit 0
FATAL = re.compile(r"(?im)^.*(timestep too small|singular matrix|simulation\(s\) aborted|"
                   r"doanalyses: .*|error[: ].*|no such vector.*|could not find.*|"
                   r"unknown subckt.*|fatal.*)$")
BENIGN = re.compile(r"(?i)(unrecognized parameter|compatibility mode|warning)")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def check_log(text):
    """Raise on any sign in the log that the run failed."""
    for match in FATAL.finditer(text):
        line = match.group(0)
        if BENIGN.search(line) and "error" not in line.lower():
            continue
        raise SpiceError(line.strip())


def run(deck, folder, name="run", timeout=3600):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {folder / (name + '.log')}")
    check_log(log)
    return log


def measures(log):
    """Values of `name = number` lines in an ngspice log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def nodesets(log, keep=None, prefix=""):
    """A .nodeset line for every node voltage in an operating point's `print all`, or for those that
    `keep` takes, each name under `prefix`."""
    lines = []
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", log):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or "(" in name or name.startswith("@") or (keep and not keep(name)):
            continue
        lines.append(f".nodeset v({prefix}{name})={float(value):.6e}")
    if not lines:
        raise SpiceError("operating point printed no node voltages")
    return lines


def table_control(table, vectors):
    """Control block that runs the deck's transient and writes the vectors to a table for read_table."""
    vectors = " ".join(vectors)
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save {vectors}", "run",
            f"wrdata {table} {vectors}", ".endc"]


def read_table(path, columns):
    """Time and the named columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} is garbled")
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


def read_wrdata(path, columns):
    """Columns of a `wrdata` file (time and value pairs) as arrays: time, then each vector."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def write_generated(path, text, generator, check):
    """Write a generated netlist, or with `check` only compare it with the committed one. Returns
    the exit status for the generator's command line."""
    path = Path(path)
    if check:
        if not path.exists() or path.read_text() != text:
            print(f"{path.name} differs from what {generator} writes")
            return 1
        return 0
    path.write_text(text)
    return 0
