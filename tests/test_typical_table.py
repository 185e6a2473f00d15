import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import typical_table  # noqa: E402

MET = "row bw_wide, met on the schematic: 40.6 MHz (at least 30, at most 55) at typical wide=1"
MISSED = "row cancellation_target, missed on the schematic: 0.782 (at most 0.78) at typical vdd=1.32 wide=1"
UNMEASURED = "row model_bandwidth, not measured: 1 of 1 runs gave no value: at typical"


def test_all_met():
    assert typical_table.outcome(0, MET) == ([], False)


def test_missed_row_is_reported_not_failed():
    assert typical_table.outcome(1, "\n".join([MET, MISSED])) == (["cancellation_target"], False)


def test_unmeasured_row_fails_in_both_orders():
    for lines in ([MISSED, UNMEASURED], [UNMEASURED, MISSED]):
        missed, failed = typical_table.outcome(1, "\n".join(lines))
        assert missed == ["cancellation_target"] and failed


def test_failure_with_no_row_fails():
    assert typical_table.outcome(1, "ngspice: Error: something broke") == ([], True)
    assert typical_table.outcome(2, "") == ([], True)
