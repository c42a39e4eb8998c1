import numpy
import pytest

import march
import pattern_check
import stimulus
from inputs import InputError

VDD = 1.2
STEP = 10e-12


def vectors(tmp_path, stop_ns=0):
    """Write word 2 and word 5, read both, optionally stop the clock, and read word 2 again."""
    source = stimulus.Stimulus()
    source.write(2, 0x00F0)
    source.write(5, 0x8001)
    source.read(2, 0x00F0)
    source.read(5, 0x8001)
    if stop_ns:
        source.stop(stop_ns)
        source.read(2, 0x00F0)
    path = tmp_path / "test.vec"
    path.write_text(source.vectors("test", "test"))
    return path, source


def waves(source, q_values=None, vssa=None, wordline_rise_ns=1.0):
    """Ideal responses: each access raises its own word line, each read sets every Q after 2 ns."""
    end = stimulus.edge(len(source.accesses)) * 1e-9
    time = numpy.arange(0, end + STEP / 2, STEP)
    found = {"time": time, "v(vdd)": numpy.full_like(time, VDD), "v(xdut.vssa)": numpy.zeros_like(time)}
    found.update({f"v(xdut.wl{row})": numpy.zeros_like(time) for row in range(16)})
    levels = numpy.zeros((16, len(time)))
    for cycle, (operation, word, value, _) in enumerate(source.accesses):
        if operation == "stop":
            continue
        start = stimulus.edge(cycle) * 1e-9
        wordline = found[f"v(xdut.wl{word})"]
        wordline[(time >= start + wordline_rise_ns * 1e-9) & (time < start + 4e-9)] = VDD
        if operation == "read":
            value = value if q_values is None else q_values.get(cycle, value)
            for bit in range(16):
                levels[bit, time >= start + 2e-9] = VDD * ((value >> bit) & 1)
    found.update({f"v(q{bit})": levels[bit] for bit in range(16)})
    if vssa is not None:
        found["v(xdut.vssa)"] = vssa(time)
    return found


def test_right_reads_give_no_error(tmp_path):
    path, source = vectors(tmp_path)
    result = pattern_check.check(pattern_check.read_vectors(path), waves(source))
    assert result["errors"] == 0
    assert result["missing_wordlines"] == 0


def test_each_wrong_bit_counts(tmp_path):
    path, source = vectors(tmp_path)
    result = pattern_check.check(pattern_check.read_vectors(path), waves(source, q_values={2: 0x00F3, 3: 0x8000}))
    assert result["errors"] == 3


def test_a_q_that_moves_in_a_write_counts(tmp_path):
    path, source = vectors(tmp_path)
    found = waves(source)
    time = found["time"]
    found["v(q7)"] = numpy.where((time > 21e-9) & (time < 22e-9), VDD, found["v(q7)"])
    assert pattern_check.check(pattern_check.read_vectors(path), found)["errors"] == 1


def test_highest_unselected_word_line_in_either_order(tmp_path):
    path, source = vectors(tmp_path)
    for first, second in ((0.05, 0.12), (0.12, 0.05)):
        found = waves(source)
        time = found["time"]
        found["v(xdut.wl9)"] = numpy.where((time > 22e-9) & (time < 23e-9), first, 0.0)
        found["v(xdut.wl11)"] = numpy.where((time > 42e-9) & (time < 43e-9), second, 0.0)
        result = pattern_check.check(pattern_check.read_vectors(path), found)
        assert result["unselected_wl_max_v"] == pytest.approx(0.12)


def test_vssa_is_taken_as_the_selected_word_line_rises(tmp_path):
    path, source = vectors(tmp_path)
    # VSSA falls from 300 mV at 20 ns by 100 mV a ns, so it reads 150 mV at the rise 1.5 ns after the edge
    def vssa(time):
        return numpy.clip(0.3 - (time - 20e-9) * 1e8, 0, 0.3)
    result = pattern_check.check(pattern_check.read_vectors(path), waves(source, vssa=vssa, wordline_rise_ns=1.5))
    assert result["vssa_at_wordline_mv"] == pytest.approx(150, abs=2)


