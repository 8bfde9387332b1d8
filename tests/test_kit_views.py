import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import kit_views  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_views"
NETLISTS = [CASES / "block.spice", CASES / "deck.sp"]
KIT = "sky130_fd_sc_hd__"


def run(config, netlists=NETLISTS):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_views.py"), str(config)]
                          + [str(path) for path in netlists], capture_output=True, text=True)


def edited(tmp_path, old, new):
    text = (CASES / "config.toml").read_text()
    assert old in text
    config = tmp_path / "config.toml"
    config.write_text(text.replace(old, new))
    return config


def test_instances_are_found_on_joined_lines_and_comments_skipped():
    cells = kit_views.instantiated(NETLISTS)
    assert cells == {KIT + "dfrtp_1", KIT + "nand2_1", KIT + "inv_1"}


def test_matching_configuration_passes():
    result = run(CASES / "config.toml")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "3 kit cells, each simulated from its layout"


def test_unlisted_cell_fails(tmp_path):
    config = edited(tmp_path, 'name = "sky130_fd_sc_hd__nand2_1"', 'name = "sky130_fd_sc_hd__nand3_1"')
    result = run(config)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nand2_1 is instantiated but has no [[cell]] entry" in result.stderr
    assert "sky130_fd_sc_hd__nand3_1 has a [[cell]] entry but no instance" in result.stderr


@pytest.mark.parametrize("view", ['parasitics = "rc"\nschematic = ""', 'parasitics = "c"'])
def test_cell_off_its_layout_fails(tmp_path, view):
    config = edited(tmp_path, 'name = "sky130_fd_sc_hd__inv_1"\nparasitics = "c"\nschematic = ""',
                    'name = "sky130_fd_sc_hd__inv_1"\n' + view)
    result = run(config)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_1 is not simulated from its layout" in result.stderr


def test_command_bench_short_of_a_cell_fails(tmp_path):
    config = edited(tmp_path, '"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]',
                    '"sky130_fd_sc_hd__nand2_1"]')
    result = run(config)
    assert result.returncode != 0
    assert "bench command does not list sky130_fd_sc_hd__inv_1" in result.stderr


def test_instance_only_in_the_deck_counts(tmp_path):
    block = tmp_path / "block.spice"
    block.write_text((CASES / "block.spice").read_text().replace("xout n1 vss vss vdd vdd q sky130_fd_sc_hd__inv_1\n",
                                                                 ""))
    result = run(CASES / "config.toml", [block])
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_1 has a [[cell]] entry but no instance" in result.stderr
    assert run(CASES / "config.toml", [block, CASES / "deck.sp"]).returncode == 0


def test_missing_or_garbled_input_fails(tmp_path):
    result = run(CASES / "config.toml", [tmp_path / "none.spice"])
    assert result.returncode != 0 and "cannot read" in result.stderr
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = \n")
    result = run(garbled)
    assert result.returncode != 0 and "cannot read" in result.stderr
    result = run(tmp_path / "none.toml")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_netlist_without_kit_cells_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a vss\nr1 a vss 1k\n.ends empty\n")
    result = run(CASES / "config.toml", [empty])
    assert result.returncode != 0 and "no kit cell is instantiated" in result.stderr
