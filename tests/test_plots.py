import plots


def test_a_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "spec"), "--output", str(tmp_path / "out")]) == 1
    assert not list((tmp_path / "out").glob("*.png"))
