import pytest

from sprig import budget


def test_figure_takes_every_run():
    runs = {"tt_sample_1": {"offset_mv": 2.0}, "tt_sample_2": {"offset_mv": -4.0}}
    assert list(budget.figure(runs, "offset_mv")) == [2.0, -4.0]


def test_a_run_without_the_figure_stops_the_budget():
    runs = {"tt": {"pp_mv": 140.0}, "ff_hot": {}}
    with pytest.raises(budget.BudgetError, match="1 of 2 runs printed no pp_mv"):
        budget.figure(runs, "pp_mv")


def test_unsettled_figures_are_read_and_marked(case, monkeypatch):
    folder = case / "spec" / "ripple" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("* unsettled run: pp_mv = 139.9\n* unsettled run: mean_v = 7.95\nripple: why\n")
    monkeypatch.setattr(budget, "OUT", case.parent)
    monkeypatch.setattr(budget.subprocess, "run", lambda *arguments, **options: None)
    runs, unsettled = budget.simulate("ripple", case.name)
    assert unsettled and runs == {"tt": {"pp_mv": 139.9, "mean_v": 7.95}}
