import pytest

from doowell.logic import LogicBenchError, summary

OUTPUT = """normal_a_0mv                 pass  TRIMA=21 TRIMB=21 CAL_DONE=1 CAL_ERR=0 cycles=38
strike_50ns_cycle_19         FAIL  TRIMA=29 TRIMB=21 CAL_DONE=1 CAL_ERR=0 cycles=42 undisturbed 21/21
strike_50ns_cycle_20         pass  TRIMA=21 TRIMB=21 CAL_DONE=1 CAL_ERR=1 cycles=40 undisturbed 21/21
cases = 3
failures = 1
"""


def test_summary_lists_each_failing_case():
    failing, cases = summary(OUTPUT)
    assert cases == 3
    assert failing == [("strike_50ns_cycle_19", "TRIMA=29 TRIMB=21 CAL_DONE=1 CAL_ERR=0 cycles=42 undisturbed 21/21")]


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 1\n", ""),                        # stopped before its counts
    OUTPUT.replace("failures = 1", "failures = 0"),              # count against the case lines
    OUTPUT.replace("cases = 3", "cases = 4"),
    OUTPUT.replace("strike_50ns_cycle_20", "strike_50ns_cycle_19"),  # a case printed twice
    OUTPUT + "failures = 1\n",
    "",
])
def test_summary_refuses_garbled_output(text):
    with pytest.raises(LogicBenchError):
        summary(text)
