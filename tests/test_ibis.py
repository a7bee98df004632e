"""IBIS writer and bench: table conventions, corner order, bad inputs, and pyibis-ami's parse."""

import copy
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))

import ibis_bench  # noqa: E402
import ibis_writer  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "ibis" / "inseries.ibs"
Error = ibis_writer.IbisWriterError

# tests/cases/ibis_*.json: a resistive driver of 50, 55 and 45 ohm at tt, ss and ff, clamps of
# 10 ohm beyond 0.7 V outside the rails, linear edges of 100, 150 and 80 ps, C_comp 1.8, 1.9
# and 1.7 pF
OHMS = {"typ": 50.0, "min": 55.0, "max": 45.0}
VDD = {"typ": 1.2, "min": 1.14, "max": 1.26}
RAMP_PS = {"typ": 100.0, "min": 150.0, "max": 80.0}


def case(corner):
    return json.loads((CASES / f"ibis_{corner}.json").read_text())


def paths():
    return {column: CASES / f"ibis_{corner}.json" for column, corner in ibis_writer.CORNERS.items()}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    output = tmp_path_factory.mktemp("ibis") / "inseries.ibs"
    ibis_writer.write_ibis(paths(), output)
    return output.read_text()


def section(text, keyword, occurrence=0):
    """Data rows of one keyword's block, as lists of fields, comments left out."""
    blocks = re.split(r"^(?=\[)", text, flags=re.MULTILINE)
    found = [block for block in blocks if block.startswith(f"[{keyword}]")]
    lines = found[occurrence].splitlines()[1:]
    return [line.split() for line in lines if line.strip() and not line.startswith("|")]


def value(field):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if field == "NA":
        return float("nan")
    if field[-1] in scale:
        return float(field[:-1]) * scale[field[-1]]
    return float(field)


def table(text, keyword, occurrence=0):
    """Rows of a V/I or V/t table: first column to the three others."""
    rows = [fields for fields in section(text, keyword, occurrence) if "=" not in fields[0]
            and not fields[0].startswith(("R_", "V_"))]
    return {round(value(fields[0]), 12): [value(field) for field in fields[1:]] for fields in rows}


def at(rows, x):
    """Each column of a table at x, by linear interpolation as IBIS reads it."""
    keys = sorted(rows)
    return [float(np.interp(x, keys, [rows[k][n] for k in keys])) for n in range(3)]


def write(tmp_path, corners):
    """Writes the .ibs of corners (column to data) and returns its text."""
    files = {}
    for column, data in corners.items():
        path = tmp_path / f"{column}.json"
        path.write_text(json.dumps(data))
        files[column] = path
    output = tmp_path / "inseries.ibs"
    ibis_writer.write_ibis(files, output)
    return output.read_text()


# known answers of the writer

def test_pulldown_is_current_into_the_pin_in_corner_order(written):
    rows = table(written, "Pulldown")
    assert at(rows, 0.6) == pytest.approx([0.6 / OHMS[c] for c in ibis_writer.COLUMNS], rel=1e-5)
    assert at(rows, -0.6) == pytest.approx([-0.6 / OHMS[c] for c in ibis_writer.COLUMNS], rel=1e-5)


def test_pullup_is_against_vdd_and_negative_below_it(written):
    rows = table(written, "Pullup")
    # table voltage vdd - pin: the pull-up drives current out of the pin
    assert at(rows, 0.6) == pytest.approx([-0.6 / OHMS[c] for c in ibis_writer.COLUMNS], rel=1e-5)
    assert at(rows, 0.0) == pytest.approx([0, 0, 0], abs=1e-9)


def test_clamps_conduct_outside_their_rails(written):
    ground = table(written, "GND Clamp")
    power = table(written, "POWER Clamp")
    assert at(ground, -1.0) == pytest.approx([-0.03] * 3, rel=1e-5)
    assert at(ground, 0.6) == pytest.approx([0] * 3, abs=1e-12)
    # power clamp against vdd: the pin 1 V above each corner's vdd
    assert at(power, -1.0) == pytest.approx([0.03] * 3, rel=1e-5)


def test_tables_cover_minus_vdd_to_twice_vdd_of_the_highest_supply(written):
    for keyword in ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp"):
        rows = sorted(table(written, keyword))
        assert rows[0] == pytest.approx(-1.26) and rows[-1] == pytest.approx(2.52)
        assert len(rows) <= ibis_writer.VI_ROWS


