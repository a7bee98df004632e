import json
import shutil
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "tables"
CONFIGS = {"inseries": CASE / "inseries.toml", "mux4": CASE / "mux4.toml"}
NAME = "test run"


def make_run(inseries=CASE / "run", mux4=CASE / "mux4run", pending=CASE / "pending"):
    return tables.Run({"inseries": inseries, "mux4": mux4}, NAME, CONFIGS, pending)


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def table_lines(lines):
    """Table body rows as lists of cells, keyed by their first cell."""
    rows = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


# formatting

@pytest.mark.parametrize("text, shown", [
    ("1202.7031986", "1203"),
    ("52.1417", "52.14"),
    ("49.2", "49.2"),
    ("144.0", "144"),
    ("0.0", "0"),
    ("-0.0499", "−0.0499"),
    ("0.5238833", "0.5239"),
    ("2.2304", "2.230"),
    ("8.5145", "8.515"),
])
def test_number_rounds_half_up_to_four_digits(text, shown):
    assert tables.number(Decimal(text)) == shown


def test_fixed_rounds_what_was_printed():
    # 8.555 as a binary float rounds down; the printed text rounds up
    assert tables.fixed(Decimal("8.555"), 2) == "8.56"
    assert tables.fixed(Decimal("-3.35"), 1) == "−3.4"


@pytest.mark.parametrize("order", [1, -1])
def test_sample_range_is_least_to_greatest_in_either_order(order):
    entries = [(Decimal("50.7365"), False), (Decimal("49.2874"), False), (Decimal("49.9"), False)]
    assert tables.spread(entries[::order]) == "49.29 – 50.74"


def test_three_sigma_band_and_equal_samples():
    band = [(Decimal("7.89"), True), (Decimal("-9.6857"), True)]
    assert tables.spread(band) == "−9.686 to 7.89 (mean ± 3σ)"
    assert tables.spread([(Decimal("0"), False)] * 10) == "0"


def test_limit_text():
    row = tables.Row("r", "", "b", 46, 54, ("tt",), False, True, "inseries")
    assert tables.limit_text(row) == "46 to 54"
    row.minimum = None
    assert tables.limit_text(row) == "at most 54"
    row.maximum, row.minimum = None, 0.55
    assert tables.limit_text(row) == "at least 0.55"
    row.stretch = True
    assert tables.limit_text(row) == "at least 0.55, stretch"
    row.minimum = None
    assert tables.limit_text(row) == "printed"


# row tables

def test_locked_rows_land_in_their_corners():
    rows = table_lines(tables.rows_table(make_run(), locked=True))
    assert rows["`eye_height`"][2:] == ["at least 150", "", "349.4", "",
                                        "schematic lane, extracted mux4", "met"]
    assert rows["`zpu`"][3:6] == ["49.29 – 50.74", "50.27 – 52.14", "48.00 – 49.72"]
    assert rows["`zpu_stretch`"][-1] == "missed (stretch)"
    assert rows["`energy`"][3:6] == ["7.46", "", ""]
    assert rows["`mux4_skew_extracted`"][3:] == ["5.66", "6.47", "4.299", "extracted", "met"]


def test_statuses_come_from_the_report():
    rows = table_lines(tables.rows_table(make_run(), locked=True))
    assert rows["`ami_eye`"][3:] == ["", "", "", "IBIS-AMI against the lane", "not run, pending"]
    # a corner the row holds but the run lacks
    assert rows["`reset_cal`"][3:] == ["2.288", "2.289", "not run", "model", "missed"]
    own = table_lines(tables.rows_table(make_run(), locked=False))
    assert own["`opamp_settle`"][3:] == ["9.771", "17.31", "6.581", "schematic", "missed, pending"]
    assert own["`cal_round_pu`"][3] == "−0.0499"
    assert own["`cmp_offset`"][3] == "−9.686 to 7.89 (mean ± 3σ)"
    assert own["`mux4_duty`"][3:] == ["", "8.977 – 13.58", "", "extracted", "missed, pending"]
    assert own["`driver_cap`"][2:] == ["printed", "1567", "1518", "1627", "schematic", "printed"]


