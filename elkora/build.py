"""Builds every cell's views: GDS under build/gds, and .mag, LEF and CDL under build/views.

The committed views/ are copies of build/views made by `make views`; signoff's rebuilt check compares the two.
"""

import argparse
import importlib.util
import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

from . import gds, lef, mag
from . import template as templates
from . import tech as techfile
from .netlist import NetlistError, read_schematic, render

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "elkora__"
MAGIC_LAYERS = {"M1": "locali", "M2": "metal1", "M3": "metal2", "PW": "pwell", "NW": "nwell"}


class BuildError(ValueError):
    pass


def generator(name, root=ROOT):
    path = root / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"elkora_cells.{name}", path)
    if spec is None or not path.exists():
        raise FileNotFoundError(f"no generator {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build


def cell_names(root=ROOT):
    return sorted(path.name for path in (root / "cells").iterdir() if (path / f"{path.name}.py").exists())


def ordered_ports(cell, ports):
    """The cell's pins in the schematic's port order, for Magic's port numbers."""
    by_name = {pin.name: pin for pin in cell.pins}
    missing = [port for port in ports if port not in by_name]
    extra = [name for name in by_name if name not in ports]
    if missing or extra:
        raise ValueError(f"{cell.name}: layout pins and schematic ports differ (missing {missing}, extra {extra})")
    return [(pin.name, MAGIC_LAYERS[pin.layer], pin.rect, pin.direction, pin.use) for pin in map(by_name.get, ports)]


def build_cell(name, tech, template, views, root=ROOT, gds_folder=None):
    cell = generator(name, root)(tech, template)
    schematic = read_schematic(root / "cells" / name / f"{name}.sp", tech)
    if schematic.name != cell.name:
        raise ValueError(f"cells/{name}: the schematic is {schematic.name}, the layout {cell.name}")
    schematic.source = f"cells/{name}/{name}.sp"
    gds.write((gds_folder or root / "build" / "gds") / f"{cell.name}.gds", [cell], tech)
    labels = [(label.name, MAGIC_LAYERS[label.layer], label.rect) for label in cell.labels]
    mag.write(views / "mag" / f"{cell.name}.mag", cell, ordered_ports(cell, schematic.ports), labels)
    lef.write_cell(views / "lef" / f"{cell.name}.lef", cell, tech, template.site_name)
    (views / "cdl").mkdir(parents=True, exist_ok=True)
    (views / "cdl" / f"{cell.name}.cdl").write_text(render(schematic, tech))
    return cell


@contextmanager
def staged(folder):
    """A fresh folder beside folder. Its files replace folder's own when the block ends without an error, and
    are dropped when it fails, so folder is never left half built."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
    try:
        yield staging
        for path in sorted(staging.rglob("*")):
            if path.is_file():
                target = folder / path.relative_to(staging)
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(path, target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def build(names, tech, template, views, gds_folder):
    """Every named cell's views, moved into views and gds_folder only once the last one is built."""
    known = cell_names(ROOT)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BuildError(f"no cell {', '.join(unknown)} under {ROOT / 'cells'}")
    with staged(views) as views_staging, staged(gds_folder) as gds_staging:
        cells = [build_cell(name, tech, template, views_staging, ROOT, gds_staging) for name in names]
        (views_staging / "lef").mkdir(parents=True, exist_ok=True)
        (views_staging / "lef" / "elkora_hv.tlef").write_text(lef.tech_lef(tech, template))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.build")
    parser.add_argument("cells", nargs="*", help="cell folders under cells/ (default: every one)")
    parser.add_argument("--views", type=Path, default=ROOT / "build" / "views", help="where the views go")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="where the GDS goes")
    parser.add_argument("--tech", type=Path, help="the technology file (default: tech/sky130A.json)")
    parser.add_argument("--template", type=Path, help="the row template (default: template/elkora_hv.toml)")
    args = parser.parse_args(argv)

    # Generators report a layout they cannot draw as a ValueError, as do the geometry, template and LEF code.
    try:
        tech, template = techfile.load(args.tech), templates.load(args.template)
        techfile.require(args.tech, args.template)
        cells = build(args.cells or cell_names(ROOT), tech, template, args.views, args.gds)
    except (BuildError, techfile.TechError, NetlistError, ValueError, OSError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(f"{cell.name}: {len(cell.shapes)} shapes, {cell.width / 10000:.2f} x {cell.height / 10000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
