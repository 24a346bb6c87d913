import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))


def raw_bytes(plots, binary=True) -> bytes:
    """An ngspice raw file of plots given as (plotname, {name: array}), scale first."""
    chunks = []
    for plotname, vectors in plots:
        names = list(vectors)
        columns = [np.asarray(vectors[name]) for name in names]
        is_complex = any(np.iscomplexobj(column) for column in columns)
        points = len(columns[0])
        lines = [
            "Title: * synthetic",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        lines.append("Binary:" if binary else "Values:")
        chunks.append(("\n".join(lines) + "\n").encode())

        table = np.column_stack(columns).astype(complex if is_complex else float)
        if binary:
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            chunks.append(table.astype("<f8").tobytes())
            continue
        text = []
        for index, row in enumerate(table):
            if is_complex:
                cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
            else:
                cells = [f"{value:.15e}" for value in row]
            text.append(f" {index}\t" + "\n\t".join(cells) + "\n")
        chunks.append(("".join(text) + "\n").encode())
    return b"".join(chunks)


@pytest.fixture
def write_raw():
    def write(path, plots, binary=True):
        Path(path).write_bytes(raw_bytes(plots, binary))
        return Path(path)
    return write
