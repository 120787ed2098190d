import numpy as np
import pytest

from bench.twoport import full_span
from measure import MeasureError, SpiceDataError, read_s2p

SPAN = np.linspace(1e9, 8e9, 281)


def write_run(path, v1, v2, rows=None):
    lines = [" frequency v(rfin) v(rfin) v(rfout) v(rfout)"]
    for f, a, b in list(zip(SPAN, v1, v2))[:rows]:
        lines.append(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}")
    path.write_text("\n".join(lines) + "\n")


def matched_pad(folder, s21, rows=None):
    """A matched, reciprocal pad of gain s21, driven by 2 V behind 50 ohm from each side in turn."""
    ones = np.ones_like(SPAN)
    write_run(folder / "fwd_full.txt", ones, s21 * ones, rows)
    write_run(folder / "rev_full.txt", s21 * ones, ones)


def test_full_span_known_answer(tmp_path):
    matched_pad(tmp_path, 0.5)

    frequency, s = full_span(tmp_path)

    assert frequency == pytest.approx(SPAN)
    assert 20 * np.log10(abs(s[:, 1, 0])) == pytest.approx(np.full(281, -6.0206), abs=1e-4)
    assert abs(s[:, 0, 0]) == pytest.approx(np.zeros(281), abs=1e-12)
    assert read_s2p(tmp_path / "full.s2p").f == pytest.approx(SPAN)


def test_full_span_without_reverse_run_fails(tmp_path):
    matched_pad(tmp_path, 0.5)
    (tmp_path / "rev_full.txt").unlink()

    with pytest.raises(SpiceDataError, match="no such file"):
        full_span(tmp_path)


def test_full_span_of_unequal_runs_fails(tmp_path):
    matched_pad(tmp_path, 0.5, rows=280)

    with pytest.raises(MeasureError):
        full_span(tmp_path)
