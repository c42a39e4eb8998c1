import dataclasses
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import bench, record  # noqa: E402


@pytest.fixture
def known():
    return model.load_parameters(CASES / "model_parameters.toml")


def parts_with(currents_ua, offsets_mv):
    """One part whose every cell draws the same current, with the offsets given per column."""
    currents = numpy.full((1, model.COLUMNS, 2), float(currents_ua))
    return model.Parts(currents, numpy.asarray(offsets_mv, dtype=float).reshape(1, model.COLUMNS))


# Split

def test_known_slope_and_delay_give_a_known_split(known):
    # 10 uA into 20 fF is 0.5 mV/ps; code 3 fires 200 ps after the fall starts
    assert model.split_mv(dataclasses.replace(known, imbalance_mv=0.0), 3, 10.0) == pytest.approx(100.0, rel=1e-9)


def test_imbalance_helps_a_one_and_costs_a_zero(known):
    assert model.split_mv(known, 3, 10.0, value=1) == pytest.approx(105.0, rel=1e-9)
    assert model.split_mv(known, 3, 10.0, value=0) == pytest.approx(95.0, rel=1e-9)
    assert model.split_mv(known, 3, 10.0) == pytest.approx(95.0, rel=1e-9)


def test_split_scales_with_current_and_code(known):
    splits = model.split_mv(known, numpy.arange(model.CODES), numpy.full(model.CODES, 20.0), value=1)
    assert splits == pytest.approx(5.0 + 20.0 * numpy.arange(50, 450, 50) / 20.0, rel=1e-9)


def test_ramped_current_draws_half_the_charge_of_its_ramp(known):
    ramped = dataclasses.replace(known, ramp_ps=100.0, imbalance_mv=0.0)
    # Code 3, 200 ps after the start: 150 ps at 10 uA into 20 fF
    assert model.split_mv(ramped, 3, 10.0) == pytest.approx(75.0, rel=1e-9)
    # Code 0, 50 ps into the ramp: 50 * 50 / 200 ps at 10 uA
    assert model.split_mv(ramped, 0, 10.0) == pytest.approx(6.25, rel=1e-9)
    # The end of the ramp joins both pieces
    assert model.split.charge_window_ps(100.0, 100.0) == pytest.approx(50.0)


def test_ramp_fit_recovers_a_known_start_and_ramp():
    moments = numpy.linspace(600.0, 900.0, 41)
    charge = 10.0 * model.split.charge_window_ps(moments - 520.0, 240.0) * 1e-3
    fit = bench.ramp(moments, charge, 10.0)
    assert fit["start_ps"] == pytest.approx(520.0, abs=0.5)
    assert fit["ramp_ps"] == pytest.approx(240.0, abs=1.0)


def test_no_discharge_before_the_fall_starts(known):
    early = dataclasses.replace(known, start_ps=600.0, imbalance_mv=0.0)
    assert model.split_mv(early, 0, 10.0) == 0.0
    assert model.split_mv(early, 1, 10.0) == 0.0


def test_a_read_value_other_than_0_or_1_fails(known):
    with pytest.raises(ValueError):
        model.split_mv(known, 0, 10.0, value=2)


# Reads

def test_a_code_with_no_margin_fails(known):
    flat = dataclasses.replace(known, imbalance_mv=0.0)
    split = float(model.split_mv(flat, 2, 10.0))
    # Word 0xFFFF reads 1 in every column first, then 0: offset +split leaves the 1 no margin
    exact = model.passes(flat, parts_with(10.0, numpy.full(model.COLUMNS, split)))
    assert not exact[0, 2, 0].any()
    assert exact[0, 2, 1].all()
    assert exact[0, 3].all()
    # Offset -split leaves the 0 no margin
    exact = model.passes(flat, parts_with(10.0, numpy.full(model.COLUMNS, -split)))
    assert exact[0, 2, 0].all()
    assert not exact[0, 2, 1].any()


