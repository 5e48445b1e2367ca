import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("width", "thickness", "height", "permittivity")


def coupled():
    text = (ROOT / "spice/channel_3line.spice").read_text()
    line = re.search(r"^\.param (channel_width=.*)$", text, re.M).group(1)
    return {name.removeprefix("channel_"): value for name, value in re.findall(r"(\w+)=(\S+)", line)}


def single():
    text = (ROOT / "spice/channel_line.spice").read_text()
    line = re.search(r"^\.subckt channel_line .*\n\+ (.*)$", text, re.M).group(1)
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_both_ladders_hold_one_cross_section():
    assert {name: coupled()[name] for name in NAMES} == {name: single()[name] for name in NAMES}
