import math
import os
import tomllib
from typing import NamedTuple

from csa.measure import MeasurementError


class Row(NamedTuple):
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = None
    statistic: str = None
    unit: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        bounds = []
        if self.low is not None:
            bounds.append(f">= {self.low:g}")
        if self.high is not None:
            bounds.append(f"<= {self.high:g}")
        return " ".join(bounds) + (f" {self.unit}" if self.unit else "")

    def holds(self, lowest, highest):
        """True when every value from lowest to highest lies within the row; nan never does."""
        if math.isnan(lowest) or math.isnan(highest):
            return False
        return (self.low is None or lowest >= self.low) and (self.high is None or highest <= self.high)


def read_configuration(path, root="."):
    """Tables of a sign-off configuration and the files it includes, lists of tables added up."""
    merged = {}
    pending = [path]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            raise MeasurementError(f"{name} is included twice")
        seen.add(name)
        try:
            with open(os.path.join(root, name), "rb") as stream:
                table = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read configuration {name}: {error}") from None
        included = table.pop("include", [])
        pending += [included] if isinstance(included, str) else list(included)
        for key, value in table.items():
            if isinstance(value, list) and value and isinstance(value[0], dict):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value
    return merged


def read_rows(path, root="."):
    rows = []
    for spec in read_configuration(path, root).get("spec", []):
        if "figure" not in spec or "name" not in spec:
            raise MeasurementError(f"{path}: a [[spec]] row lacks its name or figure")
        if "min" not in spec and "max" not in spec:
            continue
        corners = spec.get("corners")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("stretch", False),
                        tuple(corners) if corners else None, spec.get("statistic"), spec.get("unit", "")))
    if not rows:
        raise MeasurementError(f"{path} and its includes hold no row")
    return rows


def extracted_cells(path, root="."):
    """Cells that the configuration simulates from a layout or a netlist of its own rather than the schematic."""
    configuration = read_configuration(path, root)
    keys = ("layout", "netlist", "parasitics", "extracted")
    library = configuration.get("library", {})
    cells = set(library.get("cells", [])) if any(library.get(key) for key in keys) else set()
    for cell in configuration.get("cell", []):
        if any(cell.get(key) for key in keys):
            cells.add(cell.get("name", "?"))
    return sorted(cells)
