"""Running ngspice decks from command benches and reading what they print."""

import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(RuntimeError):
    pass


def read_figures(text, names):
    """Return the last printed value of each named figure; every name must be present and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            value = match.group(2)
            if not NUMBER.match(value):
                raise SimulationError(f"figure {match.group(1)} is not a number: {value!r}")
            found[match.group(1)] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures missing from the simulation output: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Read an ngspice wrdata file of whitespace-separated numbers with the given column count."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from None
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows


def signoff_environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise SimulationError(f"not run by signoff: {error} is not set") from None


def run_deck(template, name, substitutions=None, timeout=3600):
    """Run a deck template through signoff's header and netlist; return the log text.

    The template is a plain deck. Its title line is kept, the header and netlist are included
    after it, $ROOT and the given {key} substitutions are replaced.
    """
    header, netlist, folder = signoff_environment()
    root = Path(__file__).resolve().parent.parent
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(root))
    for key, value in (substitutions or {}).items():
        body = body.replace("{" + key + "}", str(value))
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error:", "error on line", "Timestep too small", "singular matrix"):
        if marker.lower() in output.lower():
            raise SimulationError(f"{name}: ngspice reported '{marker}', see {log}")
    return output


def run_command(main):
    """Runs a command bench's main, turning a failed simulation or a missing figure into exit status 1."""
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
