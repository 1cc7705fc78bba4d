import plots


def test_a_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "spec"), "--output", str(tmp_path / "out")]) == 1
    assert not list((tmp_path / "out").glob("*.png"))


def test_a_missing_or_garbled_map_fails(tmp_path):
    import pytest

    with pytest.raises(plots.PlotError):
        plots.table_map(tmp_path / "none.csv", tmp_path / "map.png")
    path = tmp_path / "map.csv"
    path.write_text("frequency_ghz,temperature_c,phase_rms_deg\n60,25,abc\n")
    with pytest.raises(plots.PlotError):
        plots.table_map(path, tmp_path / "map.png")
