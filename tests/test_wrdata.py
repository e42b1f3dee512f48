import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata

AC = ["frequency", "vm(out)", "vm(in)"]


def test_reads_ngspice_output(cases):
    data = wrdata.read(cases / "rc_highpass.txt", AC)

    assert list(data) == AC
    assert len(data["frequency"]) == 61
    assert data["frequency"][0] == 1.0
    assert data["frequency"][-1] == 1e6
    assert np.all(data["vm(in)"] == 1.0)
    assert data["vm(out)"][0] == pytest.approx(6.28306129e-03)


def test_error_is_exported():
    assert wrdata.MeasureError is MeasureError


@pytest.mark.parametrize("name, match", [
    ("mislabel_names.txt", r"header names .*vm\(ref\).*expected"),
    ("mislabel_order.txt", r"header names .*vm\(in\).*vm\(out\).*expected"),
    ("no_header.txt", "no header line"),
    ("empty.txt", "empty file"),
    ("missing.txt", "cannot read"),
    ("garbled_text.txt", r":3: not a number: 'timestep'"),
    ("garbled_short.txt", r":3: 2 values, expected 3"),
    ("nan_value.txt", r":3: non-finite value"),
    ("one_row.txt", "1 data rows"),
    ("scale_backwards.txt", r":4: frequency not strictly increasing"),
])
def test_bad_files_raise(cases, name, match):
    with pytest.raises(MeasureError, match=match):
        wrdata.read(cases / name, AC)


def test_blank_file_is_empty(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n  \n")

    with pytest.raises(MeasureError, match="empty file"):
        wrdata.read(path, AC)


def test_fewer_columns_requested_raises(cases):
    with pytest.raises(MeasureError, match="header names"):
        wrdata.read(cases / "rc_highpass.txt", ["frequency", "vm(out)"])


def test_repeated_scale_raises(write_wrdata):
    path = write_wrdata("repeat.txt", {
        "time": [0.0, 1e-6, 1e-6, 2e-6],
        "v(out)": [0.0, 0.1, 0.2, 0.3],
    })

    with pytest.raises(MeasureError, match=r":4: time not strictly"):
        wrdata.read(path, ["time", "v(out)"])
