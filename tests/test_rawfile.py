# ---------------------------------------------------------------------------
# test_rawfile.py   Raw file reader on generated and ngspice files
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from veslo import MeasurementError
from veslo.rawfile import Plot, read_raw


def header_lines(path):
    lines = []
    for line in path.read_bytes().split(b"\n"):
        lines.append(line.decode())
        if line in (b"Binary:", b"Values:"):
            return lines
    raise AssertionError(f"{path} has no data section")


@pytest.fixture(scope="module")
def ngspice_run(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(cases / "rc.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


# ---------------------------------------------------------------------------
# Normal reading
# ---------------------------------------------------------------------------

def test_binary_case_reads_back_exactly(cases):
    plot = read_raw(cases / "sine.raw")
    expected = make_cases.sine_vectors()
    assert list(plot.vectors) == list(expected)
    for name, values in expected.items():
        assert np.array_equal(plot.vector(name), values)


def test_ascii_case_matches_binary(cases):
    binary = read_raw(cases / "sine.raw")
    ascii_plot = read_raw(cases / "sine_ascii.raw")
    assert list(ascii_plot.vectors) == list(binary.vectors)
    for name, values in binary.vectors.items():
        assert np.allclose(ascii_plot.vector(name), values, rtol=1e-14, atol=0)


def test_names_are_lower_case(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    make_cases.write_raw(tmp_path / "mixed.raw", {"time": time, "V(Xdut.Tank_P)": time * 2},
                         "mixed case")
    plot = read_raw(tmp_path / "mixed.raw")
    assert list(plot.vectors) == ["time", "v(xdut.tank_p)"]
    assert np.array_equal(plot.vector("V(XDUT.tank_p)"), time * 2)
    assert np.array_equal(plot.voltage("Xdut.Tank_P"), time * 2)


def test_ground_reads_as_zero(cases):
    plot = read_raw(cases / "sine.raw")
    assert np.array_equal(plot.voltage("0"), np.zeros_like(plot.time))
    assert np.array_equal(plot.voltage("GND"), np.zeros_like(plot.time))


def test_transient_plot_is_picked_from_several(cases, tmp_path):
    content = (cases / "sine.raw").read_bytes()
    operating_point = content.replace(b"Plotname: Transient Analysis",
                                      b"Plotname: Operating Point")
    (tmp_path / "two.raw").write_bytes(operating_point + content)
    plot = read_raw(tmp_path / "two.raw")
    assert np.array_equal(plot.time, read_raw(cases / "sine.raw").time)


# ---------------------------------------------------------------------------
# Against ngspice itself
# ---------------------------------------------------------------------------

def test_ngspice_binary_file(ngspice_run):
    plot = read_raw(ngspice_run / "rc.raw")
    assert list(plot.vectors) == ["time", "v(a)", "v(b)", "i(v1)"]
    time = plot.time
    assert time[-1] == pytest.approx(2e-9)
    assert np.allclose(plot.vector("v(a)"), np.sin(2 * np.pi * 1e9 * time), rtol=0, atol=1e-9)


def test_ngspice_source_current_is_negative_when_supplying(ngspice_run):
    plot = read_raw(ngspice_run / "rc.raw")
    resistor_current = (plot.vector("v(a)") - plot.vector("v(b)")) / 1e3
    assert np.abs(resistor_current).max() > 1e-4
    assert np.allclose(plot.vector("i(v1)"), -resistor_current, rtol=0, atol=1e-12)


def test_ngspice_ascii_file_matches_binary(ngspice_run):
    binary = read_raw(ngspice_run / "rc.raw")
    ascii_plot = read_raw(ngspice_run / "rc_ascii.raw")
    for name, values in binary.vectors.items():
        assert np.allclose(ascii_plot.vector(name), values, rtol=1e-14, atol=1e-30)


@pytest.mark.parametrize("case, ngspice_file", [("sine.raw", "rc.raw"),
                                                ("sine_ascii.raw", "rc_ascii.raw")])
def test_case_layout_matches_ngspice(cases, ngspice_run, case, ngspice_file):
    ours = header_lines(cases / case)
    theirs = header_lines(ngspice_run / ngspice_file)
    assert [line.split(":")[0] for line in ours if not line.startswith("\t")] == \
           [line.split(":")[0] for line in theirs if not line.startswith("\t")]
    variable = re.compile(r"\t\d+\t\S+\t(time|voltage|current)")
    assert all(variable.fullmatch(line) for line in ours + theirs if line.startswith("\t"))
    assert "Flags: real" in ours and "Flags: real" in theirs


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("case", ["sine.raw", "sine_ascii.raw"])
def test_truncated_file_fails(cases, tmp_path, case):
    content = (cases / case).read_bytes()
    (tmp_path / case).write_bytes(content[: len(content) * 2 // 3])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / case)


def test_file_cut_inside_header_fails(cases, tmp_path):
    content = (cases / "sine.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:150])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: ", b"No. Points: many "),
    (b"Flags: real", b"Flags: complex"),
    (b"\t1\tv(xdut.tank_p)", b"\t7\tv(xdut.tank_p)"),
    (b"Variables:\n", b""),
    (b"Title:", b"Title"),
])
def test_garbled_header_fails(cases, tmp_path, old, new):
    content = (cases / "sine.raw").read_bytes()
    assert old in content
    (tmp_path / "garbled.raw").write_bytes(content.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "garbled.raw")


def test_garbled_ascii_value_fails(cases, tmp_path):
    content = (cases / "sine_ascii.raw").read_bytes()
    lines = content.split(b"\n")
    lines[-40] = b"\t7.5e-01x"
    (tmp_path / "garbled.raw").write_bytes(b"\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        read_raw(tmp_path / "garbled.raw")


def test_random_bytes_fail(tmp_path):
    (tmp_path / "noise.raw").write_bytes(np.random.default_rng(7).bytes(4000))
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "noise.raw")


def test_two_transient_plots_fail(cases, tmp_path):
    content = (cases / "sine.raw").read_bytes()
    (tmp_path / "twice.raw").write_bytes(content + content)
    with pytest.raises(MeasurementError, match="2 transient plots"):
        read_raw(tmp_path / "twice.raw")


def test_missing_vector_fails(cases):
    plot = read_raw(cases / "sine.raw")
    with pytest.raises(MeasurementError, match="no vector"):
        plot.vector("v(xdut.tank_q)")
    with pytest.raises(MeasurementError, match="no vector"):
        plot.voltage("out_p")


def test_nan_data_fails(tmp_path):
    vectors = make_cases.sine_vectors()
    vectors["v(xdut.tank_n)"][100] = np.nan
    make_cases.write_raw(tmp_path / "nan.raw", vectors, "one NaN")
    plot = read_raw(tmp_path / "nan.raw")
    with pytest.raises(MeasurementError, match="non-finite"):
        plot.vector("v(xdut.tank_n)")


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError, match="time"):
        Plot({"time": np.array([0.0, 2e-12, 1e-12]), "v(a)": np.zeros(3)})
