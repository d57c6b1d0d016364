import numpy as np
import pytest

from esscat.rawfile import RawFileError, read_plot, read_raw

TRAN_NAMES = [("time", "time"), ("v(outp)", "voltage"), ("i(vdd)", "current")]
TRAN_ROWS = np.array([[0.0, 0.6, -1e-3],
                      [1e-9, 0.625, -1.5e-3],
                      [2.5e-9, 0.5875, -0.75e-3]])

AC_NAMES = [("frequency", "frequency"), ("v(outp)", "voltage")]
AC_ROWS = np.array([[1e6, 1000 - 5j],
                    [1e7, 700 - 450j],
                    [1e8, 12 + 95j]])


def header(plotname, flags, names, points, section):
    lines = ["Title: esscat reader test", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append(f"{section}:")
    return ("\n".join(lines) + "\n").encode()


def ascii_plot(plotname, names, rows):
    is_complex = np.iscomplexobj(rows)

    def text(value):
        if is_complex:
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    body = ""
    for point, row in enumerate(rows):
        body += f" {point}\t{text(row[0])}\n"
        body += "".join(f"\t{text(value)}\n" for value in row[1:])
        body += "\n"
    flags = "complex" if is_complex else "real"
    return header(plotname, flags, names, len(rows), "Values") + body.encode()


def binary_plot(plotname, names, rows):
    if np.iscomplexobj(rows):
        pairs = np.stack([rows.real, rows.imag], axis=-1)
        return header(plotname, "complex", names, len(rows), "Binary") + pairs.astype("<f8").tobytes()
    return header(plotname, "real", names, len(rows), "Binary") + rows.astype("<f8").tobytes()


def two_plots(make):
    return make("Transient Analysis", TRAN_NAMES, TRAN_ROWS) + make("AC Analysis", AC_NAMES, AC_ROWS)


def write(tmp_path, content, name="test.raw"):
    path = tmp_path / name
    path.write_bytes(content)
    return path


# GOOD FILES

@pytest.mark.parametrize("make", [ascii_plot, binary_plot], ids=["ascii", "binary"])
def test_two_plots(tmp_path, make):
    path = write(tmp_path, two_plots(make))
    tran, ac = read_raw(path)

    assert tran.plotname == "Transient Analysis"
    assert tran.title == "esscat reader test"
    assert not tran.is_complex
    assert tran.names == ["time", "v(outp)", "i(vdd)"]
    assert tran.npoints == 3
    np.testing.assert_array_equal(tran["TIME"], TRAN_ROWS[:, 0])
    np.testing.assert_array_equal(tran["V(OutP)"], TRAN_ROWS[:, 1])
    np.testing.assert_array_equal(tran["i(vdd)"], TRAN_ROWS[:, 2])

    assert ac.is_complex
    assert ac.flags == ("complex",)
    assert ac["frequency"].dtype == np.float64
    np.testing.assert_array_equal(ac["frequency"], AC_ROWS[:, 0].real)
    np.testing.assert_array_equal(ac.scale, AC_ROWS[:, 0].real)
    assert ac["v(outp)"].dtype == np.complex128
    np.testing.assert_array_equal(ac["v(outp)"], AC_ROWS[:, 1])


def test_name_fallbacks(tmp_path):
    plot = read_plot(write(tmp_path, ascii_plot("Transient Analysis", TRAN_NAMES, TRAN_ROWS)))
    np.testing.assert_array_equal(plot["outp"], TRAN_ROWS[:, 1])
    np.testing.assert_array_equal(plot["vdd#branch"], TRAN_ROWS[:, 2])
    assert "OUTP" in plot
    assert "v(outn)" not in plot
    with pytest.raises(KeyError, match="v\\(outn\\)"):
        plot["v(outn)"]


def test_read_plot_by_name(tmp_path):
    path = write(tmp_path, two_plots(binary_plot))
    assert read_plot(path, "ac analysis").plotname == "AC Analysis"
    with pytest.raises(RawFileError, match="2 plots"):
        read_plot(path)
    with pytest.raises(RawFileError, match="no plot 'Noise"):
        read_plot(path, "Noise Spectral Density Curves")


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nowhere.raw"):
        read_raw(tmp_path / "nowhere.raw")


def replace(content, old, new, count=1):
    assert old in content
    return content.replace(old, new, count)


GOOD_ASCII = two_plots(ascii_plot)
GOOD_BINARY = two_plots(binary_plot)
GOOD_REAL_BINARY = binary_plot("Transient Analysis", TRAN_NAMES, TRAN_ROWS)

GARBLED = {
    "empty": (b"", "empty"),
    "blank": (b"\n\n  \n", "empty"),
    "random bytes": (bytes(range(256)) * 4, "header line"),
    "no flags": (replace(GOOD_ASCII, b"Flags: real\n", b""), "Flags"),
    "no point count": (replace(GOOD_ASCII, b"No. Points: 3\n", b""), "No. Points"),
    "point count not a number": (replace(GOOD_ASCII, b"No. Points: 3", b"No. Points: 3x"), "whole number"),
    "point count too high": (replace(GOOD_ASCII, b"No. Points: 3", b"No. Points: 4"), "entries"),
    "point count too low": (replace(GOOD_ASCII, b"No. Points: 3", b"No. Points: 2"), "entries"),
    "non-numeric value": (replace(GOOD_ASCII, b"6.250000000000000e-01", b"6.25O000000000000e-01"), "non-numeric"),
    "missing value": (replace(GOOD_ASCII, b"\t6.250000000000000e-01\n", b""), "entries"),
    "swapped point label": (replace(GOOD_ASCII, b" 1\t", b" 7\t"), "labelled '7'"),
    "complex in real plot": (replace(GOOD_ASCII, b"6.250000000000000e-01", b"6.25e-01,0"), "non-numeric"),
    "real in complex plot": (replace(GOOD_ASCII, b"7.000000000000000e+02,", b"7.000000000000000e+02;"), "complex value"),
    "truncated ascii": (GOOD_ASCII[:-30], "truncated"),
    "truncated header": (GOOD_ASCII[:60], "ends inside the header"),
    "variable list short": (replace(GOOD_ASCII, b"No. Variables: 3", b"No. Variables: 4"), "garbled"),
    "variable index wrong": (replace(GOOD_ASCII, b"\t1\tv(outp)", b"\t2\tv(outp)"), "garbled"),
    "no flag real or complex": (replace(GOOD_ASCII, b"Flags: real", b"Flags: padded"), "neither real"),
    "bad header line": (replace(GOOD_ASCII, b"Plotname: Transient", b"Plotname Transient"), "bad header line"),
    "truncated binary": (GOOD_BINARY[:-8], "truncated"),
    "binary point count too high": (replace(GOOD_REAL_BINARY, b"No. Points: 3", b"No. Points: 4"), "truncated"),
    "binary point count too low": (replace(GOOD_BINARY, b"No. Points: 3", b"No. Points: 2"), "not a new plot"),
    "binary trailing junk": (GOOD_BINARY + b"\x01\x02\x03", "not a new plot"),
}


@pytest.mark.parametrize("content, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_raises(tmp_path, content, message):
    path = write(tmp_path, content, "garbled.raw")
    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(path)
    assert isinstance(caught.value, ValueError)
    assert "garbled.raw" in str(caught.value)
