import pytest

from nerpipe import budget


def write_run(folder, name, iterations, points=1000, half_phases=None, extra="", deck="deck\n.end\n"):
    run = folder / "spec" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    text = "No. of Data Rows : 12\n"
    if half_phases is not None:
        text += f"half_phases = {half_phases}\n"
    if iterations is not None:
        text += f"Total iterations = {iterations}\n\nTransient timepoints = {points}\n\nAccepted timepoints = {points}\n"
    (run / "run.log").write_text(text + extra + "ngspice-45 done\n")


def figures(tmp_path, capsys, *options):
    status = budget.main([str(tmp_path), *options])
    printed = capsys.readouterr()
    return status, printed.out + printed.err


def test_totals_and_half_phases(tmp_path, capsys):
    write_run(tmp_path, "converter/tt", 150_000, half_phases=150)
    write_run(tmp_path, "startup/tt", 40_000)
    status, text = figures(tmp_path, capsys)
    assert status == 0
    assert "total of 2 runs" in text and "190000" in text
    assert "converter at tt 1000 iterations a half-phase" in text


def test_converter_over_its_half_phase_limit(tmp_path, capsys):
    write_run(tmp_path, "converter/tt", 220_000, half_phases=100)
    status, text = figures(tmp_path, capsys)
    assert status == 1
    assert "budget-converter: unmet (converter at tt 2200 iterations" in text


@pytest.mark.parametrize("order", [(260_000, 90_000), (90_000, 260_000)])
def test_largest_run_in_either_order(tmp_path, capsys, order):
    write_run(tmp_path, "settling/tt", order[0])
    write_run(tmp_path, "startup/tt", order[1])
    status, text = figures(tmp_path, capsys)
    assert status == 1
    worst = "settling/tt" if order[0] > order[1] else "startup/tt"
    assert f"largest run {worst} 260000 iterations" in text


def test_total_limit(tmp_path, capsys):
    for corner in range(11):
        write_run(tmp_path, f"settling/c{corner}", 240_000)
    status, text = figures(tmp_path, capsys)
    assert status == 1
    assert "budget-total: unmet (whole run 2640000 iterations" in text


def test_pending_row_holds_an_unmet_limit_open(tmp_path, capsys):
    write_run(tmp_path, "converter/tt", 220_000, half_phases=100)
    pending = tmp_path / "pending"
    pending.write_text("# open rows\nbudget-converter still twice the aim after three attempts\n")
    status, text = figures(tmp_path, capsys, "--pending", str(pending))
    assert status == 0
    assert "budget-converter: unmet, listed in signoff/pending" in text


def test_pending_row_of_a_met_limit_fails(tmp_path, capsys):
    write_run(tmp_path, "startup/tt", 40_000)
    pending = tmp_path / "pending"
    pending.write_text("budget-run no run may exceed the limit\n")
    status, text = figures(tmp_path, capsys, "--pending", str(pending))
    assert status == 1
    assert "must leave signoff/pending" in text


def test_wall_time_is_printed_and_gates_nothing(tmp_path, capsys):
    write_run(tmp_path, "startup/tt", 40_000)
    status, text = figures(tmp_path, capsys, "--wall", "2100")
    assert status == 0 and "ci-time: met (make check 35.0 minutes" in text
    status, text = figures(tmp_path, capsys, "--wall", "4800")
    assert status == 0 and "ci-time: unmet (make check 80.0 minutes" in text


@pytest.mark.parametrize("order", [(15_800, 9_000), (9_000, 15_800)])
def test_largest_matching_sample_in_either_order(tmp_path, capsys, order):
    write_run(tmp_path, "matching/tt_sample_1", order[0])
    write_run(tmp_path, "matching/tt_sample_2", order[1])
    status, text = figures(tmp_path, capsys)
    assert status == 1
    worst = "tt_sample_1" if order[0] > order[1] else "tt_sample_2"
    assert f"largest matching sample matching/{worst} 15800 iterations, limit 12000" in text


def test_run_without_counts_fails(tmp_path, capsys):
    write_run(tmp_path, "startup/tt", 40_000)
    write_run(tmp_path, "settling/tt", None)
    status, text = figures(tmp_path, capsys)
    assert status == 1
    assert "settling/tt/run.log: no 'Total iterations' line" in text


def test_garbled_count_fails(tmp_path, capsys):
    write_run(tmp_path, "startup/tt", 40_000, extra="Total iterations = 4x000\n")
    status, text = figures(tmp_path, capsys)
    assert status == 1
    assert "cannot read the total iterations" in text


