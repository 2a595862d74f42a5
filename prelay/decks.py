# ------------------------------------------------------------------
# decks.py  deck templates, parts and session text
# ------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ngspice's set refuses a list of 1,000 words or more ("set: too many
# args"), so a session's point lists are set again for each block. Each
# word is quoted, because set keeps an unquoted number to six digits.
BLOCK_POINTS = 400

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def number(value):
    return f"{value:.9g}"


def render(template, **values):
    return _environment.get_template(template).render(**values)


# ---- parts of a session -----------------------------------------------

@dataclass
class Part:
    """Points of one cell and template at one corner. Parts of one template
    whose circuit values are equal run in one ngspice session, which loads
    the models once and loops over the points of every part.

    columns maps a list name of the template to one string a point; the
    session adds the vdds and temps lists from each part's corner."""
    name: str
    template: str
    circuit: dict
    corner: object
    points: list
    columns: dict
    measures: tuple
    weight: int = 1          # runs of one point, for splitting sessions

    def key(self):
        return self.template, json.dumps(self.circuit, sort_keys=True, default=str)


def session_text(template, title, circuit, columns, measures):
    """Deck of one session: the circuit once, then its points in blocks of
    at most BLOCK_POINTS, each block setting its own slice of every list."""
    count = len(columns["vdds"])
    blocks = []
    for first in range(0, count, BLOCK_POINTS):
        last = min(first + BLOCK_POINTS, count)
        blocks.append({"first": first, "indices": range(first, last),
                       "columns": {name: [f'"{value}"' for value in values[first:last]]
                                   for name, values in columns.items()}})
    return render(template, title=title, blocks=blocks, measures=measures, **circuit)