def test_standby_reads_vssa_at_its_end_and_its_drift(tmp_path):
    path, source = vectors(tmp_path, stop_ns=1000)
    # VSSA rises by 200 mV from 60 ns to the next edge at 1060 ns, and falls back once the clock restarts
    start, end = 60e-9, 1060e-9
    def vssa(time):
        return numpy.where((time > start) & (time < end + 0.5e-9), 0.2 * numpy.clip((time - start) / (end - start), 0, 1), 0.0)
    accesses = pattern_check.read_vectors(path)
    settled, drift = pattern_check.standby(accesses, waves(source, vssa=vssa))
    assert settled == pytest.approx(200, abs=1)
    assert drift == pytest.approx(180, abs=1)


def test_no_standby_gives_none(tmp_path):
    path, source = vectors(tmp_path)
    assert pattern_check.standby(pattern_check.read_vectors(path), waves(source)) is None


def test_a_missing_word_line_is_counted(tmp_path):
    path, source = vectors(tmp_path)
    found = waves(source)
    found["v(xdut.wl5)"] = numpy.zeros_like(found["time"])
    assert pattern_check.check(pattern_check.read_vectors(path), found)["missing_wordlines"] == 2


def test_a_read_before_any_write_fails(tmp_path):
    source = stimulus.Stimulus()
    source.read(4, 0)
    path = tmp_path / "test.vec"
    path.write_text(source.vectors("test", "test"))
    with pytest.raises(InputError):
        pattern_check.check(pattern_check.read_vectors(path), waves(source))


def test_a_stored_word_is_read_before_any_write(tmp_path):
    source = stimulus.Stimulus(stored={4: 0x1234, 9: 0xFFFF})
    source.read(4, 0x1234)
    source.read(9, 0xFFFF)
    path = tmp_path / "test.vec"
    path.write_text(source.vectors("test", "test"))
    stored = pattern_check.read_stored(path)
    assert stored == {4: 0x1234, 9: 0xFFFF}
    accesses = pattern_check.read_vectors(path)
    assert pattern_check.check(accesses, waves(source), stored=stored)["errors"] == 0
    swapped = waves(source, q_values={0: 0xFFFF, 1: 0x1234})
    assert pattern_check.check(accesses, swapped, stored=stored)["errors"] == 2 * 11


def test_a_garbled_stored_word_fails(tmp_path):
    path = tmp_path / "test.vec"
    for line in ("* stored word 4 12345", "* stored word 16 0000", "* stored word four 1234", "* stored 4 1234"):
        path.write_text(f"* test\n{line}\n0e-9 " + " ".join(["0s"] * len(stimulus.COLUMNS)) + "\n")
        with pytest.raises(InputError):
            pattern_check.read_stored(path)


def test_garbled_or_missing_vectors_fail(tmp_path):
    path, _ = vectors(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:6] + [lines[6].replace("1s", "2s", 1)] + lines[7:]))
    with pytest.raises(InputError):
        pattern_check.read_vectors(path)
    with pytest.raises(InputError):
        pattern_check.read_vectors(tmp_path / "absent.vec")


def test_waves_that_end_early_fail(tmp_path):
    path, source = vectors(tmp_path)
    found = waves(source)
    cut = len(found["time"]) // 2
    with pytest.raises(InputError):
        pattern_check.check(pattern_check.read_vectors(path), {name: wave[:cut] for name, wave in found.items()})


