# ------------------------------------------------------------------------------------------------------------
# test_quad.py  Known answers for the quad bench's offsets and statistic
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, quad
from benches.model import BenchError

PERIOD = 1 / 2.4e9
VDD = 0.665

CELL_TEXT = """* cells
.subckt pair VDD VSS A B
Nwide  a A VSS VSS nmos_lvt l=21n nfin=16
Nnarrow b B VSS VSS nmos_lvt l=21n nfin=1
Cw_a a VSS {cwire}
.ends pair
"""


# spread over seeds

def seeded(means, sigmas, seeds=quad.SEEDS, seed=5):
    """Spacings with exactly the given mean and sample sigma over the seeds, one column a spacing."""
    noise = np.random.default_rng(seed).standard_normal((len(seeds), 4))
    noise = (noise - noise.mean(axis=0)) / noise.std(axis=0, ddof=1)
    rows = np.asarray(means) + noise * np.asarray(sigmas)
    return {seed: row for seed, row in zip(seeds, rows)}


def test_spread_reads_back_mean_and_sigma():
    means = [1e-12, -2e-12, 0.5e-12, 0.0]
    sigmas = [0.5e-12, 0.3e-12, 1e-12, 0.2e-12]
    worst, name, each, mean, sigma = quad.spread_figure(seeded(means, sigmas))
    assert each == pytest.approx([2.5e-12, 2.9e-12, 3.5e-12, 0.6e-12], rel=1e-9)
    assert mean == pytest.approx(means, abs=1e-18)
    assert sigma == pytest.approx(sigmas, rel=1e-9)
    assert worst == pytest.approx(3.5e-12, rel=1e-9)
    assert name == "180-270"


def test_spread_counts_a_negative_mean_by_its_size():
    worst, name, *_ = quad.spread_figure(seeded([-3e-12, 1e-12, 0, 0], [0.1e-12] * 4))
    assert worst == pytest.approx(3.3e-12, rel=1e-9)
    assert name == "0-90"


def test_spread_picks_the_worst_in_either_order():
    low, high = seeded([0.5e-12, 0, 0, 2e-12], [0.1e-12] * 4), seeded([2e-12, 0, 0, 0.5e-12], [0.1e-12] * 4)
    assert quad.spread_figure(low)[:2] == (pytest.approx(2.3e-12, rel=1e-9), "270-0")
    assert quad.spread_figure(high)[:2] == (pytest.approx(2.3e-12, rel=1e-9), "0-90")


def test_spread_fails_on_a_missing_seed():
    spacings = seeded([0] * 4, [1e-12] * 4)
    del spacings[7017]
    with pytest.raises(BenchError, match="7017"):
        quad.spread_figure(spacings)


def test_spread_fails_on_a_short_or_unfinished_seed():
    spacings = seeded([0] * 4, [1e-12] * 4)
    spacings[7003] = spacings[7003][:3]
    with pytest.raises(BenchError):
        quad.spread_figure(spacings)
    spacings = seeded([0] * 4, [1e-12] * 4)
    spacings[7004] = np.array([0, np.nan, 0, 0])
    with pytest.raises(BenchError):
        quad.spread_figure(spacings)


# spacing of one seed

def phase_edges(errors, cycles=8, start=0.1e-9):
    """Rising edges of CK0, CK90, CK180 and CK270, each phase late by its error (s)."""
    base = start + PERIOD * np.arange(cycles)
    return [base + index * PERIOD / 4 + error for index, error in enumerate(errors)]


def test_spacing_of_a_late_phase():
    spacing, period = quad.cycle_spacings(phase_edges([0, 2e-12, 0, 0]), 0.0, 5)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert spacing == pytest.approx([2e-12, -2e-12, 0, 0], abs=1e-16)


def test_spacing_of_an_early_phase():
    spacing, _ = quad.cycle_spacings(phase_edges([0, 0, 0, -3e-12]), 0.0, 5)
    assert spacing == pytest.approx([0, 0, -3e-12, 3e-12], abs=1e-16)


def test_spacing_fails_on_a_missing_edge():
    edges = phase_edges([0, 0, 0, 0])
    edges[2] = np.delete(edges[2], 2)
    with pytest.raises(BenchError, match="CK180"):
        quad.cycle_spacings(edges, 0.0, 5)


def test_spacing_fails_when_the_phases_run_backwards():
    edges = phase_edges([0, 0, 0, 0])
    edges[1], edges[3] = edges[3], edges[1]
    with pytest.raises(BenchError):
        quad.cycle_spacings(edges, 0.0, 5)


