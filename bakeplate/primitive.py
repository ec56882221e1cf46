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


# ring supply of a cell without a BULK port
SUPPLY = {"p": "VSS", "n": "VDD"}


@dataclass
class Primitive:
    name: str
    canvas: object
    spice: str
    ports: list
    devices: int
    sensitive: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def __post_init__(self):
        for ring in self.rings:
            if ring.net is None:
                ring.net = "BULK" if "BULK" in self.ports else SUPPLY[ring.kind]
            if ring.net not in self.ports:
                raise ValueError(f"{self.name}: ring supply {ring.net} is not a port")
            if ring.net in self.sensitive:
                raise ValueError(f"{self.name}: ring supply {ring.net} is a sensitive net")
        self.supplies()

    def supplies(self):
        """Supply net of each ring kind, as the ring check reads it: {"p": "VSS"}."""
        found = {}
        for ring in self.rings:
            if found.setdefault(ring.kind, ring.net) != ring.net:
                raise ValueError(f"{self.name}: {ring.kind} rings on both "
                                 f"{found[ring.kind]} and {ring.net}")
        return found

    def write(self, build="build"):
        gds = Path(build) / "gds" / f"{self.name}.gds"
        spice = Path(build) / "spice" / f"{self.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        self.canvas.write(gds)
        spice.write_text(self.spice)
        return gds, spice