def test_ranges_and_c_comp(written):
    model = {fields[0]: fields[1:] for fields in section(written, "Model")}
    assert [value(field) for field in model["C_comp"]] == pytest.approx([1.8e-12, 1.7e-12, 1.9e-12])
    voltage = re.search(r"^\[Voltage Range\]\s+(.*)$", written, re.MULTILINE).group(1).split()
    temperature = re.search(r"^\[Temperature Range\]\s+(.*)$", written, re.MULTILINE).group(1).split()
    assert [float(field) for field in voltage] == [1.2, 1.14, 1.26]
    assert [float(field) for field in temperature] == [25, 125, -40]


def test_ramp_is_twenty_to_eighty_percent_of_each_corner(written):
    rows = {fields[0]: fields[1:] for fields in section(written, "Ramp")}
    for edge, load in (("dV/dt_r", 0.0), ("dV/dt_f", None)):
        for column, field in zip(ibis_writer.COLUMNS, rows[edge]):
            dv, dt = field.split("/")
            swing = VDD[column] * 50 / (50 + OHMS[column])
            if load is None:
                swing = VDD[column] - VDD[column] * OHMS[column] / (50 + OHMS[column])
            assert value(dv) == pytest.approx(0.6 * swing, rel=1e-3)
            assert value(dt) == pytest.approx(0.6 * RAMP_PS[column] * 1e-12, rel=1e-3)
    assert rows["R_load"] == ["=", "50"]


def test_waveforms_carry_their_fixtures(written):
    fixtures = []
    for keyword in ("Rising Waveform", "Falling Waveform"):
        for occurrence in (0, 1):
            fields = {row[0]: row[2] for row in section(written, keyword, occurrence) if "=" in row}
            fixtures.append((keyword, value(fields["R_fixture"]), value(fields["V_fixture"]),
                             value(fields.get("V_fixture_min", "0")),
                             value(fields.get("V_fixture_max", "0"))))
    assert sorted(fixtures) == sorted([
        ("Rising Waveform", 50, 0, 0, 0), ("Rising Waveform", 50, 1.2, 1.14, 1.26),
        ("Falling Waveform", 50, 0, 0, 0), ("Falling Waveform", 50, 1.2, 1.14, 1.26)])
    rising = table(written, "Rising Waveform", 0)
    end = max(rising)
    assert rising[end] == pytest.approx([VDD[c] * 50 / (50 + OHMS[c]) for c in ibis_writer.COLUMNS])
    assert rising[0.0] == [0, 0, 0]


def test_c_comp_takes_smallest_and_largest_in_either_order(tmp_path):
    slow, fast = case("ss"), case("ff")
    slow["c_comp"], fast["c_comp"] = 1.6e-12, 2.0e-12
    text = write(tmp_path, {"typ": case("tt"), "min": slow, "max": fast})
    model = {fields[0]: fields[1:] for fields in section(text, "Model")}
    assert [value(field) for field in model["C_comp"]] == pytest.approx([1.8e-12, 1.6e-12, 2.0e-12])


def test_typical_alone_writes_na(tmp_path):
    text = write(tmp_path, {"typ": case("tt")})
    assert at(table(text, "Pulldown"), 0.6)[0] == pytest.approx(0.012, rel=1e-5)
    assert "NA" in section(text, "Pulldown")[0]
    assert re.search(r"^\[Voltage Range\]\s+1\.2\s+NA\s+NA", text, re.MULTILINE)


def test_fewest_rows_keeps_the_corners_of_a_polyline():
    x = np.linspace(0, 10, 101)
    y = np.interp(x, [0, 2, 5, 10], [0, 4, 1, 1])
    assert list(x[ibis_writer.fewest_rows(x, [y], 10)]) == [0, 2, 5, 10]


def test_edge_time_of_linear_edges_both_ways():
    time = np.array([0, 1e-10, 2e-10, 1e-9])
    assert ibis_writer.edge_time(time, [0, 0, 0.6, 0.6]) == pytest.approx((60e-12, 0.6))
    assert ibis_writer.edge_time(time, [1.2, 1.2, 0.2, 0.2]) == pytest.approx((60e-12, -1.0))


# swapped and garbled inputs

def test_swapped_corner_files_fail(tmp_path):
    swapped = paths()
    swapped["min"], swapped["max"] = swapped["max"], swapped["min"]
    with pytest.raises(Error, match="corner 'ff' given as min"):
        ibis_writer.write_ibis(swapped, tmp_path / "inseries.ibs")


def test_relabelled_corners_fail_on_their_supply_order(tmp_path):
    slow, fast = case("ss"), case("ff")
    slow["corner"], fast["corner"] = "ff", "ss"
    with pytest.raises(Error, match="supply"):
        write(tmp_path, {"typ": case("tt"), "min": fast, "max": slow})


