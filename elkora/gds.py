"""GDSII stream writer: boundaries and texts, one structure a cell, database unit 1 nm."""

import struct
from pathlib import Path

HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, TEXT, LAYER, DATATYPE, XY, ENDEL = 0x0800, 0x0C00, 0x0D02, 0x0E02, 0x1003, 0x1100
TEXTTYPE, PRESENTATION, STRING = 0x1602, 0x1701, 0x1906

ANGSTROM_PER_DBU = 10
STAMP = (2026, 1, 1, 0, 0, 0)


def real8(value):
    """GDSII excess-64, base-16 eight-byte real."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * (1 << 56)))
    if mantissa >= 1 << 56:
        mantissa >>= 4
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def record(kind, payload=b""):
    return struct.pack(">HH", len(payload) + 4, kind) + payload


def ascii(text):
    data = text.encode("ascii")
    return data + b"\0" if len(data) % 2 else data


def shorts(*values):
    return struct.pack(f">{len(values)}h", *values)


def longs(*values):
    return struct.pack(f">{len(values)}i", *values)


def dbu(angstrom):
    if angstrom % ANGSTROM_PER_DBU:
        raise ValueError(f"{angstrom} A is not a whole nanometre")
    return angstrom // ANGSTROM_PER_DBU


def boundary(number, datatype, rect):
    x0, y0, x1, y1 = (dbu(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1))
    return b"".join([
        record(BOUNDARY), record(LAYER, shorts(number)), record(DATATYPE, shorts(datatype)),
        record(XY, longs(x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)), record(ENDEL)])


def text(number, texttype, x, y, string):
    return b"".join([
        record(TEXT), record(LAYER, shorts(number)), record(TEXTTYPE, shorts(texttype)),
        record(PRESENTATION, shorts(0x5)), record(XY, longs(dbu(x), dbu(y))),
        record(STRING, ascii(string)), record(ENDEL)])


def structure(cell, tech):
    parts = [record(BGNSTR, shorts(*STAMP, *STAMP)), record(STRNAME, ascii(cell.name))]
    for shape in cell.shapes:
        if tech.layer(shape.layer).number is not None:
            parts.append(boundary(*tech.gds(shape.layer), shape.rect))
    parts.append(boundary(*tech.gds("PR"), cell.boundary))
    for pin in cell.pins + cell.labels:
        number, datatype = tech.gds(tech.layer(pin.layer).pin)
        parts.append(boundary(number, datatype, pin.rect))
        x, y = (pin.rect.x0 + pin.rect.x1) // 100 * 50, (pin.rect.y0 + pin.rect.y1) // 100 * 50
        parts.append(text(number, datatype, x, y, pin.name))
    parts.append(record(ENDSTR))
    return b"".join(parts)


def stream(cells, tech, library="elkora"):
    return b"".join([
        record(HEADER, shorts(600)), record(BGNLIB, shorts(*STAMP, *STAMP)), record(LIBNAME, ascii(library)),
        record(UNITS, real8(1e-3) + real8(1e-9)), *(structure(cell, tech) for cell in cells), record(ENDLIB)])


def write(path, cells, tech, library="elkora"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(stream(cells, tech, library))
    return path
