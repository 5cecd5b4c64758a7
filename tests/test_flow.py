import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "synth"))

import flow  # noqa: E402

PORTS = " ".join(flow.PORTS)


def write(tmp_path, kit_pins):
    (tmp_path / "top.cdl").write_text(f".SUBCKT sadtrim_logic {PORTS} VDD VSS\n"
                                      "Xbuf d[0] VSS VSS VDD VDD b[0] sky130_fd_sc_hd__buf_2\n.ENDS\n")
    (tmp_path / "masters.cdl").write_text(".SUBCKT sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n"
                                          "MN1 X A VGND VNB nshort\n.ENDS\n")
    (tmp_path / "kit.spice").write_text(f".subckt sky130_fd_sc_hd__buf_2 {kit_pins}\n"
                                        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n")
    return [str(tmp_path / name) for name in ("top.cdl", "masters.cdl")] + [str(tmp_path / "out.spice"),
                                                                            str(tmp_path / "kit.spice")]


def test_pins_in_the_masters_order(tmp_path):
    cdl, masters, out, kit = write(tmp_path, "A VGND VNB VPB VPWR X")
    flow.write_spice(cdl, masters, out, kit)
    text = Path(out).read_text()
    assert "Xbuf d0 vss vss dvdd dvdd b0 sky130_fd_sc_hd__buf_2" in text
    assert ".subckt sadtrim_logic dvdd vss clk rst_n d7" in text


def test_a_kit_cell_with_other_pin_order_fails(tmp_path):
    cdl, masters, out, kit = write(tmp_path, "A VPWR VPB VNB VGND X")
    with pytest.raises(flow.FlowError, match="other pins"):
        flow.write_spice(cdl, masters, out, kit)


# flow checks

SYNTH_LOG = ("link_design sadtrim_logic\n"
             "read_sdc /flow/results/sky130hd/sadtrim_logic/base/1_2_yosys.sdc\n"
             "write_sdc -no_timestamp /flow/results/sky130hd/sadtrim_logic/base/1_synth.sdc\n")


def flow_home(tmp_path, clocks=("clk",), setup=44.8, hold=0.2, drc=0, antenna=(0, 0)):
    """A stage tree as the flow leaves it, with the route metrics' antenna key written twice as the flow does."""
    results, logs = (Path(flow.stage_folder(str(tmp_path), kind)) for kind in ("results", "logs"))
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    created = "".join(f"create_clock -name {name} -period 100.0000 [get_ports {{{name}}}]\n" for name in clocks)
    (results / "6_final.sdc").write_text("# Created by write_sdc\ncurrent_design sadtrim_logic\n" + created
                                         + "set_load -pin_load 0.0050 [get_ports {b[3]}]\n")
    (logs / "1_synth.log").write_text(SYNTH_LOG)
    (logs / "6_report.log").write_text("[WARNING GUI-0010] no display\n")
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(
        "{\n"
        f'  "detailedroute__route__drc_errors": {drc},\n'
        f'  "detailedroute__antenna__violating__nets": {antenna[0]},\n'
        f'  "detailedroute__antenna__violating__nets": {antenna[1]}\n'
        "}")
    return str(tmp_path), results, logs


def test_figures(tmp_path):
    home, _, _ = flow_home(tmp_path)
    assert flow.figures(home) == (44.8, 0.2, 0)


@pytest.mark.parametrize("drc, antenna, total", [(2, (0, 3), 5), (0, (7, 3), 3), (3, (0, 0), 3)])
def test_antenna_violations_add(tmp_path, drc, antenna, total):
    home, _, _ = flow_home(tmp_path, drc=drc, antenna=antenna)
    assert flow.figures(home)[2] == total


@pytest.mark.parametrize("clocks, message", [(("clk", "clk_virtual"), "2 clocks"), ((), "0 clocks")])
def test_clock_count(tmp_path, clocks, message):
    home, _, _ = flow_home(tmp_path, clocks=clocks)
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(home)


def test_generated_clock_counts(tmp_path):
    home, results, _ = flow_home(tmp_path)
    with open(results / "6_final.sdc", "a") as handle:
        handle.write("create_generated_clock -name half -source [get_ports {clk}] -divide_by 2 [get_pins {r/Q}]\n")
    assert flow.clocks(str(results / "6_final.sdc")) == ["clk", "half"]


@pytest.mark.parametrize("log", ["1_synth.log", "3_3_place_gp.log"])
def test_constraint_that_matched_nothing(tmp_path, log):
    home, _, logs = flow_home(tmp_path)
    with open(logs / log, "a") as handle:
        handle.write("[WARNING STA-0366] port 'dout' not found.\n")
    with pytest.raises(flow.FlowError, match=f"{log}: .*port 'dout' not found"):
        flow.figures(home)


@pytest.mark.parametrize("key", ["setup", "hold"])
@pytest.mark.parametrize("value, message", [(float("inf"), "not a number"), (float("nan"), "not a number"),
                                            (1e30, "1e\\+30 ns is not below 100"), (100.0, "not below 100"),
                                            ("44.8", "not a number")])
def test_slack_out_of_range(tmp_path, key, value, message):
    home, _, _ = flow_home(tmp_path, **{key: value})
    with pytest.raises(flow.FlowError, match=f"{key}__ws.*{message}"):
        flow.figures(home)


def test_slack_just_below_ceiling(tmp_path):
    home, _, _ = flow_home(tmp_path, setup=99.9, hold=-0.3)
    assert flow.figures(home)[:2] == (99.9, -0.3)


@pytest.mark.parametrize("name, message", [("6_final.sdc", "cannot read"), ("1_synth.log", "cannot read"),
                                           ("6_report.json", "no finish__timing__setup__ws"),
                                           ("5_2_route.json", "no detailedroute__route__drc_errors")])
def test_missing_report(tmp_path, name, message):
    home, results, logs = flow_home(tmp_path)
    ((results if name.endswith(".sdc") else logs) / name).unlink()
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(home)


@pytest.mark.parametrize("name, text, message", [
    ("6_final.sdc", "create_clock -name clk -period 100.0000 [get_ports {clk}]\n", "is not an SDC"),
    ("6_final.sdc", "current_design sadtrim_logic\ncreate_clock -period 100.0000 [get_ports {clk}]\n",
     "names no clock"),
    ("1_synth.log", "link_design sadtrim_logic\n", "shows no read_sdc"),
    ("6_report.json", '{"finish__timing__setup__ws": 44.8, "finish__timing', "no finish__timing__setup__ws"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 1.5}',
     "not a count"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}',
     "not a count"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0}', "no detailedroute__antenna__violating__nets"),
])
def test_garbled_report(tmp_path, name, text, message):
    home, results, logs = flow_home(tmp_path)
    ((results if name.endswith(".sdc") else logs) / name).write_text(text)
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(home)