@pytest.mark.parametrize("key", ["pulldown_amps", "pullup_amps", "gnd_clamp_amps",
                                 "power_clamp_amps"])
def test_a_flipped_sign_fails(tmp_path, key):
    data = case("tt")
    data[key] = [-amps for amps in data[key]]
    with pytest.raises(Error, match="into the pin|out of the pin"):
        write(tmp_path, {"typ": data})


def test_swapped_edges_fail(tmp_path):
    data = case("tt")
    waves = data["waveforms"]
    waves["rising_gnd"], waves["falling_gnd"] = waves["falling_gnd"], waves["rising_gnd"]
    with pytest.raises(Error, match="V/I tables give"):
        write(tmp_path, {"typ": data})


def test_a_waveform_off_its_v_i_level_fails(tmp_path):
    data = case("tt")
    wave = data["waveforms"]["rising_gnd"]
    wave["volts"] = [2 * level for level in wave["volts"]]
    with pytest.raises(Error, match="driven high"):
        write(tmp_path, {"typ": data})


def test_a_fixture_off_its_rail_fails(tmp_path):
    data = case("tt")
    data["waveforms"]["rising_vdd"]["fixture_volts"] = 0.6
    with pytest.raises(Error, match="fixture"):
        write(tmp_path, {"typ": data})


def garbled(change):
    data = case("tt")
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (garbled(lambda d: d.pop("pulldown_amps")), "no pulldown_amps"),
    (garbled(lambda d: d.pop("waveforms")), "no waveforms"),
    (garbled(lambda d: d["waveforms"].pop("falling_vdd")), "no falling_vdd"),
    (garbled(lambda d: d["pullup_amps"].pop()), "differ in length"),
    (garbled(lambda d: d["pin_volts"].reverse()), "do not increase"),
    (garbled(lambda d: d.update(format=2)), "format"),
    (garbled(lambda d: d.update(c_comp="1.8p")), "not a number"),
    (garbled(lambda d: d.update(c_comp=0.0)), "C_comp"),
    (garbled(lambda d: d["pulldown_amps"].__setitem__(3, float("nan"))), "not finite"),
    (garbled(lambda d: d["gnd_clamp_amps"].__setitem__(3, "x")), "not a list of numbers"),
    (garbled(lambda d: d.update(pin_volts=[v / 2 for v in d["pin_volts"]])), "cover"),
])
def test_garbled_data_fails(data, message):
    with pytest.raises(Error, match=message):
        ibis_writer.check_corner(copy.deepcopy(data))


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(Error):
        ibis_writer.load_corner(tmp_path / "absent.json", "typ")
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "ibis_tt.json").read_text()[:500])
    with pytest.raises(Error, match="not readable"):
        ibis_writer.load_corner(cut, "typ")


def test_no_typical_corner_fails(tmp_path):
    with pytest.raises(Error, match="typical"):
        ibis_writer.ibis_text({"min": ibis_writer.check_corner(case("ss"))}, "inseries.ibs")


def test_file_name_must_suit_ibis(tmp_path):
    with pytest.raises(Error, match="file name"):
        ibis_writer.ibis_text({"typ": ibis_writer.check_corner(case("tt"))}, "Inseries.ibs")


# pyibis-ami reads it

def check_parsed(text):
    status, contents = parse_ibis_file(text)
    assert status == "Success!"
    assert contents["warnings"] == []
    component = contents["components"]["inseries"]
    assert component._pins == {"1(pad_p)": ("inseries_tx", {}), "2(pad_n)": ("inseries_tx", {})}
    assert component._diffs is not None
    assert section(text, "Diff Pin")[0][:2] == ["1", "2"]
    model = contents["models"]["inseries_tx"]
    assert model.model_type == "Output"
    executable = model.ami_executables[0]
    assert (executable.os, executable.bits, executable.dll, executable.ami) == (
        "linux", "64", "inseries_tx.so", "inseries_tx.ami")
    return model


def test_pyibisami_reads_the_written_file(written):
    model = check_parsed(written)
    assert model.zout == pytest.approx(50.0, rel=1e-6)


def test_built_file_reads_with_three_corners():
    # CI builds before it tests, so a missing file is a failure.
    assert BUILT.exists(), f"{BUILT} is missing; make ibis writes it"
    text = BUILT.read_text()
    model = check_parsed(text)
    assert 46 <= model.zout <= 54
    for keyword in ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp"):
        rows = section(text, keyword)
        assert rows and all(len(fields) == 4 and "NA" not in fields for fields in rows)
    assert re.search(r"^\[Voltage Range\]\s+1\.2\s+1\.14\s+1\.26\s*$", text, re.MULTILINE)


