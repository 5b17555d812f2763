# Sign-off configuration views

from pathlib import Path

import pytest

from nepreg.config import ConfigError, wired_configuration

CASES = Path(__file__).parent / "cases"


def test_wired_configuration_drops_cells():
    text, dropped = wired_configuration((CASES / "size_config.toml").read_text())
    print(f"dropped {dropped}:\n{text}")
    assert dropped == ["comp"]
    assert "layout" not in text and "[[cell]]" not in text
    assert 'netlist = "build/wired/{cell}.spice"' in text
    assert 'init = ["set num_threads=1"]' in text


def test_wired_configuration_keeps_tables_after_a_cell():
    text = ('[library]\ncells = ["a", "b"]\nnetlist = "w/{cell}.spice"\n\n'
            '[[cell]]\nname = "a"\nlayout = "l/a.gds"\nnetlist = ""\n\n[[bench]]\nname = "dc"\n')
    result, dropped = wired_configuration(text)
    assert dropped == ["a"]
    assert 'name = "dc"' in result and 'netlist = ""' not in result


def test_wired_configuration_refuses_an_inline_table():
    with pytest.raises(ConfigError, match="line by line"):
        wired_configuration((CASES / "size_config_inline.toml").read_text())
