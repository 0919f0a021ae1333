import pytest

from scripts import load_step_table


def write_folder(spec, corner, vdd, run, post):
    folder = spec / "load_step" / f"{corner}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    (folder / "post.log").write_text(post)


POST = ("settling_ms = 0.0412\nrelease_settling_ms = 0.036\nstep_deviation_mv = 4.76\n"
        "release_deviation_mv = 1.105\nrelease_peak_mv = 18.56\n")


def every_folder(spec, post=POST):
    for number, corner in enumerate(load_step_table.CORNERS):
        for vdd in load_step_table.INPUTS:
            write_folder(spec, corner, vdd, f"undershoot_mv = {39 + number}.113\n", post)


def test_rows_in_order_with_their_figures(tmp_path):
    every_folder(tmp_path)
    table = load_step_table.rows(tmp_path)
    assert [label for label, _ in table][:3] == ["tt, 2.5 V", "tt, 3.6 V", "ss_cold, 2.5 V"]
    assert table[0][1] == ["39.1", "4.8", "0.041", "18.6", "1.1", "0.036"]
    assert table[-1][1][0] == "42.1"
    text = load_step_table.render(table)
    assert text.count("   * - ") == 1 + 8


def test_missing_figure_fails(tmp_path):
    every_folder(tmp_path, POST.replace("release_peak_mv = 18.56\n", "release_peak_mv = nan?\n"))
    with pytest.raises(SystemExit, match="release_peak_mv"):
        load_step_table.rows(tmp_path)


def test_missing_folder_fails(tmp_path):
    write_folder(tmp_path, "tt", "2.5", "undershoot_mv = 39.1\n", POST)
    with pytest.raises(SystemExit, match="no file"):
        load_step_table.rows(tmp_path)
