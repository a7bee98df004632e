"""tx_lane: the retimer's three streams into three muxes, and the driver's six inputs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))

import driver_netlist  # noqa: E402

LANE = (ROOT / "circuits" / "tx_lane.sp").read_text()
PHASES = [f"ckq_{k}" for k in range(4)]


def statements(text):
    """Each statement of text with its continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split("$")[0].split() for line in joined.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def subckt_ports(text, name):
    heads = [tokens[2:] for tokens in statements(text)
             if tokens[:2] == [".subckt", name]]
    assert len(heads) == 1, f"{name} is defined {len(heads)} times"
    return heads[0]


def instances(cell):
    """Nets of every instance of cell inside tx_lane, by instance name."""
    found = {}
    for tokens in statements(LANE):
        if tokens[0].lower().startswith("x") and tokens[-1] == cell:
            found[tokens[0]] = tokens[1:-1]
    return found


def test_retimer_gives_three_streams():
    (nets,) = instances("retime").values()
    expected = ([f"d8_{k}" for k in range(8)] + PHASES + ["ck312"]
                + [f"{stream}_{k}" for stream in ("dr", "dm", "dp") for k in range(4)]
                + ["vdd_retime", "vss"])
    assert nets == expected
    assert len(nets) == len(subckt_ports((ROOT / "circuits" / "retime.sp").read_text(), "retime"))


@pytest.mark.parametrize("stream, outputs", [("dr", ["yr", "yrb"]), ("dm", ["ym", "ymb"]),
                                             ("dp", ["yp", "ypb"])])
def test_each_stream_has_its_mux(stream, outputs):
    muxes = [nets for nets in instances("mux4").values() if nets[0] == f"{stream}_0"]
    assert len(muxes) == 1
    assert muxes[0] == ([f"{stream}_{k}" for k in range(4)] + PHASES + ["park"] + outputs
                        + ["vdd_mux4", "vss"])


def test_three_muxes_on_every_phase():
    muxes = instances("mux4").values()
    assert len(muxes) == 3
    ports = subckt_ports((ROOT / "circuits" / "mux4.sp").read_text(), "mux4")
    assert all(len(nets) == len(ports) for nets in muxes)


def test_driver_takes_the_three_mux_outputs():
    (nets,) = instances("tx_driver").values()
    assert nets[:8] == ["ym", "ymb", "yp", "ypb", "yr", "yrb", "pad_p", "pad_n"]
    assert nets[-2:] == ["vdd_driver", "vss"]
    assert len(nets) == len(subckt_ports(driver_netlist.driver_netlist(8), "tx_driver"))


def test_every_clock_and_mux_output_has_its_wire():
    wires = {tokens[1] for tokens in statements(LANE) if tokens[0].startswith("cw_")}
    assert set(PHASES) <= wires
    assert {"yr", "yrb", "ym", "ymb", "yp", "ypb"} <= wires
    assert {f"dr_{k}" for k in range(4)} <= wires
