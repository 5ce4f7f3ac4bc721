import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import main_job  # noqa: E402


def run(out, bench, text, corner="tt"):
    folder = out / "spec" / bench / f"{corner}_flo_400000000.0"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)
    return folder


def test_figures_of_a_finished_run(tmp_path):
    folder = run(tmp_path, "notch", "gain_untrimmed_db = 11.5\nnote: moved +0.0004\nrejection_untrimmed_db = 41.87\n")
    assert main_job.run_folder(tmp_path, "notch", "tt") == folder
    assert main_job.figures(folder) == {"gain_untrimmed_db": 11.5, "rejection_untrimmed_db": 41.87}


def test_a_run_that_did_not_finish_fails(tmp_path):
    folder = run(tmp_path, "passband", None)
    with pytest.raises(main_job.JobError, match="no post.log"):
        main_job.figures(folder)


def test_a_garbled_figure_fails(tmp_path):
    folder = run(tmp_path, "passband", "gain_db = eleven\n")
    with pytest.raises(main_job.JobError, match="not a figure"):
        main_job.figures(folder)


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(main_job.JobError, match="found 0"):
        main_job.run_folder(tmp_path, "notch", "tt")
    run(tmp_path, "notch", "", corner="tt")
    (tmp_path / "spec" / "notch" / "tt_flo_500000000.0").mkdir()
    with pytest.raises(main_job.JobError, match="found 2"):
        main_job.run_folder(tmp_path, "notch", "tt")


def test_commands_give_rltones_to_the_passband_deck_alone(tmp_path):
    found = main_job.commands("tt", tmp_path)
    assert set(found) == {"passband", "notch"}
    def settings(command):
        return [command[k + 1] for k, word in enumerate(command) if word == "--at"]
    assert settings(found["passband"]) == ["flo=400e6", "rltones=0"]
    assert settings(found["notch"]) == ["flo=400e6"]
    for bench, command in found.items():
        assert command[command.index("--out") + 1] == str(tmp_path / bench)
        assert command[3] == bench and "--corner" in command and command[command.index("--corner") + 1] == "tt"