# the bench's own steps

def test_into_pin_reverses_ngspice_source_current():
    # a source at 1 V on a 50 ohm pull-down: ngspice prints -20 mA through the source
    assert ibis_bench.into_pin([-0.02]) == pytest.approx([0.02])


def wrdata(path, names, columns):
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_read_dc_splits_the_clamps_and_signs_the_currents(tmp_path):
    volts = ibis_bench.sweep_points()
    ground = np.minimum(0, volts + 0.7) / 10
    power = np.maximum(0, volts - 1.9) / 10
    wrdata(tmp_path / "vi_high.data", ["i(vpin)"], [volts, (1.2 - volts) / 50])
    wrdata(tmp_path / "vi_low.data", ["i(vpin)"], [volts, -volts / 50])
    wrdata(tmp_path / "vi_clamp.data", ["i(vclamp)", "i(vclamp_vdd)", "i(vclamp_vss)"],
           [volts, -(ground + power), power, ground])
    tables = ibis_bench.read_dc(tmp_path, tmp_path)
    assert np.interp(0.6, volts, tables["low_amps"]) == pytest.approx(0.012)
    assert np.interp(0.6, volts, tables["high_amps"]) == pytest.approx(-0.012)
    assert np.interp(-1.2, volts, tables["gnd_clamp_amps"]) == pytest.approx(-0.05)
    assert np.interp(2.4, volts, tables["power_clamp_amps"]) == pytest.approx(0.05)
    assert ibis_bench.impedances(tables, 1.2) == pytest.approx((50, 50))


def test_read_dc_fails_on_a_short_sweep_or_unbalanced_clamp(tmp_path):
    volts = ibis_bench.sweep_points()
    wrdata(tmp_path / "vi_high.data", ["i(vpin)"], [volts[:-1], volts[:-1]])
    wrdata(tmp_path / "vi_low.data", ["i(vpin)"], [volts, volts])
    wrdata(tmp_path / "vi_clamp.data", ["a", "b", "c"], [volts, volts, volts, volts])
    with pytest.raises(ibis_bench.IbisBenchError, match="sweep"):
        ibis_bench.read_dc(tmp_path, tmp_path)
    wrdata(tmp_path / "vi_high.data", ["i(vpin)"], [volts, volts])
    with pytest.raises(ibis_bench.IbisBenchError, match="add up"):
        ibis_bench.read_dc(tmp_path, tmp_path)


def test_impedances_need_a_driving_pin():
    volts = ibis_bench.sweep_points()
    tables = {"pin_volts": volts, "high_amps": volts / 50, "low_amps": volts / 50}
    with pytest.raises(ibis_bench.IbisBenchError, match="does not drive"):
        ibis_bench.impedances(tables, 1.2)


CCOMP_LOG = "ibis_ccomp_high 1.76687E-12\nibis_ccomp_low 1.98155E-12\nibis_dc_done\n"


def test_parse_ccomp_reads_both_states():
    assert ibis_bench.parse_ccomp(CCOMP_LOG) == pytest.approx(
        {"high": 1.76687e-12, "low": 1.98155e-12})


@pytest.mark.parametrize("text, message", [
    (CCOMP_LOG.replace("ibis_dc_done\n", ""), "did not run"),
    (CCOMP_LOG.replace("ibis_ccomp_low 1.98155E-12\n", ""), "no C_comp for low"),
    (CCOMP_LOG.replace("1.98155E-12", "1.98x"), "unreadable"),
    (CCOMP_LOG.replace("1.98155E-12", "-1.98155E-12"), "not a pad capacitance"),
    (CCOMP_LOG + "ibis_ccomp_high 1.7E-12\n", "twice"),
])
def test_parse_ccomp_fails_on_bad_output(text, message):
    with pytest.raises(ibis_bench.IbisBenchError, match=message):
        ibis_bench.parse_ccomp(text)


def test_split_edges_start_at_each_input_edge():
    time = np.linspace(0, ibis_bench.STOP + 1e-10, 5201)
    volts = np.where((time > ibis_bench.RISE_AT) & (time < ibis_bench.FALL_AT), 0.6, 0.0)
    windows = ibis_bench.split_edges(time, volts)
    for name, at, before, after in (("rising", ibis_bench.RISE_AT, 0.0, 0.6),
                                    ("falling", ibis_bench.FALL_AT, 0.6, 0.0)):
        grid, level = windows[name]
        assert grid[0] == 0 and grid[-1] == pytest.approx(ibis_bench.WINDOW)
        assert level[0] == before and level[-1] == after
    with pytest.raises(ibis_bench.IbisBenchError, match="ends"):
        ibis_bench.split_edges(time[time < 4e-9], volts[time < 4e-9])


