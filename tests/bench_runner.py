import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def stand_in_deck(bench, network, params, folder):
    """The bench deck with its circuit swapped for a stand-in network of known answer."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../spice/")]
    if len(body) == len(lines) - 1:
        raise DeckError(f"{bench} includes no netlist from spice/")
    # signoff supplies vdd to every deck
    values = " ".join(f"{name}={value}" for name, value in dict(vdd=1.8, **params).items())
    deck = [lines[0], f".param {values}", f".include {CASES / network}"] + body
    path = pathlib.Path(folder) / bench
    path.write_text("\n".join(deck) + "\n")
    return path


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"unparsed figure line: {line!r}")
    return figures


def listed_of(text, name):
    """Values of a line 'name: v1 v2 ...', which must appear exactly once."""
    lines = [line for line in text.splitlines() if line.strip().startswith(name + ":")]
    if len(lines) != 1:
        raise DeckError(f"{len(lines)} lines list {name}")
    try:
        return [float(value) for value in lines[0].split(":", 1)[1].split()]
    except ValueError:
        raise DeckError(f"unparsed list line: {lines[0]!r}")


def run_bench(bench, network, params, folder):
    return figures_of(run_log(bench, network, params, folder))


def run_log(bench, network, params, folder):
    deck = stand_in_deck(bench, network, params, folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed on {bench}:\n{log[-2000:]}")
    figures_of(result.stdout)
    return result.stdout
