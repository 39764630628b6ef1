# ---------------------------------------------------------------------------
# test_converge.py  hr figures at two integration settings
# ---------------------------------------------------------------------------

import pytest

from pocmix import converge, measure

FIGURES = {"hr3_i_db": 66.7, "hr5_i_db": 70.1, "hr3_q_db": 67.0, "hr5_q_db": 69.8, "hr_worst_db": 66.7}


def run_folder(root, name, figures, runs=1):
    for index in range(runs):
        case = root / name / "spec" / "hr" / f"tt_{index}"
        case.mkdir(parents=True)
        case.joinpath("post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return root / name


def test_figures_read_from_the_one_run(tmp_path):
    assert converge.figures(run_folder(tmp_path, "loose", FIGURES)) == FIGURES


def test_equal_runs_agree():
    assert converge.compare(FIGURES, FIGURES)[1]


@pytest.mark.parametrize("move, agree", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_one_figure_moved(move, agree):
    tight = dict(FIGURES, hr5_q_db=FIGURES["hr5_q_db"] + move)
    assert converge.compare(FIGURES, tight)[1] is agree


def test_two_runs_in_one_folder_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="2 hr runs"):
        converge.figures(run_folder(tmp_path, "loose", FIGURES, runs=2))


def test_missing_figure_fails(tmp_path):
    partial = {key: value for key, value in FIGURES.items() if key != "hr_worst_db"}
    with pytest.raises(measure.MeasureError, match="hr_worst_db"):
        converge.figures(run_folder(tmp_path, "loose", partial))


def test_main_exit_status(tmp_path, capsys):
    loose = run_folder(tmp_path, "loose", FIGURES)
    tight = run_folder(tmp_path, "tight", dict(FIGURES, hr3_i_db=64.0))
    assert converge.main(["converge", str(loose), str(loose)]) == 0
    assert converge.main(["converge", str(loose), str(tight)]) == 1
    assert "converge FAIL" in capsys.readouterr().out
