from pathlib import Path

import numpy as np
import skrf

from .errors import TouchstoneError

NETWORK_FIELDS = 9  # frequency and four complex S-parameters on one line
NOISE_FIELDS = 5  # frequency, NFmin, |Gopt|, angle of Gopt, Rn/R0


def write_s2p(path, network: skrf.Network) -> Path:
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file must end in .s2p")
    if network.nports != 2:
        raise TouchstoneError(f"{path}: network has {network.nports} ports, expected 2")
    if len(network.f) == 0 or not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: network is empty or has NaN or infinite S-parameters")
    z0 = np.asarray(network.z0)
    if not np.all(z0 == z0.flat[0]) or z0.flat[0].imag != 0:
        raise TouchstoneError(f"{path}: Touchstone 1 needs one real reference impedance")

    network.write_touchstone(filename=path.name, dir=path.parent, form="ri", skrf_comment=False)
    return path


def read_s2p(path) -> skrf.Network:
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")

    # Check the body before scikit-rf parses it, because scikit-rf returns zero points for
    # an empty body and reports a short line only as a failed numpy reshape.
    points = _count_points(path)
    try:
        network = skrf.Network(str(path))
    except Exception as reason:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({reason})") from reason

    if network.nports != 2 or len(network.f) != points:
        raise TouchstoneError(
            f"{path}: read {network.nports} ports and {len(network.f)} points, "
            f"expected 2 ports and {points} points"
        )
    return network


def _count_points(path):
    """Check the body of a Touchstone 1 two-port file line by line and count its points."""
    try:
        lines = path.read_text(encoding="ISO-8859-1").splitlines()
    except OSError as reason:
        raise TouchstoneError(f"{path}: cannot read ({reason})") from reason

    options = 0
    points = 0
    noise_section = False
    last_freq = None
    for number, line in enumerate(lines, 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("["):
            raise TouchstoneError(
                f"{path}, line {number}: Touchstone 2 keywords are not supported"
            )
        if content.startswith("#"):
            if points or options:
                raise TouchstoneError(
                    f"{path}, line {number}: option line must come once, before the data"
                )
            options += 1
            continue
        if not options:
            raise TouchstoneError(f"{path}, line {number}: data before the option line (# ...)")

        try:
            values = [float(field) for field in content.split()]
        except ValueError:
            raise TouchstoneError(f"{path}, line {number}: non-numeric field") from None
        if not all(np.isfinite(values)):
            raise TouchstoneError(f"{path}, line {number}: NaN or infinite value")

        # noise parameters follow the S-parameters and restart the frequency count
        if last_freq is not None and values[0] <= last_freq:
            noise_section = True
        expected = NOISE_FIELDS if noise_section else NETWORK_FIELDS
        if len(values) != expected:
            raise TouchstoneError(
                f"{path}, line {number}: {len(values)} numbers where {expected} are expected, "
                "the file may be truncated"
            )
        points += not noise_section
        last_freq = values[0]

    if not options:
        raise TouchstoneError(f"{path}: no option line (# ...)")
    if not points:
        raise TouchstoneError(f"{path}: no data points")
    return points
