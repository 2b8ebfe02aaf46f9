from dataclasses import dataclass
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    scale: np.ndarray
    names: tuple     # vector names from a wr_vecnames header, else "1", "2", ...
    columns: tuple

    def column(self, key=0):
        if isinstance(key, int):
            if not -len(self.columns) <= key < len(self.columns):
                raise DataError(f"{self.path}: has {len(self.columns)} vector(s), no vector {key}")
            return self.columns[key]
        lowered = [name.lower() for name in self.names]
        if key.lower() not in lowered:
            raise DataError(f"{self.path}: no vector {key!r} among {', '.join(self.names)}")
        return self.columns[lowered.index(key.lower())]


def read_table(path, strict=True):
    """Read a file that ngspice's wrdata wrote.

    wrdata writes the scale and then the value of each vector on every row, and repeats the scale
    before each vector unless wr_singlescale is set. With wr_vecnames the first row holds the names.
    Both layouts are accepted. A strict read wants a strictly increasing scale. Otherwise repeated
    scale values are merged, keeping the last row, because a transient can place two time points
    closer than the printed digits resolve.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None

    # ROWS
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    header = None
    if rows and not any(_is_number(word) for word in rows[0][1]):
        header = rows.pop(0)[1]
    if not rows:
        raise DataError(f"{path}: empty, no data rows")
    width = len(header) if header else len(rows[0][1])
    for number, words in rows:
        if len(words) != width:
            raise DataError(f"{path}:{number}: {len(words)} columns where {width} are expected")
    words = [word for _, line in rows for word in line]
    try:
        if any("_" in word for word in words):
            raise ValueError
        data = np.array(words, dtype=float).reshape(len(rows), width)
    except ValueError:
        number, line = next((number, line) for number, line in rows if not all(map(_is_number, line)))
        raise DataError(f"{path}:{number}: non-numeric value in {' '.join(line)[:60]!r}") from None
    lines = [number for number, _ in rows]
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise DataError(f"{path}:{lines[int(np.argmax(bad))]}: NaN or infinite value")
    if width < 2:
        raise DataError(f"{path}: one column, where the scale and at least one vector are expected")

    # LAYOUT
    if header:
        paired = width % 2 == 0 and all(header[i].lower() == header[0].lower() for i in range(2, width, 2))
    else:
        paired = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, i]) for i in range(2, width, 2))
    if paired:
        for i in range(2, width, 2):
            if not np.array_equal(data[:, 0], data[:, i]):
                raise DataError(f"{path}: the scale of vector {i // 2 + 1} differs from the first")
        picked = list(range(1, width, 2))
    else:
        picked = list(range(1, width))
    names = tuple(header[i] for i in picked) if header else tuple(str(n + 1) for n in range(len(picked)))

    # SCALE
    scale = data[:, 0]
    steps = np.diff(scale)
    falling = steps <= 0 if strict else steps < 0
    if falling.any():
        at = int(np.argmax(falling)) + 1
        raise DataError(f"{path}:{lines[at]}: the scale does not increase ({scale[at - 1]:.9g} then {scale[at]:.9g})")
    keep = np.append(steps > 0, True)
    return Table(path, scale[keep], names, tuple(data[keep, i] for i in picked))


def _is_number(word):
    if "_" in word:
        return False
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Read a binary raw file of real vectors that ngspice's write command wrote.

    A long transient is written this way because its text would run to hundreds of megabytes.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error})") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise DataError(f"{path}: not a binary raw file")
    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise DataError(f"{path}: the header is not text") from None

    # HEADER
    fields = {key.strip().lower(): value.strip() for key, _, value in (line.partition(":") for line in lines)}
    if fields.get("flags") != "real":
        raise DataError(f"{path}: holds {fields.get('flags', 'no flags')!r} data, where real vectors are expected")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        start = [line.strip() for line in lines].index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise DataError(f"{path}: the header does not give its variables and points") from None
    if count < 2 or points < 2:
        raise DataError(f"{path}: {count} variables and {points} points, where the scale, a vector and two "
                        "points are expected")

    # DATA
    size = 8 * count * points
    if len(body) < size:
        raise DataError(f"{path}: {len(body)} bytes of data where {size} are expected, so the run stopped early")
    values = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise DataError(f"{path}: NaN or infinite value")
    scale = values[:, 0]
    if (np.diff(scale) <= 0).any():
        raise DataError(f"{path}: the scale does not increase")
    return Table(path, scale, tuple(names[1:]), tuple(values[:, index] for index in range(1, count)))
