import re
from pathlib import Path

from latrel.spice import run

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def stand_in_cells(ideal, folder, cells=None, every=False, **params):
    """The ideal stand-in cells written into folder, each keyword replacing the first name=value in them
    (every one with every=True). A name that is not there raises, so a test can't pass on a value it
    never set."""
    text = Path(ideal).read_text() if cells is None else cells
    for name, value in params.items():
        pattern = re.compile(rf"\b{name}=\S+")
        if not pattern.search(text):
            raise KeyError(name)
        text = pattern.sub(f"{name}={value}", text, count=0 if every else 1)
    path = folder / Path(ideal).name
    path.write_text(text)
    return path


def stand_in_deck(bench, ideal, folder, vdd=1.8, cells=None, every=False, edits=None, **params):
    """A committed bench deck with ideal stand-in cells in place of the real ones, as signoff assembles it.

    The keywords set the stand-ins' parameters as stand_in_cells does. edits maps whole lines of the
    deck to their replacements, and a line that is not there raises too.
    """
    stand_in_cells(ideal, folder, cells=cells, every=every, **params)
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    for old, new in (edits or {}).items():
        if old not in lines:
            raise KeyError(old)
        lines = [new if line == old else line for line in lines]
    deck = [lines[0], f".param vdd={vdd}", f".include {Path(ideal).name}"] + lines[1:]
    path = folder / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def stand_in_figures(bench, ideal, folder, **options):
    log = run(stand_in_deck(bench, ideal, folder, **options), folder)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def without_cell(text, cell):
    """Stand-in cells with one subcircuit taken out, as a missing cell file would leave them."""
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start) + len(".ends")
    return text[:start] + text[end:]