def test_converter_without_half_phases_fails(tmp_path, capsys):
    write_run(tmp_path, "converter/tt", 100_000)
    assert figures(tmp_path, capsys)[0] == 1


def test_empty_folder_fails(tmp_path, capsys):
    assert figures(tmp_path, capsys)[0] == 1
    assert figures(tmp_path / "none", capsys)[0] == 1


def test_fault_runs_are_counted_and_signoff_logs_skipped(tmp_path, capsys):
    write_run(tmp_path, "stability/tt", 2_000)
    fault = tmp_path / "faults" / "miller_quarter"
    write_run(fault / "run", "stability/tt", 3_000)
    (fault / "run.log").write_text("signoff 1.6c: nerpipe\nFAIL  spec\n")
    status, text = figures(tmp_path, capsys)
    assert status == 0
    assert "faults/miller_quarter/stability/tt" in text
    assert "total of 2 runs" in text and "5000" in text


def test_deck_without_counts_under_a_fault_fails(tmp_path, capsys):
    write_run(tmp_path, "stability/tt", 2_000)
    write_run(tmp_path / "faults" / "miller_quarter" / "run", "stability/tt", None)
    status, text = figures(tmp_path, capsys)
    assert status != 0
    assert "no 'Total iterations' line" in text


RESET_DECK = "deck\n.control\ntran 1n 1u\nrusage totiter\nreset\ntran 1n 1u\nrusage totiter\n.endc\n.end\n"
SECOND_BLOCK = "Total iterations = 85000\n\nAccepted timepoints = 900\n"


def test_blocks_between_resets_are_summed(tmp_path, capsys):
    write_run(tmp_path, "settling/tt", 30_000, points=100, extra=SECOND_BLOCK, deck=RESET_DECK)
    status, text = figures(tmp_path, capsys)
    assert status == 0
    assert "total of 1 runs" in text and "115000" in text and "1000" in text


def test_count_missing_for_a_reset_block_fails(tmp_path, capsys):
    write_run(tmp_path, "settling/tt", 30_000, deck=RESET_DECK)
    status, text = figures(tmp_path, capsys)
    assert status != 0
    assert "1 'Total iterations' lines for 2 blocks" in text


def test_cumulative_count_printed_twice_fails(tmp_path, capsys):
    write_run(tmp_path, "startup/tt", 30_000, extra=SECOND_BLOCK)
    status, text = figures(tmp_path, capsys)
    assert status != 0
    assert "2 'Total iterations' lines for 1 blocks" in text


def test_runs_of_further_configurations_are_counted_by_name(tmp_path, capsys):
    main, extra = tmp_path / "nerpipe", tmp_path / "opamp"
    write_run(main, "startup/tt", 40_000)
    write_run(extra, "opamp_gain/tt", 7_000)
    status = budget.main([str(main), str(extra)])
    text = capsys.readouterr().out
    assert status == 0
    assert "opamp:opamp_gain/tt" in text and "total of 2 runs" in text and "47000" in text


def test_further_configuration_without_runs_is_printed(tmp_path, capsys):
    main, extra = tmp_path / "nerpipe", tmp_path / "sccore"
    write_run(main, "startup/tt", 40_000)
    extra.mkdir()
    status = budget.main([str(main), str(extra)])
    assert status == 0
    assert "budget: sccore: no ngspice runs" in capsys.readouterr().out


def test_missing_further_folder_fails(tmp_path, capsys):
    main = tmp_path / "nerpipe"
    write_run(main, "startup/tt", 40_000)
    status = budget.main([str(main), str(tmp_path / "opamp")])
    assert status == 1
    assert "no signoff output folder" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(40_000, 25_000), (25_000, 40_000)])
def test_model_decks_of_a_corner_add_up(tmp_path, capsys, order):
    write_run(tmp_path, "model/ss_cold/stage", order[0])
    write_run(tmp_path, "model/ss_cold/noise", 1_000)
    write_run(tmp_path, "model/ss_hot/stage", order[1])
    write_run(tmp_path, "model/ss_hot/noise", 1_000)
    status, text = figures(tmp_path, capsys)
    assert status == 0
    worst = "model/ss_cold" if order[0] > order[1] else "model/ss_hot"
    assert f"budget-model: met (largest model corner {worst} 41000 iterations, limit 60000)" in text


def test_model_corner_over_its_limit(tmp_path, capsys):
    write_run(tmp_path, "model/tt/stage", 55_000)
    write_run(tmp_path, "model/tt/comparator_fine", 6_000)
    status, text = figures(tmp_path, capsys)
    assert status == 1
    assert "budget-model: unmet (largest model corner model/tt 61000 iterations" in text
