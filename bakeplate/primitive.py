"""What every primitive returns: its layout, its netlist and a record of its nets."""

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader([ROOT / "bakeplate" / "templates", ROOT / "benches"]),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template, **values):
    """Fill a netlist template (bakeplate/templates) or a bench template (benches)."""
    return TEMPLATES.get_template(template).render(**values)


@dataclass
class Primitive:
    name: str
    canvas: object
    spice: str
    ports: list
    devices: int
    sensitive: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def write(self, build="build"):
        gds = Path(build) / "gds" / f"{self.name}.gds"
        spice = Path(build) / "spice" / f"{self.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        self.canvas.write(gds)
        spice.write_text(self.spice)
        return gds, spice
