"""imped's trim trace: the replica codes read from the logic's lines against time, and its file."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import imped  # noqa: E402

Error = imped.SimulationError
VDD = 1.2
EDGE = 50e-12
TIME = np.arange(0, 700e-9, 10e-12)

# replica codes and half legs from each time on
PU = [(0, 16, 0), (200e-9, 24, 0), (400e-9, 22, 0), (500e-9, 22, 1)]
PD = [(0, 16, 0), (200e-9, 8, 0), (400e-9, 9, 0), (500e-9, 9, 1)]
# driver codes, loaded at the end
DRIVER_PU = [(0, 16), (590e-9, 22)]
DRIVER_PD = [(0, 16), (590e-9, 8)]
ENABLE = 10e-9
DONE = 600e-9


def line(changes, skew=0.0):
    """A logic line with 50 ps edges from (time, level) pairs, each edge moved by skew."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points += [(time + skew, points[-1][1]), (time + skew + EDGE, level)]
    points.append((TIME[-1], points[-1][1]))
    known_time, known_level = np.array(points).T
    return VDD * np.interp(TIME, known_time, known_level)


def data(pu=PU, pd=PD, skews=None):
    """The logic's lines for the codes given; skews moves single lines' edges."""
    skews = skews or {}
    lines = {"time": TIME}
    for k in range(imped.BITS):
        lines[f"rep_pub_{k}"] = line([(t, 1 - (code >> k & 1)) for t, code, _ in pu],
                                     skews.get(f"rep_pub_{k}", 0.0))
        lines[f"rep_pd_{k}"] = line([(t, code >> k & 1) for t, code, _ in pd],
                                    skews.get(f"rep_pd_{k}", 0.0))
        lines[f"pub_{k}"] = line([(t, 1 - (code >> k & 1)) for t, code in DRIVER_PU])
        lines[f"pd_{k}"] = line([(t, code >> k & 1) for t, code in DRIVER_PD])
    lines["rep_halfb"] = line([(t, 1 - half) for t, _, half in pu])
    lines["rep_half"] = line([(t, half) for t, _, half in pd])
    lines["cal_en"] = line([(0, 0), (ENABLE, 1)])
    lines["cal_done"] = line([(0, 0), (DONE, 1)])
    for name in ("cal_fail_pu", "cal_fail_pd", "timeout"):
        lines[name] = line([(0, 0)])
    return lines


def fields(changes, name):
    return [values[imped.TRACE_FIELDS.index(name)] for _, values in changes]


def test_trace_known_answer():
    changes = imped.decode_trace(data(), VDD)
    times = [time for time, _ in changes]
    assert times[1:] == pytest.approx([ENABLE, 200e-9, 400e-9, 500e-9, 590e-9, DONE, TIME[-1]],
                                      abs=EDGE)
    # pub is active low, pd active high, bit 0 the LSB
    assert fields(changes, "code_pu") == [16, 16, 24, 22, 22, 22, 22, 22]
    assert fields(changes, "code_pd") == [16, 16, 8, 9, 9, 9, 9, 9]
    assert fields(changes, "half_pu") == [0, 0, 0, 0, 1, 1, 1, 1]
    assert fields(changes, "half_pd") == [0, 0, 0, 0, 1, 1, 1, 1]
    assert fields(changes, "driver_pu") == [16, 16, 16, 16, 16, 22, 22, 22]
    assert fields(changes, "driver_pd") == [16, 16, 16, 16, 16, 8, 8, 8]
    assert fields(changes, "cal_en") == [0, 1, 1, 1, 1, 1, 1, 1]
    assert fields(changes, "cal_done") == [0, 0, 0, 0, 0, 0, 1, 1]
    assert fields(changes, "cal_fail_pu") == [0] * 8


def test_a_bus_still_switching_is_no_code():
    # 24 to 22 flips bits 1 and 3 of pub; bit 3 late by 200 ps would read 30 in between
    changes = imped.decode_trace(data(skews={"rep_pub_3": 200e-12}), VDD)
    assert 30 not in fields(changes, "code_pu")
    assert fields(changes, "code_pu") == [16, 16, 24, 22, 22, 22, 22, 22]
    # held for a whole nanosecond, the code in between is kept
    changes = imped.decode_trace(data(skews={"rep_pub_3": 1e-9}), VDD)
    assert fields(changes, "code_pu") == [16, 16, 16, 24, 30, 22, 22, 22, 22, 22]
    assert [time for time, _ in changes][3:5] == pytest.approx([201e-9, 400e-9], abs=EDGE)