def test_main_fails_without_waves(tmp_path, monkeypatch):
    path, _ = vectors(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern_check.main(["pattern_check.py", str(path)]) == 1


def test_one_bit_check_counts_only_bit_0(tmp_path):
    path, source = vectors(tmp_path)
    found = waves(source, q_values={2: 0x00F1, 3: 0x8000})
    for bit in range(1, 16):
        del found[f"v(q{bit})"]
    result = pattern_check.check(pattern_check.read_vectors(path), found, bits=1)
    assert result["errors"] == 2


def test_one_bit_check_needs_q0(tmp_path):
    path, source = vectors(tmp_path)
    found = waves(source)
    del found["v(q0)"]
    with pytest.raises(march.MarchError):
        pattern_check.check(pattern_check.read_vectors(path), found, bits=1)


def test_unknown_bit_count_is_refused(tmp_path):
    path, _ = vectors(tmp_path)
    assert pattern_check.main(["pattern_check.py", str(path), "--bits=4"]) == 2


def test_inputs_toggled_while_the_clock_is_high_are_not_sampled(tmp_path):
    source = stimulus.Stimulus(setup_hold=True)
    source.write(2, 0x00F0)
    source.read(2, 0x00F0)
    path = tmp_path / "test.vec"
    path.write_text(source.vectors("test", "test"))
    accesses = pattern_check.read_vectors(path)
    assert [(time, enable, write, word, data) for time, enable, write, word, data in accesses] == [
        (pytest.approx(20e-9), 1, 1, 2, 0x00F0), (pytest.approx(30e-9), 1, 0, 2, 0x00F0)]
    assert pattern_check.check(accesses, waves(source))["errors"] == 0


def test_input_window_of_both_timings(tmp_path):
    for setup_hold, expected in ((False, (5e-9, 5e-9)), (True, (1e-9, 0.2e-9))):
        path, _ = vectors(tmp_path)
        source = stimulus.Stimulus(setup_hold=setup_hold)
        source.write(2, 0x00F0)
        source.read(5, 0x0000)
        path.write_text(source.vectors("test", "test"))
        assert pattern_check.input_window(path) == (pytest.approx(expected[0]), pytest.approx(expected[1]))


def window_file(tmp_path, setups, holds):
    """Two accesses whose D0 changes the given times before and after each edge, in ns."""
    path = tmp_path / "window.vec"
    lines = []
    for edge, setup, hold in zip((20, 30), setups, holds):
        lines += [(edge - setup, 0, 1), (edge, 1, 1), (edge + hold, 1, 0), (edge + 5, 0, 0)]
    rows = [f"0e-9 {' '.join(['0s'] * len(stimulus.COLUMNS))}"]
    for time, clock, data in lines:
        levels = {name: 0 for name in stimulus.COLUMNS}
        levels.update(CLK=clock, EN=1, D0=data)
        rows.append(f"{time:g}e-9 " + " ".join(f"{levels[name]}s" for name in stimulus.COLUMNS))
    path.write_text("* window\n" + "\n".join(rows) + "\n")
    return path


def test_input_window_takes_the_shortest_in_either_order(tmp_path):
    for setups, holds in (((1.0, 0.6), (0.3, 0.2)), ((0.6, 1.0), (0.2, 0.3))):
        setup, hold = pattern_check.input_window(window_file(tmp_path, setups, holds))
        assert setup == pytest.approx(0.6e-9)
        assert hold == pytest.approx(0.2e-9)


def test_input_window_needs_a_clock_edge(tmp_path):
    path = tmp_path / "flat.vec"
    path.write_text("* flat\n0e-9 " + " ".join(["0s"] * len(stimulus.COLUMNS)) + "\n")
    with pytest.raises(InputError):
        pattern_check.input_window(path)
    with pytest.raises(InputError):
        pattern_check.input_window(tmp_path / "absent.vec")


def test_main_prints_the_input_window(tmp_path, monkeypatch, capsys):
    source = stimulus.Stimulus(setup_hold=True)
    source.write(2, 0x00F0)
    source.read(2, 0x00F0)
    path = tmp_path / "test.vec"
    path.write_text(source.vectors("test", "test"))
    found = waves(source)
    names = list(found)
    with open(tmp_path / "pattern.waves", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(found[name] for name in names)):
            stream.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern_check.main(["pattern_check.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0\n" in printed
    assert "input_setup_ns = 1.000\n" in printed and "input_hold_ns = 0.200\n" in printed