def test_spacing_fails_without_enough_cycles():
    with pytest.raises(BenchError, match="does not divide"):
        quad.cycle_spacings(phase_edges([0, 0, 0, 0], cycles=3), 0.0, 5)


START = 1.2e-9


def write_run(path, late=0.0, divide=2):
    """A quad run's wrdata file: the ring clock, then four phase clocks at 2.4 GHz with CK90 late by late."""
    time = np.arange(0, START + quad.QUAD_WINDOW + 20e-12, 1e-12)
    ring = np.sin(2 * np.pi * divide * time / PERIOD)
    columns = [time, VDD / 2 * (1 + ring), VDD / 2 * (1 - ring)]
    for index in range(4):
        shift = index * PERIOD / 4 + (late if index == 1 else 0.0)
        columns.append(VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (time - shift) / PERIOD))))
    np.savetxt(path, np.column_stack(columns))


def test_run_file_gives_the_late_phase(tmp_path):
    write_run(tmp_path / "quad.txt", late=1.5e-12)
    spacing, period, ring = quad.quad_spacings(tmp_path / "quad.txt", VDD, START)
    assert spacing == pytest.approx([1.5e-12, -1.5e-12, 0, 0], abs=0.05e-12)
    assert 1 / period == pytest.approx(2.4e9, rel=1e-4)
    assert ring == pytest.approx(4.8e9, rel=1e-3)


def test_run_file_read_from_a_later_start_fails_short(tmp_path):
    write_run(tmp_path / "quad.txt")
    with pytest.raises(BenchError, match="before the run's stop"):
        quad.quad_spacings(tmp_path / "quad.txt", VDD, START + 0.1e-9)


def test_run_file_fails_when_the_chain_does_not_divide(tmp_path):
    write_run(tmp_path / "quad.txt", divide=3)
    with pytest.raises(BenchError, match="divide"):
        quad.quad_spacings(tmp_path / "quad.txt", VDD, START)


