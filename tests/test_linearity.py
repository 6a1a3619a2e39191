from pathlib import Path

import numpy as np
import pytest

from rotsar import extremes, linearity

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 2 ** 18
CYCLES = 4099
IDEAL = np.arange(1, 1024) - 512.0     # mid-riser, 511/512 transition at zero


def converter(levels, transitions=IDEAL):
    return np.searchsorted(transitions, levels, side="right")


def from_widths(changes):
    """Transitions of a converter whose inner codes are 1 LSB wide but for the changes (code: width)."""
    widths = np.ones(1022)
    for code, width in changes.items():
        widths[code - 1] = width
    return np.concatenate(([-511.0], -511.0 + np.cumsum(widths)))


def sine(peak=515.0, centre=0.0, points=POINTS):
    return centre + peak * np.sin(2 * np.pi * CYCLES * np.arange(points) / points + 0.3)


def ramp(low=-514.0, high=514.0):
    return np.linspace(low, high, POINTS)


def at(result, code):
    index = code - 1
    return result.dnl[index], result.inl[index]


# IDEAL CONVERTER

@pytest.mark.parametrize("input, levels", [("sine", sine()), ("sine", sine(520.0, 3.3)), ("ramp", ramp())])
def test_ideal(input, levels):
    result = linearity.dnl_inl(converter(levels), input=input)
    assert list(result.codes[[0, -1]]) == [1, 1022]
    assert max(abs(result.dnl_max), abs(result.dnl_min)) < 0.02
    assert max(abs(result.inl_max), abs(result.inl_min)) < 0.02
    assert result.missing == []


def test_endpoint_fit():
    result = linearity.dnl_inl(converter(sine(), from_widths({300: 1.5, 700: 1.5})))
    assert result.inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert result.inl[0] == pytest.approx(result.dnl[0])


# DEFECTS

@pytest.mark.parametrize("input, levels", [("sine", sine()), ("ramp", ramp())])
def test_wide_code(input, levels):
    # Code 300 twice as wide, taking half a code from each neighbour.
    result = linearity.dnl_inl(converter(levels, from_widths({299: 0.5, 300: 2.0, 301: 0.5})), input=input)
    for code, dnl, inl in ((299, -0.5, -0.5), (300, 1.0, 0.5), (301, -0.5, 0.0)):
        assert at(result, code) == pytest.approx((dnl, inl), abs=0.02)
    assert result.dnl_worst == pytest.approx(1.0, abs=0.02)
    assert result.dnl_max == result.dnl_worst
    assert result.missing == []


@pytest.mark.parametrize("input, levels", [("sine", sine()), ("ramp", ramp())])
def test_missing_code(input, levels):
    result = linearity.dnl_inl(converter(levels, from_widths({600: 2.0, 601: 0.0})), input=input)
    assert result.missing == [601]
    assert at(result, 601)[0] == -1.0
    assert at(result, 600)[0] == pytest.approx(1.0, abs=0.02)
    assert result.dnl_min == -1.0


# Each block keeps its total width, so the INL returns to zero after it.
LARGER_NEGATIVE = ({0: 1.6, 1: 0.4}, {0: 0.1, 1: 1.5, 2: 1.4}, -0.9)
LARGER_POSITIVE = ({0: 1.9, 1: 0.5, 2: 0.6}, {0: 0.4, 1: 1.6}, 0.9)


@pytest.mark.parametrize("positive, negative, expected", [LARGER_NEGATIVE, LARGER_POSITIVE])
@pytest.mark.parametrize("first, second", [(200, 700), (700, 200)])
def test_worst_in_both_orders(positive, negative, expected, first, second):
    changes = {first + offset: width for offset, width in positive.items()}
    changes.update({second + offset: width for offset, width in negative.items()})
    result = linearity.dnl_inl(converter(sine(), from_widths(changes)))
    assert result.dnl_worst == pytest.approx(expected, abs=0.02)
    assert result.inl_worst == pytest.approx(expected, abs=0.02)
    assert result.dnl_max > 0.55 and result.dnl_min < -0.55


@pytest.mark.parametrize("values, expected", [([0.6, -0.9], -0.9), ([-0.9, 0.6], -0.9), ([0.9, -0.6], 0.9),
                                              ([-0.6, 0.9], 0.9)])
def test_worst(values, expected):
    assert extremes.worst(values) == expected


# REFUSED RECORDS

def test_too_short():
    with pytest.raises(ValueError, match="hits per code"):
        linearity.dnl_inl(converter(sine(points=4096)))
    codes = converter(sine())
    linearity.dnl_inl(codes, min_hits=200)
    with pytest.raises(ValueError, match="hits per code"):
        linearity.dnl_inl(codes, min_hits=300)


@pytest.mark.parametrize("input, levels, end", [("sine", sine(511.0), "end code 0"),
                                                ("sine", sine(511.2), "end code 0"),
                                                ("sine", sine(515.0, 6.0), "end code 0"),
                                                ("sine", sine(515.0, -6.0), "end code 1023"),
                                                ("ramp", ramp(-514.0, 511.5), "end code 1023"),
                                                ("ramp", ramp(-511.0, 514.0), "end code 0")])
def test_not_overdriven(input, levels, end):
    with pytest.raises(ValueError, match=end):
        linearity.dnl_inl(converter(levels), input=input)


@pytest.mark.parametrize("codes", [[], [512, 512.5], [512, 1024], [-1, 512], ["512"]])
def test_garbled(codes):
    with pytest.raises(ValueError):
        linearity.dnl_inl(codes, min_hits=1)


def test_unknown_input():
    with pytest.raises(ValueError):
        linearity.dnl_inl(converter(sine()), input="square")


# COMMAND LINE

def write(path, codes):
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    return str(path)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_command_line(tmp_path, capsys):
    record = write(tmp_path / "codes.txt", converter(sine(), from_widths({599: 0.5, 600: 2.5, 601: 0.0})))
    assert linearity.main([record, "--input", "sine"]) == 0
    found = printed(capsys.readouterr().out)
    assert list(found) == ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "missing_codes"]
    assert float(found["dnl_max_lsb"]) == pytest.approx(1.5, abs=0.02)
    assert float(found["dnl_min_lsb"]) == -1.0
    assert float(found["inl_max_lsb"]) == pytest.approx(1.0, abs=0.02)
    assert float(found["inl_min_lsb"]) == pytest.approx(-0.5, abs=0.02)
    assert found["missing_codes"] == "1 (601)"


def test_command_line_no_missing_code(tmp_path, capsys):
    assert linearity.main([write(tmp_path / "codes.txt", converter(ramp())), "--input", "ramp"]) == 0
    assert printed(capsys.readouterr().out)["missing_codes"] == "0"


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_gap.txt", "nothing_here.txt"])
def test_command_line_refuses(name, capsys):
    assert linearity.main([str(CASES / name), "--input", "sine", "--min-hits", "1"]) == 1
    assert "linearity:" in capsys.readouterr().err


def test_command_line_too_short(tmp_path, capsys):
    assert linearity.main([write(tmp_path / "codes.txt", converter(sine(points=4096))), "--input", "sine"]) == 1
    assert "hits per code" in capsys.readouterr().err


def test_plot(tmp_path):
    record = write(tmp_path / "codes.txt", converter(sine()))
    picture = tmp_path / "linearity.png"
    assert linearity.main([record, "--input", "sine", "--plot", str(picture)]) == 0
    assert picture.read_bytes().startswith(b"\x89PNG")
