"""Drift run tests"""

import pytest

from mautrim import drift
from mautrim.measure import MeasurementError

LOG = """code  +0 (TRIM5..0 000000): V(OUT) - V(VREF) +7.2188 mV
vos_untrimmed_uv = 721.883
code = {code}
vos_m40c_uv = -95.854
vos_27c_uv = -81.721
vos_85c_uv = -43.155
drift_uv_per_c = 0.6649
"""


def write_sample(folder, number, text):
    path = folder / "spec" / "drift" / f"tt_sample_{number}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_samples_are_read_with_their_code_and_offsets(tmp_path):
    print("two samples of a drift run")
    write_sample(tmp_path, 1, LOG.format(code=3))
    write_sample(tmp_path, 12, LOG.format(code=-8))
    samples = drift.read_samples(tmp_path)
    assert sorted(samples) == [1, 12]
    assert samples[12]["code"] == -8
    assert samples[1][-40] == pytest.approx(-95.854)
    assert samples[1][85] == pytest.approx(-43.155)


def test_side_slopes_of_known_offsets():
    slopes = drift.side_slopes({-40: -95.854, 27: -81.721, 85: -43.155})
    assert slopes[-40] == pytest.approx((-95.854 + 81.721) / -67)
    assert slopes[85] == pytest.approx((-43.155 + 81.721) / 58)


@pytest.mark.parametrize("text", [LOG.format(code=3).replace("vos_85c_uv = -43.155\n", ""),
                                  LOG.format(code="x"), ""])
def test_a_sample_without_its_figures_fails(tmp_path, text):
    write_sample(tmp_path, 1, text)
    with pytest.raises(MeasurementError):
        drift.read_samples(tmp_path)


def test_a_run_without_samples_fails(tmp_path):
    with pytest.raises(MeasurementError):
        drift.read_samples(tmp_path)
