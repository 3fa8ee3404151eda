# ngspice reader tests

from pathlib import Path

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.spicedata import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def corrupt(tmp_path, name, edit):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_dc_pairs():
    data = read_wrdata(CASES / "divider_dc.txt", ["v(in)", "v(out)", "i(v1)"], scale="vin")
    print(f"dc sweep: {len(data['vin'])} points, out/in = {data['v(out)'][-1] / data['v(in)'][-1]:.4f}")
    assert list(data) == ["vin", "v(in)", "v(out)", "i(v1)"]
    np.testing.assert_allclose(data["vin"], [0, 0.5, 1.0, 1.5, 2.0], atol=1e-12)
    np.testing.assert_allclose(data["v(out)"], 0.75 * data["vin"], atol=1e-9)
    np.testing.assert_allclose(data["i(v1)"], -data["vin"] / 4e3, atol=1e-12)


def test_tran_pairs_and_single_scale_agree():
    paired = read_wrdata(CASES / "divider_tran.txt", ["v(in)", "v(out)"], scale="time")
    single = read_wrdata(CASES / "divider_single.txt", ["v(in)", "v(out)"], scale="time")
    settled = np.interp(25e-9, paired["time"], paired["v(out)"])
    print(f"tran: {len(paired['time'])} points, out settles at {settled:.6f} V")
    assert settled == pytest.approx(1.5, abs=1e-6)
    for name in paired:
        np.testing.assert_array_equal(paired[name], single[name])


def test_figures():
    figures = read_figures(CASES / "divider.log", ["vout_mid", "ratio", "vout_top"])
    print(f"figures: {figures}")
    assert figures == {"vout_mid": 0.75, "ratio": 0.75, "vout_top": 1.5}


def test_missing_files(tmp_path):
    print("missing and empty files")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "absent.log", ["vtrip"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n \n")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(empty, ["v(out)"])
    with pytest.raises(MeasurementError, match="empty"):
        read_figures(empty, ["vtrip"])


BAD_ROWS = {
    "short row": (lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:], "columns"),
    "garbled token": (lambda lines: lines[:1] + [lines[1].replace("3.75000000e-01", "3.75O00000e-01")] + lines[2:],
                      "not a number"),
    "NaN": (lambda lines: lines[:1] + [lines[1].replace("3.75000000e-01", "nan")] + lines[2:], "nan"),
    "shifted scale": (lambda lines: lines[:1] + [lines[1].replace("5.00000000e-01 -1.25", "5.00000001e-01 -1.25")]
                      + lines[2:], "scale column"),
    "blank line inside": (lambda lines: lines[:2] + [""] + lines[2:], "columns"),
}


@pytest.mark.parametrize("label", BAD_ROWS)
def test_bad_wrdata(tmp_path, label):
    print(f"wrdata with {label}")
    edit, message = BAD_ROWS[label]
    path = corrupt(tmp_path, "divider_dc.txt", edit)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, ["v(in)", "v(out)", "i(v1)"])


def test_wrong_vector_count_or_header(tmp_path):
    print("vector list that does not fit the file")
    with pytest.raises(MeasurementError, match="do not fit"):
        read_wrdata(CASES / "divider_dc.txt", ["v(in)", "v(out)"])
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(CASES / "divider_single.txt", ["v(out)", "v(in)"])
    header_only = corrupt(tmp_path, "divider_single.txt", lambda lines: lines[:1])
    with pytest.raises(MeasurementError, match="no data"):
        read_wrdata(header_only, ["v(in)", "v(out)"])


BAD_LOGS = {
    "missing name": ("vout_mid = 0.75\n", "no 'vtrip"),
    "text value": ("vtrip = 0.75\nvout_mid = failed\n", "not a number"),
    "NaN value": ("vtrip = nan\nvout_mid = 0.75\n", "nan"),
    "two values": ("vtrip = 0.98\nvout_mid = 0.75\nvtrip = 0.99\n", "different values"),
}


@pytest.mark.parametrize("label", BAD_LOGS)
def test_bad_figures(tmp_path, label):
    print(f"log with {label}")
    text, message = BAD_LOGS[label]
    path = tmp_path / "bench.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_figures(path, ["vtrip", "vout_mid"])
