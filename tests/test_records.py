# Crossings and results record tests

import pytest

from pulley import crossings, results


def test_crossings_keep_the_own_run_and_the_rows_judged_everywhere():
    text = "\n".join([
        "balance fs_low_cold: vlim_v=0.389, k_det=-0.27",
        "balance fs_low_cold temp=0: vlim_v=0.3894, k_det=-0.47",
        "loop fs_low_cold cwell=100p target=0.05: pm_deg=71.5",
        "row refresh_dip, missed on the schematic: 20.7 mV (at most 20) at fs_low_cold",
        "row function_tt, missed on the schematic: 0.38 V",
    ])
    figures, verdicts = crossings.summarise(text, {"refresh_dip"})
    assert figures == ["vlim_v=0.389, k_det=-0.27", "pm_deg=71.5"]
    assert verdicts == ["row refresh_dip, missed on the schematic: 20.7 mV (at most 20) at fs_low_cold"]


def test_rows_that_name_their_corners_are_left_out_of_the_crossings():
    rows = crossings.corner_free_rows()
    assert "wakeup" in rows and "refresh_dip" in rows
    assert "function_tt" not in rows and "hold_droop" not in rows and "residual_stretch" not in rows


def test_results_read_the_printed_figures(tmp_path):
    (tmp_path / "run.log").write_text("residual_mv = 1.5\nnoise\n")
    (tmp_path / "post.log").write_text("wake_us = 2.42\nrail_ok = 1\nwake: no trace\n")
    assert results.figures_of(tmp_path) == {"residual_mv": 1.5, "wake_us": 2.42, "rail_ok": 1.0}


def test_results_name_the_extracted_and_schematic_cells(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in ("pb_det.spice", "pb_ota.spice", "pb_ctl.schematic.spice"):
        (folder / name).write_text("* netlist\n")
    assert results.netlists(tmp_path) == (["pb_det", "pb_ota"], ["pb_ctl"])
    text = results.sources(tmp_path)
    assert "extracted layouts of pb_det, pb_ota" in text
    assert "schematics of pb_ctl" in text
    (folder / "pb_det.spice").unlink()
    (folder / "pb_ota.spice").unlink()
    assert results.sources(tmp_path) == "Every figure is from the schematic."
    with pytest.raises(SystemExit):
        results.netlists(tmp_path / "none")


def test_crossings_name_the_cells_over_every_run(tmp_path):
    for run, names in (("wake_tt", ("pb_ota.spice", "pb_hold.spice", "pb_ctl.schematic.spice")),
                       ("balance_tt", ("pb_det.spice", "pb_ref.schematic.spice"))):
        folder = tmp_path / run / "netlists"
        folder.mkdir(parents=True)
        for name in names:
            (folder / name).write_text("* netlist\n")
    text = crossings.netlist_sources(tmp_path)
    assert "extracted layouts of pb_det, pb_hold, pb_ota," in text
    assert "schematics of pb_ctl, pb_ref." in text
