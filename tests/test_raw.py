import shutil
import subprocess

import numpy as np
import pytest

from iptherm.raw import RawError, read_raw

NAMES = ("time", "V(A)", "I(Vdd)")
ROWS = [[0.0, 0.0, -1e-6], [1e-10, 0.6, -2.5e-5], [2e-10, 1.2, -3e-6], [3e-10, 1.2, -1e-6]]


def header(names=NAMES, points=len(ROWS), count=None, flags="real"):
    count = len(names) if count is None else count
    lines = ["Title: * iptherm test", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    kinds = {"t": "time", "v": "voltage", "i": "current", "f": "frequency"}
    lines += [f"\t{k}\t{name}\t{kinds[name[0].lower()]}" for k, name in enumerate(names)]
    return ("\n".join(lines) + "\n").encode()


def write(path, head=None, rows=ROWS, marker=b"Binary:\n"):
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes((header() if head is None else head) + marker + body)
    return path


def test_read_back(tmp_path):
    wave = read_raw(write(tmp_path / "p0.raw"))
    assert list(wave) == ["time", "v(a)", "i(vdd)"]
    rows = np.array(ROWS)
    for column, name in enumerate(wave):
        assert wave[name].dtype == np.float64
        assert np.array_equal(wave[name], rows[:, column])


def test_truncated(tmp_path):
    path = write(tmp_path / "p0.raw")
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(RawError, match="bytes of data"):
        read_raw(path)


def test_extra_row(tmp_path):
    with pytest.raises(RawError, match="bytes of data"):
        read_raw(write(tmp_path / "p0.raw", rows=ROWS + [[4e-10, 1.2, -1e-6]]))


@pytest.mark.parametrize("head, marker, message", [
    (None, b"Values:\n", "no 'Binary:' section"),
    (header(count=4), b"Binary:\n", "3 variable names for 4 variables"),
    (header(count=2), b"Binary:\n", "3 variable names for 2 variables"),
    (header(points=5), b"Binary:\n", "bytes of data"),
    (header(points=3), b"Binary:\n", "bytes of data"),
    (header().replace(b"No. Points: 4\n", b""), b"Binary:\n", "point count"),
    (header().replace(b"No. Variables: 3", b"No. Variables: three"), b"Binary:\n", "variable or point count"),
    (header(flags="complex"), b"Binary:\n", "bytes of data"),
], ids=["no-binary", "count-high", "count-low", "points-high", "points-low", "no-points",
        "count-word", "complex-flag-real-body"])
def test_garbled_header(tmp_path, head, marker, message):
    with pytest.raises(RawError, match=message):
        read_raw(write(tmp_path / "p0.raw", head=head, marker=marker))


def test_variable_line_without_name(tmp_path):
    head = header().replace(b"\t2\tI(Vdd)\tcurrent", b"\t2")
    with pytest.raises(RawError):
        read_raw(write(tmp_path / "p0.raw", head=head))


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no raw file"):
        read_raw(tmp_path / "p0.raw")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(tmp_path, bad):
    rows = [list(row) for row in ROWS]
    rows[2][1] = bad
    with pytest.raises(RawError, match="nan or inf"):
        read_raw(write(tmp_path / "p0.raw", rows=rows))


def test_ngspice_raw(tmp_path, cases):
    shutil.copyfile(cases / "divider.sp", tmp_path / "divider.sp")
    run = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    wave = read_raw(tmp_path / "out.raw")
    assert sorted(wave) == ["v(1)", "v(2)"]
    assert wave["v(1)"].tolist() == pytest.approx([1.5], rel=1e-9, abs=0)
    assert wave["v(2)"].tolist() == pytest.approx([1.125], rel=1e-9, abs=0)


# COMPLEX PLOTS
def test_complex_read_back(tmp_path):
    rows = [[1e6 + 0j, 0.5 - 2j, -1e-9 + 3e-6j], [2e6 + 0j, 0.25 - 1j, -2e-9 + 6e-6j]]
    head = header(names=("frequency", "V(A)", "I(Vg)"), points=2, flags="complex")
    path = tmp_path / "p0.raw"
    path.write_bytes(head + b"Binary:\n" + np.asarray(rows, dtype="<c16").tobytes())
    wave = read_raw(path)
    assert wave["i(vg)"].dtype == np.complex128
    assert wave["v(a)"].tolist() == [0.5 - 2j, 0.25 - 1j]
    assert wave["i(vg)"].imag.tolist() == [3e-6, 6e-6]


def test_ngspice_ac_capacitor(tmp_path):
    # 1 pF at 1 MHz from a 1 V source: the source carries -j 2 pi f C
    (tmp_path / "cap.sp").write_text("* capacitor\nv1 1 0 dc 0 ac 1\nc1 1 0 1p\n.control\nset filetype=binary\n"
                                     "ac lin 1 1e6 1e6\nwrite out.raw i(v1)\nquit\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    wave = read_raw(tmp_path / "out.raw")
    current = complex(wave["i(v1)"][0])
    assert -current.imag / (2 * np.pi * 1e6) == pytest.approx(1e-12, rel=1e-6)
    assert abs(current.real) < 1e-9 * abs(current.imag)