def test_row_without_a_status_fails(tmp_path):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "energy"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(tables.TableError, match="energy"):
        tables.rows_table(make_run(inseries=folder), locked=True)


@pytest.mark.parametrize("bad", ["zpu,tt sample 1,fifty,ohm,schematic",
                                 "zpu,corner 7,50.1,ohm,schematic",
                                 "zpu,tt sample 1,nan,ohm,schematic"])
def test_garbled_values_fail(tmp_path, bad):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + bad + "\n")
    with pytest.raises(tables.TableError):
        tables.rows_table(make_run(inseries=folder), locked=True)


@pytest.mark.parametrize("change", [
    lambda report: report.pop("verdict"),
    lambda report: report["checks"]["spec"]["items"][0].pop("status"),
    lambda report: report["checks"].pop("spec"),
])
def test_garbled_report_fails(tmp_path, change):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(tables.TableError):
        tables.rows_table(make_run(inseries=folder), locked=True)


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json"])
def test_missing_run_files_fail(tmp_path, missing):
    folder = copy_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(tables.TableError):
        tables.rows_table(make_run(inseries=folder), locked=True)


def test_verdicts_head_the_row_tables():
    first = tables.rows_table(make_run(), locked=True)[0]
    assert first == ("From the test run, which ended SIGNOFF OPEN for `signoff/inseries.toml` and "
                     "SIGNOFF PASS for `signoff/mux4.toml`.")


# bench tables

def test_lane_table_per_corner_and_optional_lines():
    rows = table_lines(tables.lane_table(make_run()))
    assert rows["bit errors / bits compared"][1:] == ["0 / 144", "0 / 144", "1 / 144"]
    assert rows["far-end eye height (mVppd)"][1:] == ["384.1", "349.4", "411.3"]
    assert rows["energy, whole lane (pJ/bit)"][1:] == ["7.460", "6.577", "8.555"]
    assert rows["codes PU / PD, found by the logic on the model"][3] == "9 / 10"
    assert rows["IBIS-AMI eye height against the lane's (%)"][1:] == ["3.35", "5.55", "not printed"]
    budget = rows["link budget eye height, from the model's tables (mVppd)"]
    assert budget[1:] == ["not printed"] * 3


def test_energy_split_lists_the_printed_groups():
    lines = tables.energy_table(make_run())
    rows = table_lines(lines)
    assert rows["driver, pre-drivers and slices"][1:] == ["5.104", "4.498", "5.913"]
    clock = rows["clock buffers, four gated and the always-on one"]
    assert clock[1:] == ["0.912", "0.833", "1.102"]
    assert rows["lane, all groups"][1:] == ["7.460", "6.577", "8.555"]
    assert not any("pending" in line for line in lines)


def test_corners_not_run_are_named():
    rows = table_lines(tables.wake_table(make_run()))
    assert rows["wake command to settled data (ns)"][1:] == ["not run", "17.62", "not run"]
    deemph = table_lines(tables.deemph_table(make_run()))
    assert deemph["tt (dB)"][1] == "0.00"
    assert deemph["tt (dB)"][9] == "3.52"
    assert deemph["tt (dB)"][16] == "8.52"
    assert deemph["ss (dB)"][1:] == ["not run"] * 16


def test_preshoot_tables_read_each_setting_and_pair():
    preshoot = table_lines(tables.preshoot_table(make_run()))
    assert preshoot["tt (dB)"][1] == "0.00"
    assert preshoot["tt (dB)"][3] == "0.75"
    assert preshoot["tt (dB)"][9] == "3.51"
    assert preshoot["ss (dB)"][1:] == ["not run"] * 9
    pairs = table_lines(tables.ffe_pairs_table(make_run()))
    assert pairs["2, 8"][1:3] == ["3.92", "1.16"]
    assert pairs["8, 12"][1:3] == ["12.04", "9.54"]
    assert pairs["5, 15"][1:3] == ["13.53", "7.04"]
    assert pairs["5, 15"][3:] == ["not run"] * 4


