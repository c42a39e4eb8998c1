import pytest

import icarus
import trim_reset


def test_result_line_is_read():
    print("one result line with two unknown outputs")
    assert trim_reset.unknown_outputs("unknown in reset at 1 ns\nsamples=141 unknown outputs=2\n") == 2


def test_missing_or_garbled_result_fails():
    for text in ("", "samples=141 unknown outputs=x\n", "samples=0 unknown outputs=0\n",
                 "samples=141 unknown outputs=0\nsamples=141 unknown outputs=0\n"):
        print(f"reset test output {text!r}")
        with pytest.raises(icarus.IcarusError):
            trim_reset.unknown_outputs(text)


def test_engine_resets_clean(tmp_path):
    print("reset test of the engine in Icarus")
    output = icarus.run(trim_reset.SOURCES, "trim_reset", tmp_path)
    assert trim_reset.unknown_outputs(output) == 0


def test_icarus_failures_raise(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal; initial $fatal(1, \"stop\"); endmodule\n")
    for source, top in ((broken, "broken"), (fatal, "fatal")):
        print(f"{top}: must raise")
        with pytest.raises(icarus.IcarusError):
            icarus.run([source], top, tmp_path / top)
    monkeypatch.setenv("PATH", str(tmp_path))
    print("no iverilog on PATH")
    with pytest.raises(icarus.IcarusError):
        icarus.run([fatal], "fatal", tmp_path / "nopath")
