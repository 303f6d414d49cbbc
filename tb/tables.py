# ---------------------------------------------------------------------------
# tables.py: band tables of the ring, f(code, vctrl)
# ---------------------------------------------------------------------------
import csv
import pathlib
import re

import numpy as np

FOLDER = pathlib.Path(__file__).resolve().parent / "tables"
CODES = 32
COLUMN = re.compile(r"^f_ghz_at_([0-9.]+)vdd$")


class TableError(ValueError):
    pass


class BandTable:
    """Frequency of each band against vctrl (fraction of vdd), linear between the measured taps."""

    def __init__(self, taps, hz, source=""):
        taps = np.asarray(taps, dtype=float)
        hz = np.asarray(hz, dtype=float)
        if taps.ndim != 1 or taps.size < 2 or np.any(np.diff(taps) <= 0):
            raise TableError("taps must rise, two or more")
        if hz.shape != (CODES, taps.size):
            raise TableError(f"table must hold {CODES} bands at {taps.size} taps")
        if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
            raise TableError("table holds a non-positive or non-finite frequency")
        self.taps = taps
        self.hz = hz
        self.source = source

    @classmethod
    def read(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise TableError(f"no band table {path}")
        lines = path.read_text().splitlines()
        if not lines or not lines[0].startswith("# made by"):
            raise TableError(f"{path.name}: first line must say what made it")
        rows = list(csv.reader(lines[1:]))
        if not rows:
            raise TableError(f"{path.name}: no header")
        header, body = rows[0], rows[1:]
        matches = [COLUMN.match(name) for name in header[1:]]
        if header[0] != "code" or not all(matches):
            raise TableError(f"{path.name}: garbled header {header}")
        taps = [float(match.group(1)) for match in matches]
        try:
            table = {int(row[0]): [float(value) * 1e9 for value in row[1:]] for row in body if row}
        except (ValueError, IndexError) as error:
            raise TableError(f"{path.name}: garbled row: {error}") from None
        if sorted(table) != list(range(CODES)) or any(len(row) != len(taps) for row in table.values()):
            raise TableError(f"{path.name}: needs every band 0 to {CODES - 1} at every tap")
        return cls(taps, [table[code] for code in range(CODES)], source=lines[0][2:])

    def freq(self, code, tap):
        """Frequency in Hz of band code at vctrl = tap * vdd, held at the end taps beyond them."""
        if not 0 <= code < CODES:
            raise TableError(f"no band {code}")
        return float(np.interp(tap, self.taps, self.hz[code]))

    def slope(self, code, low=0.35, high=0.65):
        """Mean tuning slope over the trim taps, Hz per fraction of vdd."""
        return (self.freq(code, high) - self.freq(code, low)) / (high - low)

    def scaled(self, factor):
        """Every band moved by one factor, as a shift of process or temperature would."""
        return BandTable(self.taps, self.hz * factor, f"{self.source}, times {factor:g}")

    def with_point(self, code, tap, hz):
        """One band's frequency at one of the table's taps replaced, the rest kept."""
        column = np.flatnonzero(np.isclose(self.taps, tap))
        if column.size != 1 or not 0 <= code < CODES:
            raise TableError(f"no band {code} at a tap {tap} of the table")
        changed = self.hz.copy()
        changed[code, column[0]] = hz
        return BandTable(self.taps, changed, f"{self.source}, band {code} at {hz / 1e9:g} GHz at {tap:g} vdd")

    def with_gain(self, factor, centre=0.5):
        """Tuning gain times factor, each band pivoting about its frequency at centre."""
        middle = np.array([[self.freq(code, centre)] for code in range(CODES)])
        return BandTable(self.taps, middle + factor * (self.hz - middle), f"{self.source}, gain times {factor:g}")


def corner_table(corner):
    return BandTable.read(FOLDER / f"bands_{corner}.csv")
