from pathlib import Path

from apvet.magic import TYPE_LIST_HEAD, unknown_line

CASES = Path(__file__).parent / "cases"


def test_clean_run_log():
    assert unknown_line((CASES / "magic_tap_log.txt").read_text()) is None


def test_harmless_line():
    assert unknown_line("Switching to BOX tool.\n") is None


def test_unknown_line():
    text = "Switching to BOX tool.\nnokit: layer metal9 is not known\nRoot cell box:\n"
    assert unknown_line(text) == "nokit: layer metal9 is not known"


def test_type_list_only_after_its_head():
    types = "    pblock sealcont difffill"
    assert unknown_line(f"{TYPE_LIST_HEAD}\n{types}\n") is None
    assert unknown_line(f"Root cell box:\n{types}\n") == types


def test_prefix_of_a_harmless_line_is_not_enough():
    assert unknown_line("Using NULL graphics device. Error: no display\n") is not None
