#-------------------------------------------------------------------------------
# test_swctl_flow.py  Tests of the logic's readers and netlist writer
#-------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic", "benches/logic.py")
report = load("report", "flow/report.py")
to_spice = load("to_spice", "flow/to_spice.py")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as stream:
        return stream.read()


def fixture(name):
    with open(os.path.join(FIXTURES, name)) as stream:
        return stream.read()


#--- Logic bench reader --------------------------------------------------------
def test_logic_count_known_answer():
    assert logic.read_count(read("logic_good.log"), "failures") == 3


def test_logic_count_garbled_fails():
    with pytest.raises(ValueError, match="garbled"):
        logic.read_count(read("logic_garbled.log"), "failures")


def test_logic_count_missing_fails():
    with pytest.raises(ValueError, match="missing"):
        logic.read_count(read("logic_missing.log"), "failures")


def test_logic_count_of_unfinished_run_fails():
    # the count is there, but the run never reached $finish
    with pytest.raises(ValueError, match="finish"):
        logic.read_count(read("logic_unfinished.log"), "unknown_outputs")


def test_logic_script_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_logic_count_printed_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        logic.read_count("failures = 0\nfailures = 1\n$finish called at 1\n", "failures")


#--- Flow report reader --------------------------------------------------------
def test_flow_figures_known_answer():
    found = report.figures(case("flow_final_metrics.json"), case("flow_route_metrics.json"), case("flow_drc.lyrdb"))
    assert found["setup_slack_ns"] == pytest.approx(-0.125)
    assert found["hold_slack_ns"] == pytest.approx(0.0312)
    # 3 from the router's last iteration (not its first 9), 1 antenna net (not 2 pins), 2 DRC markers
    assert found["violations"] == 6


def test_flow_garbled_metrics_fail():
    with pytest.raises(ValueError, match="garbled"):
        report.figures(case("flow_garbled_metrics.json"), case("flow_route_metrics.json"), case("flow_drc.lyrdb"))


def test_flow_missing_slack_fails():
    with pytest.raises(ValueError, match="finish__timing__setup__ws"):
        report.figures(case("flow_missing_metrics.json"), case("flow_route_metrics.json"), case("flow_drc.lyrdb"))


def test_flow_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="garbled"):
        report.figures(case("flow_final_metrics.json"), case("flow_route_metrics.json"), case("flow_garbled.lyrdb"))


def test_flow_missing_reports_fail(tmp_path):
    with pytest.raises(OSError):
        report.figures(str(tmp_path / "6_report.json"), case("flow_route_metrics.json"), case("flow_drc.lyrdb"))
    with pytest.raises(OSError):
        report.figures(case("flow_final_metrics.json"), case("flow_route_metrics.json"), str(tmp_path / "drc.lyrdb"))


def test_flow_script_prints_nothing_without_reports(tmp_path, capsys):
    assert report.main([str(tmp_path / "a.json"), str(tmp_path / "b.json"), str(tmp_path / "c.lyrdb")]) != 0
    assert "=" not in capsys.readouterr().out


def test_flow_script_fails_without_openroad(tmp_path):
    # the two commands the script needs before its check of the tools, and none of the tools
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("dirname", "realpath"):
        os.symlink(subprocess.run(["which", name], capture_output=True, text=True).stdout.strip(), tools / name)
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(["/bin/bash", os.path.join(ROOT, "flow", "run.sh")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not on the PATH" in done.stderr
    assert "=" not in done.stdout


#--- Netlist writer ------------------------------------------------------------
def written():
    cells = to_spice.kit_pins(fixture("kit_cells.spice"))
    ports, instances = to_spice.read_netlist(read("swctl_final.v"))
    return to_spice.subcircuit(ports, instances, cells, "swctl_final.v")


def rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_netlist_known_answer():
    text = written()
    assert ".subckt swctl RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS" in text
    assert "from the flow's netlist by flow/to_spice.py" in text.splitlines()[1]
    found = rows(text)
    # kit order: output first, supplies last, whatever the Verilog's pin order
    assert found["Xoutput2"] == ["EN_RXSER", "net1", "VDD", "VSS", "sg13g2_buf_1"]
    assert found["Xinput1"] == ["net1", "RX_SEL", "VDD", "VSS", "sg13g2_buf_2"]
    assert found["Xu_inv_0_"] == ["sel_b_0_", "net1", "VDD", "VSS", "sg13g2_inv_1"]
    # a pin on a continuation line, and an open output
    assert found["Xspare"] == ["nc_spare_Y", "net1", "net1", "VDD", "VSS", "sg13g2_nand2_1"]


def test_netlist_drops_cells_without_logic():
    cells = {row[-1] for row in rows(written()).values()}
    assert cells == {"sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nand2_1"}


def test_netlist_unknown_cell_fails():
    cells = to_spice.kit_pins(fixture("kit_cells.spice"))
    ports, instances = to_spice.read_netlist(read("swctl_final.v").replace("sg13g2_inv_1", "sg13g2_inv_9"))
    with pytest.raises(ValueError, match="sg13g2_inv_9"):
        to_spice.subcircuit(ports, instances, cells, "swctl_final.v")


def test_netlist_wrong_ports_fail():
    cells = to_spice.kit_pins(fixture("kit_cells.spice"))
    ports, instances = to_spice.read_netlist(read("swctl_final.v").replace("RX_SEL);", "RX_SEL,\n    TEST);"))
    with pytest.raises(ValueError, match="ports"):
        to_spice.subcircuit(ports, instances, cells, "swctl_final.v")


def test_netlist_constant_fails():
    with pytest.raises(ValueError, match="constant"):
        to_spice.read_netlist(read("swctl_final.v").replace(".B(net1)", ".B(1'b1)"))
