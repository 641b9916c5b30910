import numpy as np
import skrf


class TwoPortError(ValueError):
    pass


def _as_matrices(matrix, name):
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.ndim == 2:
        matrix = matrix[np.newaxis]
    if matrix.ndim != 3 or matrix.shape[1:] != (2, 2):
        raise TwoPortError(f"{name} has shape {matrix.shape}, not (points, 2, 2)")
    if len(matrix) == 0:
        raise TwoPortError(f"{name} holds no points")
    if not np.all(np.isfinite(matrix)):
        raise TwoPortError(f"{name} holds NaN or infinite values")
    return matrix


def z_matrix(z11, z12, z21, z22):
    columns = [np.atleast_1d(np.asarray(term, dtype=complex)) for term in (z11, z12, z21, z22)]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise TwoPortError("Z terms differ in length")
    z = np.empty((points, 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1] = columns
    return z


def z_to_s(z, port_impedances=(50.0, 50.0)):
    z = _as_matrices(z, "Z")
    reference = np.asarray(port_impedances, dtype=float)
    if reference.shape != (2,) or np.any(reference <= 0):
        raise TwoPortError(f"port impedances {port_impedances} are not two positive values")
    return skrf.network.z2s(z, reference)


def delta(s):
    s = _as_matrices(s, "S")
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    s = _as_matrices(s, "S")
    transfer = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(transfer == 0):
        raise TwoPortError("S12 S21 is zero, so K is undefined")
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    return numerator / (2 * transfer)
