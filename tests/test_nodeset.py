import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nodeset  # noqa: E402


def test_held_channel_is_swapped_for_the_full_one():
    held, full = nodeset.channel_line("env_held.spice"), nodeset.channel_line("env.spice")
    assert held.endswith("kisrail_held") and full.endswith(" kisrail")
    deck = f"title\nvsupply VDD 0 3.3\n{held}\n.control\nop\n.endc\n"
    swapped = nodeset.with_controller(deck)
    assert full in swapped and held not in swapped
    assert f".include {nodeset.STDCELL_SPICE}\n{full}" in swapped


def test_deck_without_the_held_channel_or_with_two_is_refused():
    held = nodeset.channel_line("env_held.spice")
    for deck in ("title\n.control\nop\n.endc\n", f"title\n{held}\n{held}\n"):
        with pytest.raises(nodeset.NodesetError):
            nodeset.with_controller(deck)


def test_environment_without_a_channel_is_refused(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "env.spice").write_text(".include sources.spice\n")
    monkeypatch.setattr(nodeset, "ROOT", tmp_path)
    with pytest.raises(nodeset.NodesetError):
        nodeset.channel_line("env.spice")