def test_run_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        quad.quad_spacings(tmp_path / "none.txt", VDD, START)
    write_run(tmp_path / "quad.txt")
    lines = (tmp_path / "quad.txt").read_text().splitlines()
    garbled = list(lines)
    garbled[40] = garbled[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    with pytest.raises(measure.MeasureError):
        quad.quad_spacings(tmp_path / "garbled.txt", VDD, START)
    (tmp_path / "short.txt").write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(BenchError):
        quad.quad_spacings(tmp_path / "short.txt", VDD, START)


# threshold offsets

def test_offset_sigma_follows_the_fin_count():
    cells = quad.parse_cells(CELL_TEXT)
    instances = [(f"x{index}", "pair") for index in range(3000)]
    drawn = quad.draw_offsets(cells, 11, instances)
    offsets = np.array([drawn[name] for name, _ in instances])
    assert offsets[:, 1].std() == pytest.approx(15e-3, rel=0.05)
    assert offsets[:, 0].std() == pytest.approx(15e-3 / 4, rel=0.05)
    assert abs(offsets.mean()) < 1e-3


def test_offsets_differ_by_instance_and_repeat_by_seed():
    cells = quad.parse_cells(CELL_TEXT)
    instances = [("xa", "pair"), ("xb", "pair")]
    first = quad.draw_offsets(cells, 7001, instances)
    assert not np.allclose(first["xa"], first["xb"])
    again = quad.draw_offsets(cells, 7001, instances)
    assert all(np.array_equal(first[name], again[name]) for name in first)
    other = quad.draw_offsets(cells, 7002, instances)
    assert not np.allclose(first["xa"], other["xa"])


def test_a_device_added_to_one_cell_redraws_no_other_instance():
    cells = quad.parse_cells(CELL_TEXT + ".subckt load A\nNl A A 0 0 nmos_lvt l=21n nfin=3\n.ends load\n")
    instances = [("xl", "load"), ("xa", "pair"), ("xb", "pair")]
    before = quad.draw_offsets(cells, 7001, instances)
    ports, body = cells["load"]
    cells["load"] = (ports, ["Nm A A 0 0 nmos_lvt l=21n nfin=1", *body])
    after = quad.draw_offsets(cells, 7001, instances)
    assert len(after["xl"]) == 2
    assert all(np.array_equal(before[name], after[name]) for name in ("xa", "xb"))
    reordered = quad.draw_offsets(cells, 7001, list(reversed(instances)))
    assert all(np.array_equal(after[name], reordered[name]) for name in after)


def test_offset_netlist_gives_each_instance_its_own_copy():
    cells = quad.parse_cells(CELL_TEXT)
    instances = [("xa", "pair"), ("xb", "pair")]
    offsets = {"xa": np.array([1e-3, -2e-3]), "xb": np.array([3e-3, 4e-3])}
    copies = quad.parse_cells(quad.offset_netlist(cells, offsets, instances))
    assert set(copies) == {"pair_xa", "pair_xb"}
    devices = [line for line in copies["pair_xb"][1] if quad.is_device(line)]
    assert [line.split("delvtrand=")[1] for line in devices] == ["3.000000e-03", "4.000000e-03"]
    assert "delvtrand" not in "".join(line for line in copies["pair_xa"][1] if not quad.is_device(line))


def test_offset_netlist_keeps_one_block(monkeypatch):
    monkeypatch.setitem(quad.BLOCKS, "left", ("xa",))
    cells = quad.parse_cells(CELL_TEXT)
    instances = [("xa", "pair"), ("xb", "pair")]
    offsets = {"xa": np.array([1e-3, -2e-3]), "xb": np.array([3e-3, 4e-3])}
    copies = quad.parse_cells(quad.offset_netlist(cells, offsets, instances, blocks=["left"]))
    kept = [float(line.split("delvtrand=")[1]) for line in copies["pair_xa"][1] if quad.is_device(line)]
    zeroed = [float(line.split("delvtrand=")[1]) for line in copies["pair_xb"][1] if quad.is_device(line)]
    assert kept == [1e-3, -2e-3] and zeroed == [0.0, 0.0]


def test_cells_without_fins_or_ends_fail():
    with pytest.raises(BenchError):
        quad.parse_cells(".subckt pair A B\nNa a A 0 0 nmos_lvt l=21n nfin=2\n")
    cells = quad.parse_cells(".subckt pair A B\nNa a A 0 0 nmos_lvt l=21n\n.ends pair\n")
    with pytest.raises(BenchError, match="fin"):
        quad.draw_offsets(cells, 1, [("xa", "pair")])
    with pytest.raises(BenchError, match="sampler"):
        quad.draw_offsets(cells, 1, [("xs", "sampler")])


# band search

def bands(step=0.1e9, low=4.0e9):
    return [low + step * code for code in range(16)]


def test_band_search_keeps_the_nearer_neighbour():
    assert quad.band_search(bands(), 4.52e9) == 5
    assert quad.band_search(bands(), 4.58e9) == 6
    assert quad.band_search(bands(), 3.0e9) == 0
    assert quad.band_search(bands(), 9.0e9) == 15


def test_band_choice_and_reach():
    volts = [0.2, 0.3325, 0.465]
    table = {code: [4.3e9 + 0.05e9 * code, 4.5e9 + 0.05e9 * code, 4.7e9 + 0.05e9 * code] for code in range(16)}
    code, vi, reach = quad.band_choice(table, volts, 0.3325, 4.8e9)
    assert code == 6 and reach
    assert quad.frequency_at(volts, table[code], vi) == pytest.approx(4.8e9, rel=1e-9)
    code, vi, reach = quad.band_choice(table, volts, 0.3325, 4.2e9)
    assert code == 0 and vi == 0.2 and not reach
    code, vi, reach = quad.band_choice(table, volts, 0.3325, 5.5e9)
    assert code == 15 and vi == 0.465 and not reach


def ramp_table(low=4.3e9, step=0.05e9):
    return {code: [low + step * code, low + 0.2e9 + step * code, low + 0.4e9 + step * code] for code in range(16)}


def lazy(table):
    return quad.Bands(lambda code: table[code])


def test_shared_band_takes_the_most_chosen_and_the_lower_on_a_tie():
    assert quad.shared_band({1: (12, 0.3), 2: (13, 0.3), 3: (13, 0.4), 4: (12, 0.2), 5: (13, 0.35)}) == 13
    assert quad.shared_band({1: (13, 0.3), 2: (12, 0.3)}) == 12
    assert quad.shared_band({2: (12, 0.3), 1: (13, 0.3)}) == 12
    with pytest.raises(BenchError):
        quad.shared_band({})


def test_a_first_band_that_holds_the_target_is_read_alone():
    volts = [0.2, 0.3325, 0.465]
    table = ramp_table()
    bands = lazy(table)
    code, vi, reach = quad.band_choice(bands, volts, 0.3325, 4.8e9, first=7)
    assert code == 7 and reach is None and sorted(bands.known) == [7]
    assert quad.frequency_at(volts, table[7], vi) == pytest.approx(4.8e9, rel=1e-9)
    # band 6 is the search's answer; band 1 tops out at 4.75 GHz, so the search runs and gives band 6
    bands = lazy(table)
    code, vi, reach = quad.band_choice(bands, volts, 0.3325, 4.8e9, first=1)
    assert code == 6 and reach and 1 in bands.known
    assert quad.band_choice(lazy(table), volts, 0.3325, 4.8e9, first=None) == (6, *quad.band_choice(
        table, volts, 0.3325, 4.8e9)[1:])


def test_workers_each_take_their_own_folder_and_give_the_seeds_in_order(tmp_path):
    seen = []

    def task(place, seed):
        seen.append((place.name, seed))
        return seed * 10

    seeds = [7005, 7001, 7003, 7002, 7004]
    assert quad.on_workers(tmp_path, seeds, task, workers=2) == [70050, 70010, 70030, 70020, 70040]
    assert sorted(seen) == [("worker1", 7003), ("worker1", 7004), ("worker1", 7005), ("worker2", 7001),
                            ("worker2", 7002)]
    assert quad.on_workers(tmp_path, seeds, task, workers=1) == [70050, 70010, 70030, 70020, 70040]


def test_a_failing_seed_fails_the_workers(tmp_path):
    def task(place, seed):
        if seed == 7002:
            raise BenchError("seed 7002 stalled")
        return seed

    with pytest.raises(BenchError, match="7002"):
        quad.on_workers(tmp_path, [7001, 7002, 7003], task, workers=2)


def test_lazy_search_gives_the_full_answer_from_fewer_bands():
    volts = [0.2, 0.3325, 0.465]
    table = ramp_table()
    for target in (4.8e9, 4.2e9, 5.5e9, 4.62e9):
        bands = lazy(table)
        assert quad.band_choice(bands, volts, 0.3325, target) == quad.band_choice(table, volts, 0.3325, target)
    bands = lazy(table)
    quad.band_choice(bands, volts, 0.3325, 4.8e9)
    assert len(bands.known) <= 6


def test_reach_reads_every_band_before_it_says_no():
    volts = [0.2, 0.3325, 0.465]
    bands = lazy(ramp_table())
    assert not quad.reaches(bands, volts, 6.0e9, 0.3325)
    assert sorted(bands.known) == list(range(16))
    bands = lazy(ramp_table())
    assert quad.reaches(bands, volts, 4.5e9, 0.3325)
    assert len(bands.known) < 16


def test_reach_finds_a_band_out_of_order():
    volts = [0.2, 0.3325, 0.465]
    table = {code: [3.0e9, 3.1e9, 3.2e9] for code in range(16)}
    for odd in (0, 15):
        table = {code: [3.0e9, 3.1e9, 3.2e9] for code in range(16)}
        table[odd] = [4.1e9, 4.3e9, 4.5e9]
        bands = lazy(table)
        assert quad.reaches(bands, volts, 4.2e9, 0.3325)
        assert quad.reaches(table, volts, 4.2e9, 0.3325)


def test_lazy_bands_read_once_and_refuse_a_code_out_of_range():
    reads = []
    bands = quad.Bands(lambda code: reads.append(code) or [1.0, 2.0, 3.0])
    assert bands[3] == [1.0, 2.0, 3.0] and bands[3] == [1.0, 2.0, 3.0]
    assert reads == [3]
    with pytest.raises(BenchError):
        bands[16]


def test_vmid_reading_takes_the_latest_mean():
    volts = [0.2, 0.3, 0.4]
    bands = lazy({code: [4.0e9, 4.5e9, 5.0e9] for code in range(16)})
    means = iter([0.3, 0.35])
    at_vmid = quad.AtVmid(bands, volts, lambda: next(means))
    assert at_vmid[0] == pytest.approx(4.5e9)
    assert at_vmid[1] == pytest.approx(4.75e9)
    assert len(at_vmid) == 16


def test_ring_runs_from_its_third_full_swing():
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.where(time < 1e-9, 0.004 * np.sin(2 * np.pi * 30e9 * time), 0.6 * np.sin(2 * np.pi * 4.8e9 * time))
    since = quad.running_since(time, wave, VDD)
    assert since == pytest.approx(12 / 9.6e9, abs=2e-12)
    assert quad.running_since(time[time < 1e-9], wave[time < 1e-9], VDD) is None


def test_a_stop_is_not_read_as_a_failure():
    stopped = ("1 : condition met: stop  when time > 2.5e-10\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert not quad.FATAL.search(quad.PAUSED.sub("", stopped))
    failed = "doAnalyses: TRAN:  Timestep too small; initial timepoint\n"
    assert quad.FATAL.search(quad.PAUSED.sub("", failed))
    assert quad.FATAL.search(quad.PAUSED.sub("", stopped + failed))


def test_slow_window_reads_its_bound():
    time = np.arange(0, 2e-9, 1e-12)
    slow = np.sin(2 * np.pi * 2.0e9 * time + 0.3)
    fast = np.sin(2 * np.pi * 4.8e9 * time + 0.3)
    assert quad.window_rate(time, fast, 0.5e-9, 0.8e-9, 0.25) == pytest.approx(4.8e9, rel=1e-3)
    bound = quad.window_rate(time, slow, 0.56e-9, 0.86e-9, 0.25)
    assert bound == pytest.approx(1 / 0.3e-9) and bound > 2.0e9 and bound < 4.2e9


def test_chatter_of_a_ring_not_started_reads_no_crossings():
    time = np.arange(0, 2e-9, 1e-12)
    chatter = 0.005 * np.sin(2 * np.pi * 40e9 * time)
    assert quad.swing_crossings(time, chatter, 0.16).size == 0
    assert quad.window_rate(time, chatter, 0.5e-9, 0.8e-9, 0.16) == pytest.approx(1 / 0.3e-9)
    started = np.where(time < 1e-9, chatter, 0.6 * np.sin(2 * np.pi * 4.8e9 * time))
    found = quad.swing_crossings(time, started, 0.16)
    assert found.min() > 1e-9 and np.diff(found) == pytest.approx(1 / 9.6e9, rel=1e-3)


# split table

def write_split(path, sigma3):
    """A quad_split.csv with the given worst 3 sigma (ps) for each block."""
    lines = ["block,err3s_ps,worst," + ",".join(f"sigma3_{name}_ps" for name in quad.SPACINGS) + ","
             + ",".join(f"mean_{name}_ps" for name in quad.SPACINGS) + ",seeds,stalled"]
    for block, value in sigma3.items():
        lines.append(f"{block},{value + 0.1:.3f},0-90,{value:.3f},{value / 2:.3f},0.1,0.1,0.1,0,0,0,30,")
    path.write_text("\n".join(lines) + "\n")


def test_split_table_flags_a_block_over_its_share(tmp_path):
    write_split(tmp_path / "split.csv", {"bias": 0.5, "vco": 0.7, "div2": 1.2, "buffers": 1.0, "samplers": 0.1})
    text = quad.split_table({"cc": (tmp_path / "split.csv", "a test run")}, "a test")
    rows = text.split("   * - ")[2:]
    assert all("- 30\n" in row or row.endswith("- 30") for row in rows)
    over = {row.split()[0]: "(over)" in row for row in rows}
    assert over == {"bias": False, "vco": False, "div2": True, "buffers": False, "samplers": False}
    write_split(tmp_path / "split.csv", {"bias": 0.5, "vco": 0.9, "div2": 0.8, "buffers": 1.2, "samplers": 0.1})
    text = quad.split_table({"cc": (tmp_path / "split.csv", "a test run")}, "a test")
    over = {row.split()[0]: "(over)" in row for row in text.split("   * - ")[2:]}
    assert over == {"bias": False, "vco": True, "div2": False, "buffers": True, "samplers": False}


def test_split_table_names_a_block_not_run(tmp_path):
    write_split(tmp_path / "split.csv", {"bias": 0.5, "vco": 0.7, "div2": 1.2, "buffers": 1.0})
    text = quad.split_table({"cc": (tmp_path / "split.csv", "a test run")}, "a test")
    assert "   * - samplers\n     - not run" in text


def test_split_table_fails_on_a_garbled_or_missing_file(tmp_path):
    write_split(tmp_path / "split.csv", {"bias": 0.5, "vco": 0.7})
    text = (tmp_path / "split.csv").read_text().replace("0.700", "seven")
    (tmp_path / "garbled.csv").write_text(text)
    with pytest.raises(BenchError):
        quad.split_table({"cc": (tmp_path / "garbled.csv", "a test run")}, "a test")
    (tmp_path / "other.csv").write_text((tmp_path / "split.csv").read_text().replace("bias,", "pump,"))
    with pytest.raises(BenchError, match="pump"):
        quad.split_table({"cc": (tmp_path / "other.csv", "a test run")}, "a test")
    with pytest.raises(BenchError):
        quad.split_table({"cc": (tmp_path / "none.csv", "a test run")}, "a test")


def test_run_file_fails_when_the_ring_stalls(tmp_path):
    write_run(tmp_path / "quad.txt")
    data = np.loadtxt(tmp_path / "quad.txt")
    data[:, 1] = data[:, 2] = VDD
    np.savetxt(tmp_path / "stalled.txt", data)
    with pytest.raises(BenchError, match="ring does not run"):
        quad.quad_spacings(tmp_path / "stalled.txt", VDD, START)


def test_band_file_reads_a_seed_without_band(tmp_path):
    rows = ["seed,band,vi_v"] + [f"{seed},{seed % 16},0.33" for seed in quad.SEEDS if seed != 7022] + ["7022,none,"]
    (tmp_path / "bands.csv").write_text("\n".join(rows) + "\n")
    chosen = quad.read_seeds(tmp_path / "bands.csv")
    assert chosen[7022] is None and chosen[7001] == (7001 % 16, 0.33)
    (tmp_path / "short.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(BenchError, match="7022"):
        quad.read_seeds(tmp_path / "short.csv")
    (tmp_path / "garbled.csv").write_text("\n".join(rows).replace("0.33", "x", 1) + "\n")
    with pytest.raises(BenchError):
        quad.read_seeds(tmp_path / "garbled.csv")


def test_split_names_unknown_blocks(monkeypatch, tmp_path):
    monkeypatch.setenv("QUAD_SPLIT_BLOCKS", "buffers,pump")
    with pytest.raises(BenchError, match="pump"):
        quad.split_run(tmp_path, "header", {}, {}, {}, {})


# ngspice session

RC_DECK = """* rc under a stepped source
Vin in 0 0
R1 in out 1k
C1 out 0 1p
.end
"""


def test_session_stops_past_each_time_and_takes_an_alter(tmp_path):
    session = quad.Session(tmp_path, "rc", RC_DECK)
    try:
        run = quad.Run(session, ("v(in)", "v(out)"), "10p", 10e-9)
        run.advance(1e-9)
        assert 1e-9 <= run.wave[-1, 0] < 1.02e-9
        session.command("alter vin 1")
        run.advance(8e-9)
        assert 8e-9 <= run.wave[-1, 0] < 8.02e-9
        assert run.wave[-1, 2] == pytest.approx(1 - np.exp(-7), abs=0.01)
        assert run.wave[run.wave[:, 0] < 1e-9, 2].max() < 1e-6
    finally:
        session.close()


def test_session_on_a_broken_deck_fails(tmp_path):
    session = quad.Session(tmp_path, "broken", "* broken\nR1 a\n.end\n")
    try:
        with pytest.raises(BenchError, match="refused"):
            quad.Run(session, ("v(a)",), "10p", 1e-9).advance(0.5e-9)
        with pytest.raises(BenchError, match="refused"):
            session.checked("alter vnone 1")
    finally:
        session.close()


# operating point fallbacks and presets

LADDER_DECK = "* deck\n.option rshunt=1e9 klu\nR1 a 0 1k\n.end\n"


class FakeSession:
    """A session whose operating point holds only for the option lines that pass converges(option)."""

    converges = staticmethod(lambda option: True)
    opened = []

    def __init__(self, folder, name, body):
        self.name, self.body = name, body
        FakeSession.opened.append(self)

    def close(self):
        pass


class FakeRun:
    def __init__(self, session, vectors, step, stop):
        self.session = session

    def advance(self, when):
        option = quad_option(self.session.body)
        if not FakeSession.converges(option):
            raise quad.OperatingPointFailed(f"no operating point for {option}")


def quad_option(body):
    return next(line for line in body.splitlines() if line.startswith(".option"))


@pytest.fixture
def fake_sessions(monkeypatch):
    monkeypatch.setattr(quad, "Session", FakeSession)
    monkeypatch.setattr(quad, "Run", FakeRun)
    monkeypatch.setattr(FakeSession, "opened", [])
    monkeypatch.setattr(FakeSession, "converges", staticmethod(lambda option: True))
    return FakeSession


def test_started_run_takes_its_own_options_first(fake_sessions):
    run, change = quad.started_run("unused", "quad_7001", LADDER_DECK, (), "3p", 1e-9)
    assert change is None
    assert [session.name for session in fake_sessions.opened] == ["quad_7001"]


def test_started_run_takes_only_the_shared_ladder(fake_sessions):
    fake_sessions.converges = staticmethod(lambda option: "klu" not in option and "1e+10" in option)
    run, change = quad.started_run("unused", "quad_7001", LADDER_DECK, (), "3p", 1e-9)
    assert change == "rshunt=1e+10 in place of 1e9"
    options = [quad_option(session.body) for session in fake_sessions.opened]
    assert options == [".option rshunt=1e9 klu", ".option rshunt=1e9", ".option rshunt=1e+10"]
    assert not any(".ic" in session.body or "gmin" in session.body for session in fake_sessions.opened)


def test_started_run_fails_when_the_ladder_runs_out(fake_sessions):
    fake_sessions.converges = staticmethod(lambda option: False)
    with pytest.raises(quad.OperatingPointFailed):
        quad.started_run("unused", "quad_7001", LADDER_DECK, (), "3p", 1e-9)
    assert len(fake_sessions.opened) == 4


def fake_chain(monkeypatch, scan_fallbacks, quad_fallbacks, short_seeds=()):
    """full_run over fake ring scans and quad runs, with fallbacks on the named seeds and no band at 4.2 GHz
    on short_seeds. Seed 7000 + k has spacings of k times (0.1, -0.1, 0, 0) ps. Row seeds 7002 to 7004 choose
    band 12 and the other row seeds band 11. Gives each seed's first band as its scan was asked."""
    firsts = {}
    def ring_run(folder, parts, corner, filter_values, seed, reach=True, first=None):
        change = "the default solver in place of KLU" if seed in scan_fallbacks else None
        low = (seed not in short_seeds) if reach else None
        firsts[seed] = first
        code = first if first is not None else 11 + (seed in (7002, 7003, 7004))
        return code, 0.33, 4.8e9, True if reach else None, low, {code: [4.7e9, 4.8e9, 4.9e9]}, change

    def quad_run(folder, parts, corner, filter_values, seed, code, vi, tag="", expected=None):
        change = "rshunt=1e10 in place of 1e9" if seed in quad_fallbacks else None
        return np.array([1e-13, -1e-13, 0, 0]) * (seed - 7000), 1 / 2.4e9, 4.8e9, change

    monkeypatch.setattr(quad, "ring_run", ring_run)
    monkeypatch.setattr(quad, "quad_run", quad_run)
    monkeypatch.setattr(quad, "seed_cells", lambda folder, cells, seed: f"cells_{seed}.sp")
    return firsts


def test_full_run_counts_each_seed_that_fell_back_once(monkeypatch, tmp_path):
    fake_chain(monkeypatch, scan_fallbacks={7003, 7010}, quad_fallbacks={7010, 7030})
    *_, misses, fallen_back = quad.full_run(tmp_path, "header", {}, {"vdd": VDD}, {})
    assert fallen_back == [7003, 7010, 7030] and misses == 0
    fake_chain(monkeypatch, scan_fallbacks=set(), quad_fallbacks=set())
    assert quad.full_run(tmp_path, "header", {}, {"vdd": VDD}, {})[-1] == []


def test_full_run_scans_later_seeds_from_the_row_seeds_band(monkeypatch, tmp_path):
    firsts = fake_chain(monkeypatch, set(), set())
    chosen, *_ = quad.full_run(tmp_path, "header", {}, {"vdd": VDD}, {})
    assert all(firsts[seed] is None for seed in quad.ROW_SEEDS)
    assert all(firsts[seed] == 11 for seed in quad.SEEDS[30:])
    assert chosen[7002] == (12, 0.33) and chosen[7031] == (11, 0.33)
    lines = (tmp_path / "quad_seeds.csv").read_text().splitlines()
    assert [line.split(",")[0] for line in lines[1:]] == [str(seed) for seed in quad.SEEDS]


def test_full_run_counts_band_misses_on_the_row_seeds_alone(monkeypatch, tmp_path):
    fake_chain(monkeypatch, set(), set(), short_seeds={7004, 7030, 7031, 7090})
    chosen, spacings, misses, _ = quad.full_run(tmp_path, "header", {}, {"vdd": VDD}, {})
    assert misses == 2
    assert sorted(spacings) == list(range(7001, 7101)) and len(chosen) == 100


def test_main_prints_the_figure_over_the_row_seeds_and_over_all(monkeypatch, tmp_path, capsys):
    fake_chain(monkeypatch, set(), set())
    monkeypatch.setattr(quad, "parse_cells", lambda text: {cell: ([], []) for cell in quad.CELLS})
    monkeypatch.setattr(quad, "filter_parts", lambda text, corner: {})
    (tmp_path / "cells.sp").write_text("* cells\n")
    for name, value in {"DIR": str(tmp_path), "HEADER": "header.sp", "NETLIST": str(tmp_path / "cells.sp"),
                        "CORNER": "ss", "VDD": "0.665", "TEMP": "125", "RSCALE": "1.2", "CSCALE": "1.2",
                        "CCM": "1"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("QUAD_SPLIT", raising=False)
    quad.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 0.1 ps times 1 to n: mean (n + 1) / 20 ps, sample sigma 0.1 ps times the root of n (n + 1) / 12
    assert float(printed["err3s_ps"]) == pytest.approx(1.55 + 0.3 * (30 * 31 / 12) ** 0.5, abs=1e-3)
    assert float(printed["err3s_100_ps"]) == pytest.approx(5.05 + 0.3 * (100 * 101 / 12) ** 0.5, abs=1e-3)


def test_main_prints_the_fallback_count(monkeypatch, tmp_path, capsys):
    fake_chain(monkeypatch, scan_fallbacks={7002}, quad_fallbacks={7005, 7006})
    monkeypatch.setattr(quad, "parse_cells", lambda text: {cell: ([], []) for cell in quad.CELLS})
    monkeypatch.setattr(quad, "filter_parts", lambda text, corner: {})
    (tmp_path / "cells.sp").write_text("* cells\n")
    for name, value in {"DIR": str(tmp_path), "HEADER": "header.sp", "NETLIST": str(tmp_path / "cells.sp"),
                        "CORNER": "ss", "VDD": "0.665", "TEMP": "125", "RSCALE": "1.2", "CSCALE": "1.2",
                        "CCM": "1"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("QUAD_SPLIT", raising=False)
    quad.main()
    printed = capsys.readouterr().out
    assert "op_fallback_seeds = 3\n" in printed
    assert "7002, 7005, 7006" in printed


def test_both_decks_carry_the_preset_and_no_own_fallbacks(monkeypatch):
    decks = {}

    def started_run(folder, name, body, vectors, step, stop):
        decks[name] = body
        raise quad.OperatingPointFailed("stop here")

    monkeypatch.setattr(quad, "started_run", started_run)
    corner = {"vdd": VDD, "ccm": 1}
    with pytest.raises(quad.OperatingPointFailed):
        quad.ring_run("unused", [], corner, {}, 7001)
    with pytest.raises(quad.OperatingPointFailed):
        quad.quad_run("unused", [], corner, {}, 7001, 11, 0.33)
    assert set(decks) == {"ring_7001", "quad_7001"}
    for body in decks.values():
        assert "v(xvco.p1)=0 v(xvco.p2)=0.665" in body
        assert "v(qp)=0.665 v(qn)=0.3 v(ip)=0.3 v(in)=0.665 v(xvco.det)=0" in body
        assert body.count(".option") == 1 and "rshunt=1e9 klu" in body
    assert not hasattr(quad, "FALLBACK_OPTIONS") and not hasattr(quad, "DETECTOR_START")


def test_split_table_merges_one_mode_from_two_runs(tmp_path):
    write_split(tmp_path / "first.csv", {"vco": 0.7, "div2": 1.2})
    write_split(tmp_path / "second.csv", {"bias": 0.2, "buffers": 1.0, "samplers": 0.1})
    quad.write_split_table([str(tmp_path / "split.rst"), f"cc={tmp_path / 'first.csv'}:run one",
                            f"cc={tmp_path / 'second.csv'}:run two"])
    text = (tmp_path / "split.rst").read_text()
    assert "not run" not in text and "run one and run two" in text
    rows = {row.split()[0]: row for row in text.split("   * - ")[2:]}
    assert "- 0.700" in rows["vco"] and "- 0.200" in rows["bias"] and "(over)" in rows["div2"]
    assert "(over)" not in rows["buffers"]
    write_split(tmp_path / "again.csv", {"div2": 0.5})
    with pytest.raises(BenchError, match="div2"):
        quad.write_split_table([str(tmp_path / "split.rst"), f"cc={tmp_path / 'first.csv'}:run one",
                                f"cc={tmp_path / 'again.csv'}:run three"])