@pytest.mark.parametrize("line, table", [
    ("preshoot_pre04_db = 1.5819\n", tables.preshoot_table),
    ("preshoot_pre08_h12_db = 9.5416\n", tables.ffe_pairs_table),
])
def test_missing_preshoot_figure_fails(tmp_path, line, table):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "deemph" / "tt" / "command.log"
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(tables.TableError, match="no"):
        table(make_run(inseries=folder))


def test_missing_required_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("eye_height_mv = 349.4\n", ""))
    with pytest.raises(tables.TableError, match="eye_height_mv"):
        tables.lane_table(make_run(inseries=folder))


def test_garbled_figure_line_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("eye_height_mv = 384.1", "eye_height_mv = 384,1"))
    with pytest.raises(tables.TableError, match="garbled"):
        tables.lane_table(make_run(inseries=folder))


def test_bench_that_ran_nowhere_fails(tmp_path):
    folder = copy_run(tmp_path)
    shutil.rmtree(folder / "spec" / "wake")
    with pytest.raises(tables.TableError, match="wake"):
        tables.wake_table(make_run(inseries=folder))


def test_faults_table():
    rows = table_lines(tables.faults_table(make_run()))
    assert rows["`ckdiv_driver_width`"][2] == "spec:ckdiv_delay: 514.248 ps (at most 250) at ss"
    assert rows["`nor_via`"][2] == "lvs:mux4: 63 nets in the layout, 61 in the schematic"


def test_pending_table_and_a_key_without_reason(tmp_path):
    rows = table_lines(tables.pending_table(make_run()))
    assert rows["`inseries:spec:ami_eye`"][1] == "the IBIS-AMI model is not built yet"
    assert rows["`flow`"][1] == "the flow and its script are not built yet"
    bad = tmp_path / "pending"
    bad.write_text("flow   not built\ninseries:spec:opamp_settle\n")
    with pytest.raises(tables.TableError, match="opamp_settle"):
        tables.pending_table(make_run(pending=bad))


# documents

DOCUMENT = """# Results

Text before.

<!-- table wake -->
old line
<!-- end table -->

Text after.
"""


def test_fill_rewrites_blocks_and_keeps_the_rest():
    text = tables.fill(DOCUMENT, make_run())
    assert "old line" not in text
    assert text.startswith("# Results\n\nText before.\n\n<!-- table wake -->\nFrom the test run")
    assert text.endswith("<!-- end table -->\n\nText after.\n")
    assert tables.fill(text, make_run()) == text


@pytest.mark.parametrize("document", [
    "<!-- table nothing -->\n<!-- end table -->\n",
    "<!-- table wake -->\nno end\n",
    "<!-- table wake -->\n<!-- table lane -->\n<!-- end table -->\n",
])
def test_bad_blocks_fail(document):
    with pytest.raises(tables.TableError):
        tables.fill(document, make_run())


def test_main_leaves_the_document_unchanged_on_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "CONFIGS", CONFIGS)
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    assert tables.main([str(tmp_path / "absent"), "--mux4", str(CASE / "mux4run"),
                        "--name", NAME, str(document)]) == 1
    assert document.read_text() == DOCUMENT
    assert tables.main([str(CASE / "run"), "--mux4", str(CASE / "mux4run"), "--name", NAME,
                        str(document)]) == 0
    wake = "| wake command to settled data (ns) | not run | 17.62 | not run |"
    assert wake in document.read_text()


@pytest.mark.parametrize("document", ["doc/datasheet.md", "README.md"])
def test_project_documents_hold_only_known_blocks(document):
    text = (ROOT / document).read_text()
    assert "<!-- table spec -->" in text
    tables.fill(text, make_run())
