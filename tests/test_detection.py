import pytest

from doowell import detection
from doowell.signals import MeasurementError


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        detection.corner_parameters(tmp_path)


def test_table_names_its_run_and_commit(tmp_path):
    line = detection.source_line(tmp_path)
    assert line.startswith(f"# swept by python3 -m doowell.detection from the model bench run in {tmp_path}, commit ")
    assert "unknown" not in line
