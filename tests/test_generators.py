import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cycles  # noqa: E402
import gen_array  # noqa: E402
import gen_benches  # noqa: E402


def instances(text, pattern):
    return [line for line in text.splitlines() if re.match(pattern, line)]


# ARRAY

def test_array_holds_the_critical_rows_and_loads():
    text = gen_array.build()
    assert len(instances(text, r"Xcell_r")) == 4 * 16
    assert len(instances(text, r"Xload_r")) == 12 * 16 * 2
    assert len(instances(text, r"Xdummy_c")) == 16 * 2
    rows = {int(m) for m in re.findall(r"^Xcell_r(\d+)_", text, re.M)}
    assert rows == {0, 7, 8, 15}


def test_full_array_has_every_cell_and_no_wire_elements():
    text = gen_array.build_full()
    assert ".subckt array_full " in text
    assert len(instances(text, r"Xcell_r")) == 256
    assert len(instances(text, r"Xdummy_c\d+_[lr] VSS WLR VSS ")) == 32
    assert not instances(text, r"Xload_r")
    assert not instances(text, r"[RC]")
    assert "WLRF" not in text


def test_far_cell_sits_at_the_far_ends_with_its_nodes_as_ports():
    text = gen_array.build()
    assert "Xcell_r15_c14 bl14_s3 blb14_s3 wl15_s3 q_r15_c14 qb_r15_c14 VDD VSS bitcell" in text
    assert "Xcell_r0_c0 bl0_s0 blb0_s0 wl0_s0 q_r0_c0 qb_r0_c0 VDD VSS bitcell" in text
    assert re.search(r"^Rwlr_3 wlr_s2 WLRF ", text, re.M)


def test_wire_capacitance_sits_on_load_cells_only():
    text = gen_array.build()
    # 16 cells of 2.855 um in four pieces: 11.42 um of 0.14 um met1 at 0.125 ohm/sq
    resistance = float(re.search(r"^Rbl0_0 BL0 bl0_s0 (\S+)", text, re.M).group(1))
    assert resistance == pytest.approx(11.42 * 0.125 / 0.14, rel=0.01)
    # rows 1 to 3 are loads in the first piece, row 0 real: three cells at 0.53 fF
    capacitance = float(re.search(r"^Cbl0_0 bl0_s0 VSS (\S+)f", text, re.M).group(1))
    assert capacitance == pytest.approx(3 * 0.53, rel=0.01)
    # a load row's wordline piece spans four cells at 0.94 fF; a real row's has none
    capacitance = float(re.search(r"^Cwl3_0 wl3_s0 VSS (\S+)f", text, re.M).group(1))
    assert capacitance == pytest.approx(4 * 0.94, rel=0.01)
    assert not re.search(r"^Cwl15_", text, re.M)
    assert re.search(r"^Rwl15_0 WL15 wl15_s0 ", text, re.M)


def test_column_load_merges_fifteen_rows_per_bitline():
    text = gen_array.build_column()
    assert len(instances(text, r"Xcell_r15_c")) == 16
    widths = [float(w) for w in re.findall(r"^Xload_s\d_c3_l bl3_s\d \S+ \S+ \S+ \S+ w=(\S+)", text, re.M)]
    assert widths == pytest.approx([1.68, 1.68, 1.68, 1.26])
    assert sum(widths) == pytest.approx(15 * 0.42)
    # the far piece carries three load rows, the far cell its own share
    capacitance = float(re.search(r"^Cbl3_3 bl3_s3 VSS (\S+)f", text, re.M).group(1))
    assert capacitance == pytest.approx(3 * 0.53, rel=0.01)


