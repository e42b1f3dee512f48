import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from crossings import sampled_figure  # noqa: E402


def write_samples(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / "offset" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"other = 1\nva_mv = {value}\n")


def test_known_answer(tmp_path):
    # mean 2, sample sigma 1
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    assert sampled_figure(tmp_path, "offset", "tt", "va_mv", 3) == pytest.approx(5.0)


def test_negative_mean_counts_its_size(tmp_path):
    write_samples(tmp_path, [-1.0, -2.0, -3.0])
    assert sampled_figure(tmp_path, "offset", "tt", "va_mv", 3) == pytest.approx(5.0)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    assert sampled_figure(tmp_path, "offset", "tt", "va_mv", 3) is None


def test_garbled_log_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("va_mv = nothing\n")
    with pytest.raises(ValueError):
        sampled_figure(tmp_path, "offset", "tt", "va_mv", 3)
