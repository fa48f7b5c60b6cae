import pytest

from beard import logic
from beard.measure import MeasureError

DRIVER_TEST = logic.driver_test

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


def test_state_flops_on_bits_of_a_vector():
    print("D nets that are bits of a named vector are taken as they stand")
    text = NETLIST.replace(".D(_0018_)", ".D(state_next[0])").replace(".D(_0021_)", ".D(state_next[2])")
    assert logic.state_flops(text) == ["state_next[0]", "\\next[1]", "state_next[2]"]


def test_state_force_sets_each_bit():
    print("the forcing task drives each D net from its own bit of the value")
    text = logic.state_force(["_0018_", "\\next[1]", "_0021_"])
    assert "`define STATE_BITS 3" in text
    assert "  if (value[0]) force controller._0018_ = 1'b1;" in text
    assert "  else force controller.\\next[1]  = 1'b0;" in text
    assert "  if (value[2]) force controller._0021_ = 1'b1;" in text
    assert "  release controller.\\next[1] ;" in text
    assert "  if (value[0]) force controller.state_next[0] = 1'b1;" in logic.state_force(["state_next[0]"])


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
    monkeypatch.setattr(logic, "driver_test", lambda netlist: 0)
    return tmp_path


@pytest.mark.parametrize("bench, gates, drivers", [(0, 2, 0), (1, 0, 0), (2, 3, 0), (0, 0, 4), (1, 2, 3)])
def test_failures_add_the_gate_level_tests(fake_tools, monkeypatch, capsys, bench, gates, drivers):
    print("logic.failures counts the bench's failures, the illegal-state test's and the switch drivers'")
    monkeypatch.setattr(logic, "run", fake_run(bench))
    monkeypatch.setattr(logic, "illegal_test", lambda folder, models, netlist: gates)
    monkeypatch.setattr(logic, "driver_test", lambda netlist: drivers)
    assert logic.main([str(fake_tools / "run")]) == 0
    assert f"failures = {bench + gates + drivers}\n" in capsys.readouterr().out


def test_driver_check_that_cannot_run_prints_no_failures(fake_tools, monkeypatch, capsys):
    print("a netlist that cannot be read for its switch drivers leaves logic.failures unprinted")
    monkeypatch.setattr(logic, "run", fake_run(0))
    monkeypatch.setattr(logic, "illegal_test", lambda folder, models, netlist: 0)
    monkeypatch.setattr(logic, "driver_test", DRIVER_TEST)
    assert logic.main([str(fake_tools / "run")]) != 0
    output = capsys.readouterr().out
    print(output)
    assert "switch drivers of the gate-level netlist could not be traced" in output
    assert "failures =" not in output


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


GATES = """module beard_ctrl(clk, rst_n, ramp_en, reset_sw, hold_sw, done);
  input clk;
  input rst_n;
  output ramp_en;
  output reset_sw;
  output hold_sw;
  output done;
  sg13g2_dfrbpq_1 _0801_ (
    .CLK(clk),
    .D(_0040_),
    .Q(ramp_en),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _0802_ (
    .CLK(clk),
    .D(_0041_),
    .Q(),
    .Q_N(hold_sw),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _0803_ (
    .CLK(clk),
    .D(_0042_),
    .Q(\\done_q ),
    .RESET_B(rst_n)
  );
  sg13g2_buf_1 _0804_ (
    .A(\\done_q ),
    .X(done)
  );
  sg13g2_nor2_1 _0805_ (
    .A(state[0]),
    .B(state[1]),
    .Y(_0043_)
  );
  assign reset_sw = hold_sw;
endmodule
"""
PORTS = ("ramp_en", "reset_sw", "hold_sw", "done")


def driver_verdicts(text, ports=PORTS):
    results = logic.switch_drivers(text, ports)
    for port, ok, what in results:
        print(f"{'ok  ' if ok else 'FAIL'} {port} {what}")
    return {port: ok for port, ok, what in results}


def test_flop_driven_ports_pass():
    print("Q, Q_N, an alias of a flop's net and one buffer after a flop all pass")
    assert driver_verdicts(GATES) == {"ramp_en": True, "reset_sw": True, "hold_sw": True, "done": True}


def test_port_driven_by_a_gate_fails():
    print("a port on the output of a NOR gate fails, and the other ports still pass")
    text = GATES.replace(".Y(_0043_)", ".Y(ramp_en)").replace(".Q(ramp_en)", ".Q(_0044_)")
    assert driver_verdicts(text) == {"ramp_en": False, "reset_sw": True, "hold_sw": True, "done": True}


def test_alias_of_a_gate_fails():
    print("a port assigned from a gate's net fails")
    text = GATES.replace("assign reset_sw = hold_sw;", "assign reset_sw = _0043_;")
    assert driver_verdicts(text)["reset_sw"] is False


@pytest.mark.parametrize("text, port", [
    (GATES.replace("  output done;\n", ""), "done"),
    (GATES, "share_sw"),
    (GATES.replace("  assign reset_sw = hold_sw;\n", ""), "reset_sw"),
    (GATES.replace("assign reset_sw = hold_sw;", "assign reset_sw = 1'h1;"), "reset_sw"),
    (GATES.replace(".Q(\\done_q )", ".Q(_0045_)"), "done"),
    ("", "ramp_en"),
])
def test_missing_or_undriven_port_fails(text, port):
    print(f"{port}: a port that is missing, undriven or tied fails")
    assert driver_verdicts(text, (port,)) == {port: False}


def test_two_buffers_or_a_latch_fail():
    print("a second buffer between flop and port, or a latch, fails")
    two = GATES.replace(".Q(\\done_q )", ".Q(_0046_)") + """  sg13g2_buf_1 _0806_ (
    .A(_0046_),
    .X(\\done_q )
  );
"""
    assert driver_verdicts(two)["done"] is False
    latch = GATES.replace("sg13g2_dfrbpq_1 _0801_ (\n    .CLK(clk)", "sg13g2_dlhq_1 _0801_ (\n    .GATE(clk)")
    assert driver_verdicts(latch)["ramp_en"] is False


def test_two_drivers_fail():
    print("a port with two drivers fails")
    text = GATES.replace(".Y(_0043_)", ".Y(ramp_en)")
    assert driver_verdicts(text)["ramp_en"] is False


def test_concatenated_assign_is_taken_bit_by_bit():
    print("an assign of two concatenations pairs its nets in order")
    assert logic.assign_pairs("{ reset_sw, share_sw }", "{ hold_sw, _0012_ }") == [
        ("reset_sw", "hold_sw"), ("share_sw", "_0012_")]
    text = GATES.replace("assign reset_sw = hold_sw;", "assign { reset_sw, _0047_ } = { hold_sw, _0043_ };")
    assert driver_verdicts(text)["reset_sw"] is True


def test_driver_test_counts_the_failed_ports(tmp_path, capsys):
    print("the driver test prints a line a port and returns the number that fail")
    netlist = tmp_path / "gates.v"
    netlist.write_text(GATES.replace(".Q(ramp_en)", ".Q(_0044_)").replace("  output done;\n", ""))
    assert logic.driver_test(netlist) == len(logic.SWITCH_PORTS) - 2
    output = capsys.readouterr().out
    print(output)
    assert "drivers: ok   hold_sw comes from Q_N of the flop sg13g2_dfrbp_1 _0802_" in output
    assert "drivers: FAIL ramp_en has no driver on ramp_en" in output
