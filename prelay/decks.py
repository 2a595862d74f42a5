# ------------------------------------------------------------------
# decks.py  Jinja2 rendering of ngspice deck templates
# ------------------------------------------------------------------
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def number(value):
    return f"{value:.9g}"


def render(template, **values):
    return _environment.get_template(template).render(**values)
