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


NETLIST = """module beard_ctrl(clk, rst_n);
  sg13g2_dfrbpq_1 _1530_ (
    .CLK(clk),
    .D(_0021_),
    .Q(state[2]),
    .RESET_B(rst_n)
  );
  sg13g2_nand2_1 _0900_ (
    .A(state[0]),
    .B(\\timer[3] ),
    .Y(_0018_)
  );
  sg13g2_dfrbpq_1 _1527_ (
    .CLK(clk),
    .D(_0018_),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _1531_ (
    .CLK(clk),
    .D(_0030_),
    .Q(\\timer[3] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _1528_ (
    .CLK(clk),
    .D(\\next[1] ),
    .Q(state[1]),
    .RESET_B(rst_n)
  );
endmodule
"""


def test_state_flops_in_bit_order():
    print("the D nets of the state flops are found in bit order, whatever the netlist order")
    assert logic.state_flops(NETLIST) == ["_0018_", "\\next[1]", "_0021_"]


@pytest.mark.parametrize("text", [
    NETLIST.replace(".Q(state[1])", ".Q(_0999_)"),
    NETLIST.replace(".Q(state[2])", ".Q(state[0])"),
    NETLIST.replace(".D(_0021_)", ".D(1'h0)"),
    NETLIST.replace("state[", "state_onehot["),
    NETLIST.replace("    .CLK(clk),\n    .D(_0018_),\n", "    .A(_0018_),\n"),
    "",
])
def test_state_flops_garbled_fail(text):
    print("a missing, doubled, tied or unclocked state bit fails")
    with pytest.raises(MeasureError):
        logic.state_flops(text)


def test_state_force_sets_each_bit():
    print("the forcing task drives each D net from its own bit of the value")
    text = logic.state_force(["_0018_", "\\next[1]", "_0021_"])
    assert "`define STATE_BITS 3" in text
    assert "  if (value[0]) force controller._0018_ = 1'b1;" in text
    assert "  else force controller.\\next[1]  = 1'b0;" in text
    assert "  if (value[2]) force controller._0021_ = 1'b1;" in text
    assert "  release controller.\\next[1] ;" in text


def fake_run(bench_failures):
    def run(command, folder, log_name, echo_prefix=None):
        if log_name == "tb_logic.log":
            return lines("ok   one\n" * (2 - bench_failures) + "FAIL two\n" * bench_failures +
                         f"checks = 2\nfailures = {bench_failures}\n")
        if log_name.startswith("tb_reset"):
            return lines("outputs unknown before reset: 24 of 24\nreset_unknown_outputs = 0\n")
        return []
    return run


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    for path in logic.CELL_MODELS:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic, "synthesise", lambda folder, pdk_root: folder / "beard_ctrl_gates.v")
    return tmp_path


@pytest.mark.parametrize("bench, gates", [(0, 2), (1, 0), (2, 3)])
def test_failures_add_the_illegal_state_test(fake_tools, monkeypatch, capsys, bench, gates):
    print("logic.failures counts the bench's failures and those of the illegal-state test")
    monkeypatch.setattr(logic, "run", fake_run(bench))
    monkeypatch.setattr(logic, "illegal_test", lambda folder, models, netlist: gates)
    assert logic.main([str(fake_tools / "run")]) == 0
    assert f"failures = {bench + gates}\n" in capsys.readouterr().out


def test_illegal_state_test_that_cannot_run_prints_no_failures(fake_tools, monkeypatch, capsys):
    print("an illegal-state test that does not finish leaves logic.failures unprinted")

    def broken(folder, models, netlist):
        raise MeasureError("the netlist has no flop that drives a bit of state")

    monkeypatch.setattr(logic, "run", fake_run(0))
    monkeypatch.setattr(logic, "illegal_test", broken)
    assert logic.main([str(fake_tools / "run")]) != 0
    output = capsys.readouterr().out
    print(output)
    assert "failures =" not in output
    assert "reset_unknown_outputs = 0" in output
