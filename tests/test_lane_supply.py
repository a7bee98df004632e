"""Lane deck: every supply port of tx_lane fed through its own sense source from vlane."""

import re
import sys
from argparse import Namespace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))

import lane  # noqa: E402
import stimulus  # noqa: E402

LANE = (ROOT / "circuits" / "tx_lane.sp").read_text()


def lane_ports():
    header = re.search(r"^\.subckt tx_lane (.*?)\n(?!\+)", LANE, re.MULTILINE | re.DOTALL).group(1)
    return header.replace("\n+", " ").split()


def deck():
    timing = stimulus.LaneTiming()
    timing.words = 4
    _, words = stimulus.stream_bits(timing.words * stimulus.WORD_BITS)
    return lane.lane_deck(Namespace(tmax=20e-12), timing, words, ["header.sp"], 22, 9, 20e-9,
                          "lane.data")


def test_every_supply_port_of_tx_lane_has_a_group():
    supplies = [port for port in lane_ports() if port.startswith("vdd")]
    assert supplies == [f"vdd_{group}" for group in lane.SUPPLY_GROUPS]


def test_deck_feeds_each_group_through_its_sense_source():
    text = deck()
    instance = re.search(r"^xlane .*? tx_lane$", text, re.MULTILINE | re.DOTALL).group(0)
    nets = instance.replace("\n+", " ").split()[1:-1]
    ports = lane_ports()
    assert len(nets) == len(ports)
    for group in lane.SUPPLY_GROUPS:
        assert nets[ports.index(f"vdd_{group}")] == f"vdd_{group}"
        assert f"\nvsense_{group} vdd vdd_{group} 0\n" in text
        assert f"i(vsense_{group})" in text.split("\nsave ")[1].splitlines()[0]
    assert nets[ports.index("vss")] == "0"
    assert "\nvlane vdd_source 0 {vdd}\n" in text
    assert "\nrlane vdd_source vdd 1m\n" in text
    # vlane's node reaches the lane only through the sense sources
    assert [line for line in text.splitlines() if "vdd" in line.split()] == \
        ["rlane vdd_source vdd 1m"] + [f"vsense_{group} vdd vdd_{group} 0"
                                       for group in lane.SUPPLY_GROUPS]


def test_saved_vectors_and_names_agree():
    assert len(lane.VECTORS) == len(lane.NAMES)
    assert lane.NAMES[2] == "supply_current" and lane.VECTORS[2] == "i(vlane)"
    for group in lane.SUPPLY_GROUPS:
        assert lane.VECTORS[lane.NAMES.index(f"supply_{group}")] == f"i(vsense_{group})"
