import pytest

from beard import logic
from beard.measure import MeasureError

BENCH_LOG = """ok   first conversion after reset reaches DONE
ok   sweep 50000 ohm: code 45 against 44.96
FAIL sweep 1000000 ohm: code 912 against 899.20
ok   open sensor: code 4095 OVR
FAIL RST_N in RAMP2: outputs at reset values 1 ns later
checks = 5
failures = 2
tests/rtl/tb_logic.sv:276: $finish called at 27176750000 (1ps)
"""

RESET_LOG = """outputs unknown before reset: 23 of 23
outputs unknown 1 ns after RST_N falls: 2
conversions finished in 12000 clocks after reset: 27
unknown after reset: err
unknown after reset: code[3]
reset_unknown_outputs = 2
tests/rtl/tb_reset.sv:93: $finish called at 3000750000 (1ps)
"""


def lines(text):
    return text.splitlines()


def test_bench_log_gives_failures_and_checks():
    failures, checks = logic.parse_bench(lines(BENCH_LOG))
    print(f"bench: {failures} failures in {checks} checks")
    assert (failures, checks) == (2, 5)


def test_clean_bench_log_gives_zero():
    clean = "ok   one\nok   two\nchecks = 2\nfailures = 0\n"
    assert logic.parse_bench(lines(clean)) == (0, 2)


def test_reset_log_gives_unknown_outputs():
    assert logic.parse_reset(lines(RESET_LOG)) == 2


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("failures = 2\n", ""),
    BENCH_LOG.replace("failures = 2\n", "failures = two\n"),
    BENCH_LOG.replace("failures = 2\n", "failu"),
    BENCH_LOG.replace("checks = 5\n", ""),
    BENCH_LOG.split("checks")[0],
    BENCH_LOG.split("checks")[0] + "FAIL time-out after 100 ms of simulated time\n",
    "",
])
def test_bench_log_without_its_final_line_fails(text):
    with pytest.raises(MeasureError):
        logic.parse_bench(lines(text))


def test_bench_log_with_a_stray_line_fails():
    with pytest.raises(MeasureError, match="cannot be read"):
        logic.parse_bench(lines("FATAL: model figure off the table\n" + BENCH_LOG))


@pytest.mark.parametrize("reported", [0, 1, 3])
def test_fail_lines_that_disagree_with_the_count_fail(reported):
    text = BENCH_LOG.replace("failures = 2", f"failures = {reported}")
    with pytest.raises(MeasureError, match="FAIL lines"):
        logic.parse_bench(lines(text))


def test_check_count_that_disagrees_fails():
    with pytest.raises(MeasureError, match="checks"):
        logic.parse_bench(lines(BENCH_LOG.replace("checks = 5", "checks = 6")))


@pytest.mark.parametrize("text", [
    RESET_LOG.replace("reset_unknown_outputs = 2\n", ""),
    RESET_LOG.replace("reset_unknown_outputs = 2\n", "reset_unknown_outputs = \n"),
    RESET_LOG.replace("reset_unknown_outputs = 2\n", "reset_unknown_outputs = 0\n"),
    "FAIL every output is known before reset, so the test cannot see a missing reset\n",
])
def test_reset_log_without_a_true_final_line_fails(text):
    with pytest.raises(MeasureError):
        logic.parse_reset(lines(text))


@pytest.mark.parametrize("unknowns", [{"rtl": 0, "gates": 3}, {"rtl": 3, "gates": 0}])
def test_reset_figure_takes_the_worse_view_in_either_order(unknowns):
    assert logic.reset_figure(unknowns) == 3


def test_reset_figure_needs_both_views():
    with pytest.raises(MeasureError, match="gates"):
        logic.reset_figure({"rtl": 0})


def test_failed_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(command, folder, log_name, echo_prefix=None):
        raise logic.ToolError(f"{command[0]} exited with 1")

    monkeypatch.setattr(logic, "run", broken)
    status = logic.main([str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status != 0
    assert "failures =" not in output
    assert "reset_unknown_outputs =" not in output