def test_every_device_has_junctions():
    for text in (gen_array.build(), gen_array.build_full(), gen_array.build_column()):
        for line in instances(text, r"X\S+ .*sky130_fd_pr__nfet_01v8"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen_array.main(["--out", str(tmp_path / "none")])


# PATTERN AND PHASES

def test_checkerboard_words():
    assert cycles.checkerboard(0, 0) == 0x00
    assert cycles.checkerboard(0, 1) == 0xFF
    assert cycles.checkerboard(7, 0) == 0x00        # odd row, inverted
    assert cycles.checkerboard(8, 0) == 0xFF        # even row, inverted
    assert cycles.checkerboard(15, 1) == 0x00


def test_rows_that_differ_only_in_a4_hold_opposite_words():
    for column in (0, 1):
        assert cycles.checkerboard(0, column) ^ cycles.checkerboard(8, column) == 0xFF
        assert cycles.checkerboard(7, column) ^ cycles.checkerboard(15, column) == 0xFF


def test_function_sequence_order():
    sequence = cycles.function_sequence()
    assert len(sequence) == 32
    assert [c.write for c in sequence] == [True] * 8 + [False] * 8 + [True] * 8 + [False] * 8
    assert sequence[0].address == 0 and sequence[7].address == 31
    assert sequence[16].word == sequence[0].word ^ 0xFF
    assert all(c.trim == 1 and c.assist for c in sequence)


def test_waveform_edges():
    wave = cycles.Waveform()
    wave.set(1.0, 1)
    wave.set(3.0, 0)
    assert wave.pwl() == "pwl(0n 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)"


def test_waveform_overlapping_edge_fails():
    wave = cycles.Waveform()
    wave.set(1.0, 1)
    with pytest.raises(ValueError):
        wave.set(1.05, 0)


def test_write_and_read_phases():
    signals = cycles.waveforms([cycles.Cycle(True, 30, 0xFF), cycles.Cycle(False, 30)])
    assert signals["WREN"].points[1:3] == [(0.3, 0), (0.4, 1)]
    assert (4.5, 1) in signals["WREN"].points and (4.6, 0) in signals["WREN"].points
    assert (12.5, 0) in signals["SAE"].points and (12.6, 1) in signals["SAE"].points
    assert all(time < 10 for time, _ in signals["WREN"].points)


# BENCHES

def test_function_deck_expects_each_word():
    deck = gen_benches.function_deck()
    reads = re.findall(r"^meas tran dout_c(\d+)_b(\d) find v\(dout\d\) at=(\S+)n", deck, re.M)
    assert len(reads) == 16 * 8
    # cycle 8 reads row 0, A0 = 0, which holds 0x00; cycle 9 reads 0xFF
    assert "let bit_errors = bit_errors + (dout_c8_b0 gt half)" in deck
    assert "let bit_errors = bit_errors + (dout_c9_b0 lt half)" in deck
    assert "let bit_errors = bit_errors + (dout_c24_b0 lt half)" in deck
    assert ("8", "0", "89.5") in reads


def test_trim_deck_flips_the_cell_at_every_code():
    deck = gen_benches.nbl_trim_deck()
    lines = re.findall(r"meas tran level_code(\d) min v\((\S+)\)", deck)
    assert lines == [("0", "xload.blb14_s3"), ("1", "xload.bl14_s3"), ("2", "xload.blb14_s3"), ("3", "xload.bl14_s3")]
    assert "let step0 = level_code0_mv - level_code1_mv" in deck


def test_decks_print_only_after_a_complete_transient():
    for build in (gen_benches.function_deck, gen_benches.nbl_deck, gen_benches.access_deck, gen_benches.nbl_skew_deck):
        deck = build()
        guard = deck.index("let t_end = time[length(time) - 1]")
        assert deck.index("  print ", guard) > guard
        assert "print" not in deck[:guard].replace("set wr_vecnames", "")


# WREN SKEW

def test_skew_deck_moves_wren_to_both_ends_of_the_window():
    deck = gen_benches.nbl_skew_deck()
    wren = next(line for line in deck.splitlines() if line.startswith("Vwren "))
    pchb = next(line for line in deck.splitlines() if line.startswith("Vpchb "))
    assert "0.3n 0 0.4n {vdd}" in wren
    assert "10n 0 10.1n {vdd}" in wren and "10n 0 10.1n {vdd}" in pchb
    assert "20.8n 0 20.9n {vdd}" in wren
    assert "14.5n {vdd} 14.6n 0" in wren and "24.5n {vdd} 24.6n 0" in wren


def test_skew_deck_measures_each_write_on_its_own_line_and_cycle():
    deck = gen_benches.nbl_skew_deck()
    levels = re.findall(r"meas tran level_(\w+) min v\((\S+)\) from=(\S+) to=(\S+)", deck)
    assert levels == [("early", "xload.blb14_s3", "10n", "14.5n"), ("late", "xload.bl14_s3", "20n", "24.5n")]
    assert "meas tran t_bitline_low when v(xload.bl14_s3)=$&tenth fall=1 from=20n to=30n" in deck
    assert "meas tran t_clamp_open when v(clamp_g)=half fall=1 from=20n to=30n" in deck
    assert "meas tran t_fire_gate when v(fire0_b)=half rise=1 from=20n to=30n" in deck
    assert "let clamp_after_bitline_ps = (t_clamp_open - t_bitline_low) * 1e12" in deck
    assert "print level_early_mv level_late_mv fire_high_late_mv clamp_after_bitline_ps" in deck


def test_skew_deck_without_a_step_fails():
    with pytest.raises(ValueError):
        gen_benches.nbl_skew_deck(step_ps=0)


def test_vmin_counts_a_bit_only_when_resolved():
    deck = gen_benches.vmin_deck()
    assert "let half = $trial / 2" in deck
    assert "(q_c0_b0 lt half)" in deck and "(q_c1_b0 gt -half)" in deck
    assert deck.count("alterparam vdd = $trial") == 2


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen_benches.main(["--out", str(tmp_path / "none")])


# ASSIST OFF

def test_energy_deck_measures_the_assisted_write_then_the_unassisted_one():
    deck = gen_benches.energy_deck()
    nblen = next(line for line in deck.splitlines() if line.startswith("Vnblen "))
    # high from the start, low for the third cycle (20 to 30 ns) only
    assert "20n {vdd} 20.1n 0 30n 0 30.1n {vdd}" in nblen
    assert "integ i(vsupply) from=10n to=20n" in deck
    assert "integ i(vsupply) from=20n to=30n" in deck
    assert "print write_pj write_off_pj" in deck


def test_margin_deck_without_the_assist_holds_nblen_low():
    on, off = gen_benches.write_margin_deck(), gen_benches.write_margin_deck(assist=False)
    assert "Vnblen nblen_source 0 0" in off
    assert "Vnblen nblen_source 0 0\n" not in on
    assert off.count("dc vwl_margin") == on.count("dc vwl_margin") == 2


def test_relocated_deck_reaches_the_spice_folder(tmp_path):
    out = tmp_path / "decks"
    out.mkdir()
    text = gen_benches.relocated(".include ../spice/terneg.spice\n", out)
    path = text.split()[1]
    assert (out / path).resolve() == gen_benches.SPICE / "terneg.spice"
    bench = gen_benches.SPICE.parent / "bench"
    assert gen_benches.relocated(".include ../spice/terneg.spice\n", bench) == ".include ../spice/terneg.spice\n"


# LOW-VOLTAGE BAND

def test_band_table_picks_each_band():
    assert cycles.band_table(1.8) is cycles.NOMINAL
    assert cycles.band_table(1.5) is cycles.NOMINAL
    assert cycles.band_table(1.49).cycle_ns == 15.0
    assert cycles.band_table(1.3).cycle_ns == 15.0
    assert cycles.band_table(1.29).cycle_ns == 25.0
    assert cycles.band_table(cycles.LOW_BAND_FLOOR).cycle_ns == 25.0


def test_band_table_below_floor_fails():
    with pytest.raises(ValueError):
        cycles.band_table(cycles.LOW_BAND_FLOOR - 0.01)


def test_band_tables_keep_the_phase_order():
    for _, table in cycles.LOW_BAND:
        assert table.wordline_write[1] < table.write_enable[1] < table.precharge_off[1]
        assert table.sense[1] < table.precharge_off[1] <= table.cycle_ns
        assert table.wordline_read[1] <= table.sense[0]


def test_low_band_function_reads_at_the_end_of_each_cycle():
    deck = gen_benches.function_low_band_deck()
    reads = re.findall(r"^meas tran dout_c(\d+)_b0 find v\(dout0\) at=(\S+)n", deck, re.M)
    assert ("8", "224.5") in reads
    assert "tran 0.2n 800n" in deck
    # the first write's WREN rises with WLEN, 0.3 ns into the 25 ns cycle
    assert "0.3n 0 0.4n {vdd}" in deck


def test_row_pairs_differ_in_a4_alone_and_hold_both_levels():
    sequence = cycles.row_pair_sequence()
    writes = [cycle for cycle in sequence if cycle.write]
    reads = [cycle for cycle in sequence if not cycle.write]
    assert [(cycle.address, cycle.word) for cycle in writes] == [(cycle.address, cycle.word) for cycle in reads]
    rows = [cycle.row for cycle in writes]
    assert rows == [0, 8, 7, 15]
    assert rows[0] ^ rows[1] == 8 and rows[2] ^ rows[3] == 8
    assert all(0 < cycle.word < 0xFF for cycle in writes)
    assert len({cycle.word for cycle in writes}) == len(writes)


def test_row_pairs_deck_expects_row_8s_word():
    deck = gen_benches.row_pairs_deck()
    # cycle 5 reads row 8, which holds 0xF0
    assert "let bit_errors = bit_errors + (dout_c5_b0 gt half)" in deck
    assert "let bit_errors = bit_errors + (dout_c5_b7 lt half)" in deck
    assert "tran 0.1n 80n" in deck
# WEAK CELL AND WRITE LEVEL

def test_weak_column_load_swaps_only_the_far_cell_of_bit_7():
    lines = gen_benches.weak_column_load()
    weak = [line for line in lines if line.startswith("X") and line.endswith(" bitcell_weak")]
    assert weak == ["Xcell_r15_c14 bl14_s3 blb14_s3 wl15_s3 q_r15_c14 qb_r15_c14 VDD VSS bitcell_weak"]
    assert sum(line.endswith(" bitcell") for line in lines) == 15
    assert lines[-1] == ".ends column_load_weak"


def test_weak_column_load_without_the_far_cell_fails(tmp_path, monkeypatch):
    fake = tmp_path / "column_load.spice"
    fake.write_text(".subckt column_load A B\nXcell_r15_c12 a b wl VDD VSS bitcell\n.ends column_load\n")
    monkeypatch.setattr(gen_benches, "COLUMN_LOAD", fake)
    with pytest.raises(ValueError):
        gen_benches.weak_column_load()


def test_weak_cell_deck_writes_without_the_assist_then_with_it():
    deck = gen_benches.weak_cell_deck()
    table = gen_benches.WEAK_CELL_TABLE
    cycle = table.cycle_ns
    nblen = next(line for line in deck.splitlines() if line.startswith("Vnblen "))
    # low for the second cycle only
    assert f"{cycle:g}n {{vdd}} {cycle + 0.1:g}n 0 {2 * cycle:g}n 0 {2 * cycle + 0.1:g}n {{vdd}}" in nblen
    assert f"meas tran split_off find split at={2 * cycle - 0.5:g}n" in deck
    assert "let unassisted_fail = split_off gt 0" in deck
    assert f"meas tran t_flip when split=0 fall=1 from={3 * cycle:g}n" in deck
    assert "let flip_ns = (t_flip - t_fire) * 1e9" in deck
    assert " column_load_weak\n" in deck and ".subckt bitcell_weak " in deck


def test_write_level_deck_sweeps_each_cell_on_its_own():
    deck = gen_benches.write_level_deck()
    supplies = gen_benches.LEVEL_SUPPLIES_MV
    assert deck.count("dc vbl ") == deck.count("dc vbl_weak ") == len(supplies)
    assert deck.count("unlet flip") == 2 * len(supplies)
    assert "dc vbl 1.2 -0.7 -2m" in deck
    assert "print needed_1200_mv" in deck and "print weak_needed_1200_mv" in deck


def test_low_band_levels_report_the_fire_against_the_release():
    deck = gen_benches.nbl_low_band_deck()
    table = gen_benches.LOW_BAND_LEVELS
    release = 2 * table.cycle_ns + table.write_enable[1]
    assert f"let fire_to_release_code3_ns = {release:g} - t_fire_code3 * 1e9" in deck
    assert "meas tran level_code1 min v(xload.blb14_s3)" in deck
    assert "meas tran level_code3 min v(xload.bl14_s3)" in deck
