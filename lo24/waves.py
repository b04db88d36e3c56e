# ------------------------------------------------------------------------------
# waves.py  Reader for ngspice wrdata waveform files
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waves:
    """Time and the named vectors of one wrdata file."""

    def __init__(self, path, time, vectors):
        self.path = path
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise WaveformError(f"{self.path}: no vector {name} (has {', '.join(self.vectors) or 'none'})")
        return self.vectors[key]

    def diff(self, plus, minus):
        return self[plus] - self[minus]


def read_wrdata(path, names=None):
    """Read a file written by wrdata, with or without wr_singlescale and wr_vecnames.

    names gives the vectors in order where the file has no header line.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    header = None
    if not _numeric(lines[0]):
        header = [word.lower() for word in lines.pop(0)]
    if not lines:
        raise WaveformError(f"{path}: waveform file has a header and no samples")

    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, start=2 if header else 1):
        if len(words) != width or not _numeric(words):
            raise WaveformError(f"{path}: line {number} is garbled: {' '.join(words)[:80]}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: waveform holds a value that is not finite")

    columns = header or ["time"] + [None] * (width - 1)
    if len(columns) != width:
        raise WaveformError(f"{path}: header names {len(columns)} columns, samples have {width}")

    # Without wr_singlescale every vector brings its own copy of the scale.
    paired = width % 2 == 0 and width >= 2 and all(
        np.array_equal(data[:, 0], data[:, index]) for index in range(0, width, 2))
    if header is None and paired and names is not None and len(names) == width // 2:
        value_columns = list(range(1, width, 2))
    elif header is not None and paired and all(columns[index] == columns[0] for index in range(0, width, 2)):
        value_columns = list(range(1, width, 2))
    else:
        value_columns = list(range(1, width))

    labels = [columns[index] for index in value_columns]
    if names is not None:
        if len(names) != len(value_columns):
            raise WaveformError(f"{path}: expected {len(names)} vectors, found {len(value_columns)}")
        labels = [name.lower() for name in names]
    if any(label is None for label in labels):
        raise WaveformError(f"{path}: vectors have no names; write them with wr_vecnames or pass names")

    time = data[:, 0]
    if len(time) < 3:
        raise WaveformError(f"{path}: only {len(time)} samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return Waves(path, time, {label: data[:, index] for label, index in zip(labels, value_columns)})


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True