def sources(deck):
    """Voltage sources of a deck: name to (positive node, value text)."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("v") and len(fields) >= 4:
            found[fields[0]] = (fields[1], " ".join(fields[3:]))
    return found


def test_decks_drive_the_driver_through_the_source_resistance(tmp_path):
    driver = tmp_path / "tx_driver.sp"
    for deck in (ibis_bench.dc_deck("h.sp", "c.sp", driver, 16, 16, 1.2),
                 ibis_bench.wave_deck("h.sp", "c.sp", driver, 16, 16, "vdd")):
        assert deck.startswith("* ibis_")
        assert "xdriver ym ymb yp ypb yr yrb pad_p pad_n" in deck
        for name, (node, _) in sources(deck).items():
            if name in ("vdriver", "vpin", "vfixture"):
                continue
            assert node.endswith(("_source", "_src")), name
            resistor = next(line for line in deck.splitlines() if line.startswith(f"r{name[1:]} "))
            assert resistor.split()[-1] == "100"


def test_wave_deck_edges_are_fifty_picoseconds_and_run_past_the_window(tmp_path):
    deck = ibis_bench.wave_deck("h.sp", "c.sp", tmp_path / "d.sp", 16, 16, "gnd")
    points = sources(deck)["vym"][1]
    times = [float(word[:-1]) * 1e-12 for word in re.findall(r"[\d.]+p", points)]
    assert times[1:5] == pytest.approx([ibis_bench.RISE_AT - 25e-12, ibis_bench.RISE_AT + 25e-12,
                                        ibis_bench.FALL_AT - 25e-12, ibis_bench.FALL_AT + 25e-12])
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", deck, re.MULTILINE).group(1)) * 1e-9
    assert stop > ibis_bench.STOP
    assert "vfixture fixture 0 0" in deck and "rfixture_p pad_p fixture 50" in deck


def test_pre_mux_leads_the_main_mux_by_one_ui(tmp_path):
    deck = ibis_bench.wave_deck("h.sp", "c.sp", tmp_path / "d.sp", 16, 16, "gnd")

    def edges(name):
        words = sources(deck)[name][1].split()
        return [float(words[k][:-1]) * 1e-12 for k in range(2, len(words), 2)], words

    pre, words = edges("vyr")
    main, _ = edges("vym")
    # the pre bit rose before the deck starts, so yr starts high and yrb low, and falls one UI early
    assert words[1] == "{vdd}" and sources(deck)["vyrb"][1].split()[1] == "0"
    assert pre == pytest.approx([time - ibis_bench.stimulus.UI for time in main[2:]])

    dc = ibis_bench.dc_deck("h.sp", "c.sp", tmp_path / "d.sp", 16, 16, 1.2)
    high = dc.split("* output high")[1].split("* output low")[0]
    assert "alter vyr dc = 1.2" in high and "alter vyrb dc = 0" in high
    assert "alter vym dc = 1.2" in high


def test_codes_set_each_bank_bit():
    lines, names = ibis_bench.code_lines(0b10110, 0b00101)
    levels = {line.split()[0][1:]: line.split()[3] for line in lines if line.startswith("v")}
    # pull-up enables are active low
    assert [levels[f"pub_{k}"] for k in range(5)] == ["{vdd}", "0", "0", "{vdd}", "0"]
    assert [levels[f"pd_{k}"] for k in range(5)] == ["{vdd}", "0", "{vdd}", "0", "0"]
    assert names == [f"pub_{k}" for k in range(5)] + [f"pd_{k}" for k in range(5)]


def test_ibis_version_matches_ami_version(written):
    # AMI_Version is required from IBIS 5.1 on and must name the .ibs's own version.
    ami = (ROOT / "ibis" / "inseries_tx.ami").read_text()
    match = re.search(r'\(AMI_Version\s*\(Usage Info\)\s*\(Type String\)\s*\(Value "([\d.]+)"\)', ami)
    assert match, "no AMI_Version in the .ami file"
    version = re.search(r"^\[IBIS Ver\]\s+([\d.]+)\s*$", written, re.MULTILINE)
    assert version and version.group(1) == match.group(1)
