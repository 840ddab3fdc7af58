"""S-parameter reading, stability factors and mixed-mode conversion."""

import re
from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, WaveformError, read_table

MIXED_MODE = np.array(
    [
        [1.0, -1.0, 0.0, 0.0],
        [0.0, 0.0, 1.0, -1.0],
        [1.0, 1.0, 0.0, 0.0],
        [0.0, 0.0, 1.0, 1.0],
    ]
) / np.sqrt(2.0)

_PART = re.compile(r"^(real|imag)\((s_\d+_\d+)\)$")
_ENTRY = re.compile(r"^s_(\d+)_(\d+)$")


def _matrices(s, ports):
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (ports, ports) or s.ndim not in (2, 3):
        raise MeasureError(f"expected S of shape (n, {ports}, {ports}), got {s.shape}")
    return s


def stability_factors(s):
    """Rollett K and |Delta| of 2-port S-parameters of shape (n, 2, 2) or (2, 2).

    Delta = S11 S22 - S12 S21, and K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|).
    K > 1 together with |Delta| < 1 means unconditional stability.
    """
    s = _matrices(s, 2)
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


@dataclass(frozen=True)
class MixedMode:
    """Mixed-mode 2-port blocks, each of shape (n, 2, 2) or (2, 2).

    With single-ended ports of reference z0, sdd is referenced to 2 * z0 and
    scc to z0 / 2. sdc is the differential response to a common-mode drive,
    scd the common-mode response to a differential drive.
    """

    sdd: np.ndarray
    sdc: np.ndarray
    scd: np.ndarray
    scc: np.ndarray


def mixed_mode(s):
    """Mixed-mode blocks of a single-ended 4-port S, ports 1, 2 the input
    pair (p, n) and ports 3, 4 the output pair (p, n)."""
    s = _matrices(s, 4)
    mixed = MIXED_MODE @ s @ MIXED_MODE.T
    return MixedMode(
        sdd=mixed[..., :2, :2],
        sdc=mixed[..., :2, 2:],
        scd=mixed[..., 2:, :2],
        scc=mixed[..., 2:, 2:],
    )


def read_sparameters(path):
    """Read S-parameters written by wrdata after an ngspice sp analysis.

    Returns (frequency, s) with s of shape (n, ports, ports), s[:, i-1, j-1] = Sij.
    Columns are frequency, then for every entry either real(s_i_j) imag(s_i_j)
    or the pair s_i_j s_i_j (real then imaginary) that wrdata writes for a
    complex vector. Every entry of the square matrix must be present.
    """
    names, data = read_table(path)
    names = [name.lower() for name in names]
    if names[0] != "frequency":
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected 'frequency'")

    parts = {}
    for column, name in enumerate(names[1:], 1):
        part = None
        wrapped = _PART.match(name)
        if wrapped:
            part, name = wrapped.groups()
        match = _ENTRY.match(name)
        if match is None:
            raise WaveformError(f"{path}: column {name!r} is not an S-parameter entry")
        row, col = int(match.group(1)), int(match.group(2))
        entry = parts.setdefault((row, col), {})
        if part is None:
            part = "real" if "real" not in entry else "imag"
        if part in entry:
            raise WaveformError(f"{path}: s_{row}_{col} has more than one {part} part")
        entry[part] = data[:, column]

    ports = max(max(key) for key in parts) if parts else 0
    if ports == 0:
        raise WaveformError(f"{path}: no S-parameter columns")
    s = np.empty((data.shape[0], ports, ports), dtype=complex)
    for row in range(1, ports + 1):
        for col in range(1, ports + 1):
            entry = parts.get((row, col), {})
            if set(entry) != {"real", "imag"}:
                raise WaveformError(
                    f"{path}: s_{row}_{col} of a {ports}-port lacks its "
                    f"{' and '.join(sorted({'real', 'imag'} - set(entry)))} part"
                )
            s[:, row - 1, col - 1] = entry["real"] + 1j * entry["imag"]
    return data[:, 0], s