def test_pass_array_shapes(known):
    parts = model.draw_parts(known, 5, seed=3)
    assert parts.currents_ua.shape == (5, model.COLUMNS, 2)
    assert parts.offsets_mv.shape == (5, model.COLUMNS)
    reads = model.passes(known, parts)
    assert reads.shape == (5, model.CODES, 2, model.COLUMNS)
    assert model.part_passes(reads).shape == (5, model.CODES)


@pytest.mark.parametrize("column", [0, 15])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_worst_column_sets_the_part_in_either_place_and_sign(known, column, sign):
    flat = dataclasses.replace(known, imbalance_mv=0.0)
    offsets = numpy.zeros(model.COLUMNS)
    # 70 mV of offset needs code 2 (75 mV) on the side it opposes
    offsets[column] = 70.0 * sign
    part = model.part_passes(model.passes(flat, parts_with(10.0, offsets)))[0]
    assert part.tolist() == [False, False, True, True, True, True, True, True]
    assert model.first_pass(part[None])[0] == 2


@pytest.mark.parametrize("word", [0xFFFF, 0x0000, 0x5555, 0xAAAA])
def test_word_and_complement_in_both_orders(known, word):
    flat = dataclasses.replace(known, imbalance_mv=0.0)
    offsets = numpy.zeros(model.COLUMNS)
    offsets[4] = 40.0
    reads = model.passes(flat, parts_with(10.0, offsets), word=word)
    # Column 4 reads 1 in the word when bit 4 is set, in the complement otherwise; that read alone fails at code 0
    failing = 0 if word >> 4 & 1 else 1
    assert not reads[0, 0, failing, 4]
    assert reads[0, 0, 1 - failing, 4]
    assert reads[0, 0, :, [column for column in range(model.COLUMNS) if column != 4]].all()
    assert reads[0, 1].all()


def test_each_column_reads_its_own_cell(known):
    flat = dataclasses.replace(known, imbalance_mv=0.0)
    currents = numpy.full((1, model.COLUMNS, 2), 10.0)
    currents[0, 9, 1] = 1.0
    reads = model.passes(flat, model.Parts(currents, numpy.full((1, model.COLUMNS), 10.0)), word=0xFFFF)
    # The weak cell of column 9 holds the 1, read first, and fails there up to code 3 (10 mV at 200 ps)
    assert reads[0, :4, 0, 9].tolist() == [False, False, False, False]
    assert reads[0, 4:, 0, 9].all()
    assert reads[0, :, 1, 9].all()


def test_first_pass_and_pick():
    part = numpy.array([[False, True, True, True, True, True, True, True],
                        [False] * 8,
                        [False] * 7 + [True],
                        [True] * 8])
    assert model.first_pass(part).tolist() == [1, -1, 7, 0]
    assert model.pick(model.first_pass(part)).tolist() == [2, -1, -1, 1]


def test_nominal_code_repeats_with_its_seed(known):
    assert model.nominal_code(known, 200, seed=5) == model.nominal_code(known, 200, seed=5)
    first, chosen = model.nominal_code(known, 200, seed=5)
    assert chosen == first + 1


def test_nominal_code_of_a_part_that_never_passes(known):
    weak = dataclasses.replace(known, read_current_ua=1e-3, read_sigma_ua=0.0)
    assert model.nominal_code(weak, 50) == (-1, -1)


def test_draws_repeat_and_differ_by_seed(known):
    first, again, other = (model.draw_parts(known, 4, seed) for seed in (1, 1, 2))
    assert numpy.array_equal(first.offsets_mv, again.offsets_mv)
    assert not numpy.array_equal(first.offsets_mv, other.offsets_mv)
    assert numpy.std(model.draw_parts(known, 2000).offsets_mv) == pytest.approx(12.0, rel=0.05)


# Parameter files

@pytest.mark.parametrize("case", ["missing", "garbled", "seven_codes", "negative", "negative_ramp", "bad_side", "unknown",
                                  "broken"])
def test_garbled_or_missing_parameters_fail(case):
    with pytest.raises(model.ParameterError):
        model.load_parameters(CASES / f"model_parameters_{case}.toml")


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "none.toml")


# Bench measurements

