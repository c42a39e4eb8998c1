import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import lvs_schematic

COLUMN = pathlib.Path(__file__).resolve().parent.parent / "cells" / "column.sp"


def test_wire_capacitors_go_and_devices_stay(tmp_path):
    target = tmp_path / "column.sp"
    assert lvs_schematic.main(["lvs_schematic.py", str(COLUMN), str(target)]) == 0
    text = target.read_text()
    assert "CwBLX" not in text and "CwRWL15" not in text and "\nC" not in text
    assert text.count("cell7t\n") == 16
    assert "XSENSE BL BLB SAE SENSEQ VDD VSS sense_amp" in text
    assert f".include {COLUMN.parent / 'cell7t.sp'}" in text


def test_a_schematic_without_the_capacitors_is_refused(tmp_path):
    source = tmp_path / "plain.sp"
    source.write_text("* plain\n.subckt plain A\nR1 A 0 1k\n.ends\n")
    assert lvs_schematic.main(["lvs_schematic.py", str(source), str(tmp_path / "out.sp")]) == 1


def test_a_capacitor_that_is_not_a_wire_is_refused(tmp_path):
    source = tmp_path / "device.sp"
    source.write_text("* device\n.subckt device A\nCwA A 0 1f\nCload A 0 1f\n.ends\n")
    assert lvs_schematic.main(["lvs_schematic.py", str(source), str(tmp_path / "out.sp")]) == 1
