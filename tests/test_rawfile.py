import numpy as np
import pytest

from ribar import rawfile


def binary_raw(names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}", "Variables:"]
    header += [f"\t{n}\t{name}\t{'time' if n == 0 else 'voltage'}" for n, name in enumerate(names)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_binary_plot_reads_by_name(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(binary_raw(["time", "v(out)", "i(vmeter)"], [[0, 1.0, -1e-3], [1e-9, 2.0, -2e-3]]))
    plot = rawfile.last(path)
    assert rawfile.vector(plot, "out") == pytest.approx([1.0, 2.0])
    assert rawfile.vector(plot, "v(out)") == pytest.approx([1.0, 2.0])
    assert rawfile.vector(plot, "I(vmeter)") == pytest.approx([-1e-3, -2e-3])
    with pytest.raises(rawfile.RawError):
        rawfile.vector(plot, "missing")


def test_two_plots_keep_their_order(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(binary_raw(["time", "a"], [[0, 1.0]]) + binary_raw(["time", "a"], [[0, 5.0], [1, 6.0]]))
    plots = rawfile.read(path)
    assert len(plots) == 2
    assert rawfile.vector(plots[-1], "a") == pytest.approx([5.0, 6.0])


def test_ascii_plot(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nPlotname: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t0.5\n 1\t1e-9\n\t0.25\n")
    assert rawfile.vector(rawfile.last(path), "a") == pytest.approx([0.5, 0.25])


def test_short_binary_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(binary_raw(["time", "a"], [[0, 1.0]], points=3))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_header_without_points_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_voltage_names_lose_their_wrapper(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(binary_raw(["time", "v(xdut.a)", "i(vmeter)"], [[0, 1.0, 2.0]]))
    plot = rawfile.last(path)
    assert set(plot) == {"time", "xdut.a", "i(vmeter)"}