def test_numbers_with_suffixes():
    assert bench.number("8.8f") == pytest.approx(8.8e-15)
    assert bench.number("2.874e-17") == pytest.approx(2.874e-17)
    assert bench.number("1meg") == pytest.approx(1e6)
    for garbled in ("f8.8", "8.8.8", ""):
        with pytest.raises(bench.BenchError):
            bench.number(garbled)


def test_bitline_wire_from_a_netlist():
    column = bench.subckt((CASES / "model_column.spice").read_text(), "column")
    assert bench.wire_ff(column, "bl") == pytest.approx(0.25 + 8.8 + 6.2, rel=1e-9)
    assert bench.wire_ff(column, "blb") == pytest.approx(6.2 + 4.0, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.subckt((CASES / "model_column.spice").read_text(), "replica")


def test_row_wire_keeps_the_lines_coupled_to_each_other():
    column = bench.subckt((CASES / "model_row.spice").read_text(), "column")
    wire = bench.row_wire(column)
    assert wire == {("fb", "wl"): pytest.approx(1.0), ("wl", "0"): pytest.approx(2.0),
                    ("rwl", "wl"): pytest.approx(0.04), ("rwl", "vddw"): pytest.approx(0.5),
                    ("rwl", "0"): pytest.approx(0.25), ("fb", "0"): pytest.approx(0.1),
                    ("vddw", "0"): pytest.approx(0.3)}
    lines = bench.row_wire_lines(wire, "a")
    assert "Cwa0 fba 0 1.6f" in lines and "Cwa1 fba wla 16f" in lines
    with pytest.raises(bench.BenchError):
        bench.row_wire(column, row=3)


def test_sense_wire_couples_to_the_amplifier_nodes():
    column = bench.subckt((CASES / "model_row.spice").read_text(), "column")
    amplifier = [".subckt sense_amp BL BLB SAE Q VDD VSS", "XTAIL TAIL SAE tail_1 VSS sg13_lv_nmos w=0.8u $ tail",
                 ".ends sense_amp"]
    lines = bench.sense_wired(amplifier, column)
    assert lines[0] == ".subckt model_sense_wired BL BLB SAE Q VDD VSS" and lines[-1] == ".ends model_sense_wired"
    assert "XTAIL TAIL SAE tail_1 VSS sg13_lv_nmos w=0.8u" in lines
    assert {"Cwire1 SAE midt 0.9f", "Cwire2 SAE outc 0.7f", "Cwire3 SAE VDD 0.6f", "Cwire4 SAE VSS 0.01f"} <= set(lines)
    with pytest.raises(bench.BenchError):
        bench.sense_wired(amplifier, bench.subckt((CASES / "model_column.spice").read_text(), "column"))


def test_every_path_carries_the_whole_decode_front_end():
    control = [".subckt control ACC DEC_DONE RD WER VDD VSS",
               "XDD4P1 DEC_DONE DD3 VDD VDD sg13_lv_pmos w=0.3u $ row gate", "CDD3 DD3 VSS 2f $ wire",
               "XDDRP1 DEC_REPLICA DD3 VDD VDD sg13_lv_pmos w=0.3u $ replica start",
               "XWRWGN2 wrwg_1 DEC_DONE wrwg_2 VSS sg13_lv_nmos w=1u", "XRDPDP RDP RDPB VDD VDD sg13_lv_pmos w=3u",
               "XRDPGN2 rdpg_1 DEC_DONE rdpg_2 VSS sg13_lv_nmos w=1u",
               "XRWLRGN1 RWLRB DEC_REPLICA rwlrg_1 VSS sg13_lv_nmos w=0.8u",
               "XSAEGN1 SAEB SAET saeg_1 VSS sg13_lv_nmos w=0.6u", ".ends control"]
    text = bench.copies(control)
    assert ".subckt model_decode_done ACC DEC_DONE DEC_REPLICA VDD VSS\nXDD4P1 DEC_DONE DD3 VDD VDD sg13_lv_pmos w=0.3u\n" \
           "CDD3 DD3 VSS 2f\nXDDRP1 DEC_REPLICA DD3 VDD VDD sg13_lv_pmos w=0.3u\n.ends model_decode_done" in text
    assert ".subckt model_replica_start DEC_REPLICA RD RWLR VDD VSS\nXRWLRGN1 RWLRB DEC_REPLICA rwlrg_1" in text
    assert "XWRWGN2 wrwg_1 DEC_DONE wrwg_2 VSS sg13_lv_nmos w=1u\n.ends model_write_window_gate" in text
    row, replica = bench.front("row"), bench.front(3)
    assert "Xdecoderow accrow decrow decreplicarow vdd 0 model_decode_done" in row
    assert "Xpulserow accrow vdd decrow rdp vdd 0 model_row_pulse" in row
    assert "Xstartrow decreplicarow vdd rwlrloadrow vdd 0 model_replica_start" in row
    assert "Xstart3 decreplica3 vdd rwlr3 vdd 0 model_replica_start" in replica
    assert "Xpulse3 acc3 vdd dec3 rdpload3 vdd 0 model_row_pulse" in replica
    assert "Xwindow3 acc3 dec3 0 wrwb3 vdd 0 model_write_window_gate" in replica


def test_rows_take_wrw_from_the_control_window_driver_and_trail():
    control = [".subckt control WRWB TRL WRW VDD VSS",
               "XWRWDN1 WRW WRWB wrwd_1 VSS sg13_lv_nmos w=1u $ holds WRW low",
               "XWRWDH WRW TRL VDD VDD sg13_lv_pmos w=0.15u l=0.5u", "XWRWGP1 WRWB ACC VDD VDD sg13_lv_pmos w=0.5u",
               ".ends control"]
    timer = [".subckt write_timer WRW ACCB WD WRPB TEND TRL VDD VSS",
             "XTRL1N trl_1 ACCB VSS VSS sg13_lv_nmos w=0.3u", "XTM1P timer_1 WD VDD VDD sg13_lv_pmos w=0.6u",
             "XTRL4P TRL trl_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u", ".ends write_timer"]
    text = bench.window_copies(control, timer)
    assert ".subckt model_write_window WRWB TRL WRW VDD VSS\nXWRWDN1 WRW WRWB wrwd_1 VSS sg13_lv_nmos w=1u\n" \
           "XWRWDH WRW TRL VDD VDD sg13_lv_pmos w=0.15u l=0.5u\n.ends model_write_window" in text
    assert ".subckt model_write_trail ACCB TRL VDD VSS\nXTRL1N trl_1 ACCB VSS VSS sg13_lv_nmos w=0.3u\n" \
           "XTRL4P TRL trl_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u\n.ends model_write_trail" in text
    assert "XWRWGP1" not in text and "XTM1P" not in text
    lines = bench.window([(1.0, 5.8)], [(1.0, 5.8), (10.0, 13.0)])
    assert "Vaccb accb_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 5.8n 0 5.85n {vdd} 10n {vdd} 10.05n 0 13n 0 13.05n {vdd})" \
           in lines
    assert "Xwindow wrwb trl wrw vdd 0 model_write_window" in lines
    with pytest.raises(bench.BenchError):
        bench.window_copies(control[:1] + control[-1:], timer)


def test_replica_cells_start_from_the_given_state():
    lines = bench.replica_ic(3, {"q": 0.001, "qb": 1.08, "q2": 0.7257})
    assert len(lines) == model.COLUMNS
    assert lines[0] == ".ic v(xreplica3.xactive0.q)=0.001 v(xreplica3.xactive0.qb)=1.08 v(xreplica3.xactive0.q2)=0.7257"
    assert lines[15].startswith(".ic v(xreplica3.xactive15.q)=")


def test_effective_capacitance_with_the_partner_floating():
    # 20 fF to ground on each side and 6 fF between: 26 + 20 * 6 / 20
    assert bench.effective_ff(26.0, 26.0, 6.0) == pytest.approx(32.0, rel=1e-9)
    # No coupling leaves the self capacitance
    assert bench.effective_ff(26.0, 30.0, 0.0) == pytest.approx(26.0, rel=1e-9)
    # A partner with less to ground follows more and costs more split
    assert bench.effective_ff(26.0, 16.0, 6.0) > bench.effective_ff(26.0, 36.0, 6.0)
    with pytest.raises(bench.BenchError):
        bench.effective_ff(5.0, 26.0, 6.0)


def test_slow_side_in_both_orders():
    assert bench.slow_value([20.0, 30.0]) == 0
    assert bench.slow_value([30.0, 20.0]) == 1
    with pytest.raises(bench.BenchError):
        bench.slow_value([30.0, float("nan")])


def test_printed_values_must_appear_once():
    text = "bl_self_ff = 2.62e+01\nbl_coupling_ff = 6.8e+00\nbl_coupling_ff = 6.9e+00\n"
    assert bench.printed(text, ["bl_self_ff"]) == {"bl_self_ff": pytest.approx(26.2)}
    with pytest.raises(bench.BenchError):
        bench.printed(text, ["bl_coupling_ff"])
    with pytest.raises(bench.BenchError):
        bench.printed(text, ["blb_self_ff"])


def test_crossing_of_a_known_ramp():
    time = numpy.linspace(0, 1e-9, 101)
    wave = numpy.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    assert bench.crossing(time, wave, 0.6, 0.0) == pytest.approx(0.45e-9, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, wave, 0.6, 0.0, rising=False)


def test_header_draws_mismatch_with_its_own_seed():
    text = ("* corner\n.lib /pdk/cornerMOSlv.lib mos_ss\n.lib /pdk/cornerMOShv.lib mos_ss\n"
            ".option seed=1 reltol=1e-3 method=gear klu\n.temp -40\n")
    drawn = bench.header(text, mismatch=True, seed=11)
    assert ".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n" in drawn
    assert ".lib /pdk/cornerMOShv.lib mos_ss\n" in drawn
    assert "seed=1 " not in drawn and drawn.rstrip().endswith(".option seed=11")
    assert bench.header(drawn).count("mos_ss_mismatch") == 0
    assert "reltol=0.0001" in bench.header(text, reltol=1e-4)
    with pytest.raises(bench.BenchError):
        bench.header("* corner\n.option reltol=1e-3\n", mismatch=True)


# Whole-macro reference

def macro_waves(splits_mv, sae_ns=(1.0, 1.0), q_right=(True, True)):
    """Waveforms of the reference's four cycles: SAE fires sae_ns after RDP in each read, and column n of the
    read of value v has BL less BLB of splits_mv[v][n] at SAE (positive for a 1)."""
    from stimulus import edge
    vdd, step = 1.2, 5e-12
    accesses = bench.macro_accesses(1)
    time = numpy.arange(0.0, accesses.end_ns * 1e-9, step)
    waves = {"time": time, "v(clk)": numpy.zeros_like(time), "v(xdut.rdp)": numpy.zeros_like(time),
             "v(xdut.sae)": numpy.zeros_like(time)}
    for column in range(model.COLUMNS):
        waves[f"v(xdut.xcolumn{column}.bl)"] = numpy.full_like(time, vdd)
        waves[f"v(xdut.xcolumn{column}.blb)"] = numpy.full_like(time, vdd)
    for bit in range(16):
        waves[f"v(q{bit})"] = numpy.zeros_like(time)
    q_level = numpy.zeros_like(time)
    for cycle, (operation, _, value, _) in enumerate(accesses.accesses):
        start = edge(cycle) * 1e-9
        waves["v(clk)"] += vdd * ((time >= start) & (time < start + 5e-9))
        if operation != "read":
            continue
        read = value & 1
        origin, fired = start + 0.5e-9, start + 0.5e-9 + sae_ns[read] * 1e-9
        waves["v(xdut.rdp)"] += vdd * numpy.clip((time - origin) / 0.1e-9 + 0.5, 0, 1) * (time < start + 4e-9)
        waves["v(xdut.sae)"] += vdd * numpy.clip((time - fired) / 0.1e-9 + 0.5, 0, 1) * (time < start + 4e-9)
        window = (time >= start) & (time < start + 4e-9)
        for column in range(model.COLUMNS):
            ramp = numpy.clip((time - origin) / (fired - origin), 0, None) * splits_mv[read][column] * 1e-3
            side = "blb" if read else "bl"
            waves[f"v(xdut.xcolumn{column}.{side})"] = numpy.where(window, vdd - ramp,
                                                                   waves[f"v(xdut.xcolumn{column}.{side})"])
        level = vdd * (read == 1) if q_right[read] else vdd * (read == 0)
        q_level = numpy.where(time >= start + 2e-9, level, q_level)
    for bit in range(16):
        waves[f"v(q{bit})"] = q_level.copy()
    return waves, accesses


def test_macro_accesses_write_and_read_word_15_both_ways():
    accesses = bench.macro_accesses(3).accesses
    assert accesses == [("write", 15, 0xFFFF, 3), ("read", 15, 0xFFFF, 3), ("write", 15, 0x0000, 3),
                        ("read", 15, 0x0000, 3)]


def test_macro_split_of_every_column_in_both_orders():
    ones = [30.0 + column for column in range(model.COLUMNS)]
    zeros = [50.0 - column for column in range(model.COLUMNS)]
    for first, second in ((ones, zeros), (zeros, ones)):
        waves, accesses = macro_waves([second, first], sae_ns=(0.8, 0.6))
        reads = bench.macro_reads(waves, accesses, 1.2)
        assert [read["value"] for read in reads] == [0, 1]
        assert reads[0]["splits_mv"] == pytest.approx(second, abs=0.05)
        assert reads[1]["splits_mv"] == pytest.approx(first, abs=0.05)
        assert reads[0]["sae_ps"] == pytest.approx(800, abs=1)
        assert reads[1]["sae_ps"] == pytest.approx(600, abs=1)
        assert all(read["correct"] for read in reads)


def test_macro_wrong_read_is_flagged():
    waves, accesses = macro_waves([[40.0] * 16, [40.0] * 16], q_right=(True, False))
    reads = bench.macro_reads(waves, accesses, 1.2)
    assert reads[0]["correct"] and not reads[1]["correct"]


def test_macro_without_sae_or_a_column_fails():
    waves, accesses = macro_waves([[40.0] * 16, [40.0] * 16])
    silent = dict(waves, **{"v(xdut.sae)": numpy.zeros_like(waves["time"])})
    with pytest.raises(bench.BenchError):
        bench.macro_reads(silent, accesses, 1.2)
    missing = {name: wave for name, wave in waves.items() if name != "v(xdut.xcolumn7.blb)"}
    with pytest.raises(bench.march.MarchError):
        bench.macro_reads(missing, accesses, 1.2)


def test_macro_netlist_adds_only_the_missing_library_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = ".subckt row_decoder A0 VDD VSS\n.ends row_decoder\n"
    path = bench.macro_netlist(tmp_path, netlist, text)
    written = path.read_text()
    assert written.startswith(f'.include "{netlist}"')
    assert ".subckt array_bias" in written and ".subckt row_decoder" not in written
    assert ".include" not in written.split("\n", 1)[1]


# Parameter record

def test_record_writes_parameters_that_read_back(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "record.py"), str(CASES / "model_run"), "--out",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = tmp_path / "tt_1p20V_25C.toml"
    assert written.read_text().startswith("# Generated by model/record.py from the run ")
    parameters = model.load_parameters(written)
    assert parameters.sae_ps[2] == pytest.approx(665.823)
    assert parameters.start_ps == pytest.approx(542.34)
    assert parameters.ramp_ps == pytest.approx(120.5)
    assert parameters.bitline_ff == pytest.approx(33.135)
    assert parameters.slow_value == 0


@pytest.mark.parametrize("run", ["model_garbled_run", "missing_run"])
def test_record_fails_on_a_garbled_or_missing_run(tmp_path, run):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "record.py"), str(CASES / run), "--out",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert not list(tmp_path.iterdir())


def test_committed_parameters_load():
    files = sorted((ROOT / "model" / "parameters").glob("*.toml"))
    assert len(files) == 5
    for path in files:
        parameters = model.load_parameters(path)
        assert parameters.corner == path.stem
        print(f"{path.stem}: code {model.nominal_code(parameters)[1]}")
