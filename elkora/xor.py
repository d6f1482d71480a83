"""XOR of the GDS that Magic writes from a committed .mag against the core's own GDS."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 120


class XorError(RuntimeError):
    pass


def magicrc():
    pdk_root, pdk = os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise XorError(f"no Magic start-up file {path}")
    return path


def magic_gds(mag, out):
    """Magic loads the .mag and writes GDS to out."""
    mag, out = Path(mag).resolve(), Path(out).resolve()
    if not mag.is_file():
        raise XorError(f"no layout {mag}")
    if shutil.which("magic") is None:
        raise XorError("magic is not on PATH")
    out.unlink(missing_ok=True)
    script = f"addpath {mag.parent}\nload {mag.stem}\ngds write {out}\nquit -noprompt\n"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "write.tcl").write_text(script)
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "write.tcl"],
                                  cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise XorError(f"Magic wrote no GDS for {mag} within {TIMEOUT} s") from None
    if not out.is_file():
        said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise XorError(f"Magic wrote no GDS for {mag} (exit {done.returncode})" + (f": {said[-1]}" if said else ""))
    return out


def read(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise XorError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise XorError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def shapes(layout, top, number, datatype):
    """Polygons, boxes and paths of one layer; labels are text and take no area."""
    import klayout.db as db

    found = top.begin_shapes_rec(layout.layer(number, datatype))
    found.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    return found


def differences(first, second):
    """{(layer, datatype): XOR area in um2} over every layer either file holds; empty when the two agree."""
    import klayout.db as db

    (layout_a, top_a), (layout_b, top_b) = read(first), read(second)
    if layout_a.dbu != layout_b.dbu:
        raise XorError(f"database units differ: {layout_a.dbu} and {layout_b.dbu}")
    layers = {(info.layer, info.datatype) for layout in (layout_a, layout_b) for info in layout.layer_infos()}
    found = {}
    for number, datatype in sorted(layers):
        regions = [db.Region(shapes(layout, top, number, datatype)) for layout, top in ((layout_a, top_a), (layout_b, top_b))]
        left = regions[0] ^ regions[1]
        if not left.is_empty():
            found[number, datatype] = left.area() * layout_a.dbu ** 2
    return found


def check(names, root=ROOT):
    """Every named cell's committed .mag through Magic against build/gds; a line per difference."""
    lines = []
    with tempfile.TemporaryDirectory() as folder:
        for name in names:
            written = magic_gds(root / "views" / "mag" / f"{name}.mag", Path(folder) / f"{name}.gds")
            for (number, datatype), area in differences(root / "build" / "gds" / f"{name}.gds", written).items():
                lines.append(f"{name}: {number}/{datatype} differs by {area:.4f} um2")
    return lines


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or sorted(path.stem for path in (ROOT / "views" / "mag").glob("*.mag"))
    try:
        lines = check(names)
    except XorError as error:
        print(f"xor: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines) or f"xor: {len(names)} cells, every layer equal")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
