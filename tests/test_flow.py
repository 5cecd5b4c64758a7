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