def test_undefined_lines_at_the_start_are_left_out():
    # the bridges hold their outputs at vdd / 2 until the logic's first event
    lines = data()
    for name in imped.TRACE_LINES:
        lines[name] = lines[name].copy()
        lines[name][:5] = VDD / 2
    changes = imped.decode_trace(lines, VDD)
    assert changes[0][0] == pytest.approx(TIME[5])
    assert fields(changes, "code_pu")[0] == 16


def test_sides_are_not_swapped():
    changes = imped.decode_trace(data(pu=PD, pd=PU), VDD)
    assert fields(changes, "code_pu")[3] == 9
    assert fields(changes, "code_pd")[3] == 22


@pytest.mark.parametrize("change", ["missing line", "not finite", "short line", "no time"])
def test_garbled_trace_data_fails(change):
    lines = data()
    if change == "missing line":
        del lines["rep_pd_2"]
    elif change == "not finite":
        lines["cal_en"] = lines["cal_en"].copy()
        lines["cal_en"][100] = np.nan
    elif change == "short line":
        lines["rep_half"] = lines["rep_half"][:-1]
    else:
        del lines["time"]
    with pytest.raises(Error):
        imped.decode_trace(lines, VDD)


def test_written_trace_reads_back(tmp_path):
    changes = imped.decode_trace(data(), VDD)
    path = tmp_path / imped.TRACE_FILE
    imped.write_trace(path, changes, "imped trim, tt, vdd 1.2 V")
    title, times, columns = imped.read_trace(path)
    assert title == "imped trim, tt, vdd 1.2 V"
    assert times == pytest.approx([time for time, _ in changes], abs=1e-12)
    assert list(columns["code_pu"]) == fields(changes, "code_pu")
    assert list(columns["half_pd"]) == fields(changes, "half_pd")


GOOD = "# imped trim, tt\ntime_us " + " ".join(imped.TRACE_FIELDS) + "\n" \
    "0.000000 16 0 16 0 16 16 0 0 0 0 0\n0.200000 24 0 8 0 16 16 1 0 0 0 0\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("# imped trim, tt\n", ""),
    GOOD.replace("code_pd", "code_pn"),
    GOOD.replace("0.200000 24", "0.200000 x"),
    GOOD.replace("0.200000 24 0 8", "0.200000 24 0"),
    GOOD.replace("0.200000", "0.000000"),
    GOOD.replace("0.200000 24", "0.200000 32"),
    GOOD.replace("0.200000 24 0 8 0 16 16 1", "0.200000 24 0 8 0 16 16 2"),
    GOOD.replace("0.200000 24 0 8 0 16", "0.200000 24 0 8 0 40"),
    GOOD.replace("0.200000 24", "0.200000 2.5"),
    GOOD.replace("0.200000 24", "0.200000 nan"),
    GOOD.split("0.000000")[0],
])
def test_garbled_trace_file_fails(tmp_path, text):
    path = tmp_path / imped.TRACE_FILE
    path.write_text(text)
    with pytest.raises(Error):
        imped.read_trace(path)


def test_good_trace_file_reads(tmp_path):
    path = tmp_path / imped.TRACE_FILE
    path.write_text(GOOD)
    title, times, columns = imped.read_trace(path)
    assert title == "imped trim, tt"
    assert times == pytest.approx([0, 0.2e-6])
    assert list(columns["code_pd"]) == [16, 8]
    assert list(columns["cal_en"]) == [0, 1]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(Error):
        imped.read_trace(tmp_path / imped.TRACE_FILE)
    with pytest.raises(Error):
        imped.keep_trace(tmp_path, VDD)


def test_deck_writes_the_trace_after_the_trim():
    deck = imped.build_deck("header.sp", "cells.sp", {"vdd": 1.2}, Path("logic.vvp"))
    lines = deck.splitlines()
    written = [k for k, text in enumerate(lines) if text.startswith("wrdata ")]
    assert len(written) == 1
    names = lines[written[0]].split()[2:]
    assert lines[written[0]].split()[1] == imped.TRACE_DATA
    assert names == [f"v({name}_logic)" for name in imped.TRACE_LINES]
    assert lines.index("echo imped_value t_trim $&t_trim") < written[0]
    assert written[0] < next(k for k, text in enumerate(lines) if text.startswith("alter "))


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / imped.TRACE_FILE
    imped.write_trace(path, imped.decode_trace(data(), VDD), "imped trim, tt, vdd 1.2 V")
    output = tmp_path / "trace.png"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_cal_trace.py"),
                           str(path), str(output), "--run", "test"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(GOOD.replace("0.200000 24", "0.200000 x"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_cal_trace.py"),
                           str(garbled), str(tmp_path / "garbled.png")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not (tmp_path / "garbled.png").exists()
