from obwire.checks import extraction, spef_read


def test_extraction_check_without_spef_files_fails(tmp_path, capsys):
    assert extraction.main(tmp_path, "sky130A") == 1
    assert "12 of 12 wires not read" in capsys.readouterr().out


def test_spef_check_without_files_fails(tmp_path, capsys):
    assert spef_read.main(tmp_path, 2) == 1
    assert "spef: FAIL, 12 of 12 wires" in capsys.readouterr().out


def test_extraction_check_with_a_wrong_kit_fails(tmp_path):
    try:
        extraction.main(tmp_path, "nokit")
    except Exception as error:
        assert "nokit" in str(error)
    else:
        raise AssertionError("a wrong kit name was accepted")


def test_extraction_report_carries_the_failing_verdict(tmp_path):
    extraction.main(tmp_path, "sky130A")
    assert (tmp_path / "reports" / "extraction.md").read_text().rstrip().endswith(
        "extraction: FAIL, 12 of 12 wires not read")
