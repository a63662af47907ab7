"""Tests of the reset levels that the macro's netlist holds at the operating point.

benches/include/sar_adc.spice holds each control at the controller's reset
level for the first 2 ns, because d_cosim drives every output low at the DC
operating point. These tests read those levels from the netlist and compare
them with what rtl/sar_ctrl.sv drives while RST_N is low, in Icarus.
"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "benches" / "include" / "sar_adc.spice"
RTL = ROOT / "rtl" / "sar_ctrl.sv"

# Controller outputs that reach the core's controls, by their RTL names
BUSES = {"drv_p": "dp", "drv_n": "dn"}
SINGLE = ["top_en", "top_en_b", "bp_en", "bp_en_b", "drv_en", "drv_en_b"]
TAIL = ["cmp_clk", "vcm_pd", "vcm_pd_b"]
HOLD_RE = re.compile(
    r"^b\w+\s+(\w+)_I\s+VSS\s+v=(max|min)\(v\((\w+)_C,VSS\),\s*(\{vdd\}-)?v\(HOLD,VSS\)\)\s*$",
    re.MULTILINE)


def logic_lines(text):
    """The netlist's lines with continuations joined."""
    return re.sub(r"\n\+", " ", text)


def held_levels(text):
    """Pin name to the level held at the operating point, 1 or 0."""
    levels = {}
    for pin, kind, source, inverted in HOLD_RE.findall(text):
        if pin != source:
            raise ValueError(f"{pin}_I is held from {source}_C")
        if (kind == "max") == bool(inverted):
            raise ValueError(f"{pin}_I: {kind} with {'an inverted' if inverted else 'a plain'} hold")
        if pin in levels:
            raise ValueError(f"{pin}_I is held twice")
        levels[pin] = 1 if kind == "max" else 0
    return levels


def bridged_pins(text):
    """Pins that the controls' dac_bridge drives, as the netlist lists them."""
    match = re.search(r"^abridge_ctrl\s+\[[^\]]*\]\s*\[([^\]]*)\]\s*to_pin", logic_lines(text), re.MULTILINE)
    if not match:
        raise ValueError("no abridge_ctrl line")
    return [name[:-2] for name in match.group(1).split()]


def rtl_reset_levels(tmp_path, pd):
    """Controller outputs with RST_N low, named as the netlist's pins."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is missing")
    bench = tmp_path / f"reset_pd{pd}.sv"
    bench.write_text(f"""
module reset_levels;
    logic clk, rst_n, pd, cmp;
    logic top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b, cmp_clk, vcm_pd, vcm_pd_b, valid;
    logic [8:0] drv_p, drv_n, dout;
    logic [2:0] rate;
    sar_ctrl dut(.*);
    // Inputs arrive as events, as the bridges deliver them
    initial begin
        #1 clk = 0; rst_n = 0; pd = {pd}; cmp = 0; rate = 0;
        #5;
        $display("top_en=%b top_en_b=%b bp_en=%b bp_en_b=%b drv_en=%b drv_en_b=%b", top_en, top_en_b, bp_en, bp_en_b, drv_en, drv_en_b);
        $display("drv_p=%b drv_n=%b cmp_clk=%b vcm_pd=%b vcm_pd_b=%b", drv_p, drv_n, cmp_clk, vcm_pd, vcm_pd_b);
        $finish;
    end
endmodule
""")
    image = tmp_path / f"reset_pd{pd}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    values = dict(re.findall(r"(\w+)=([01xz]+)", out))
    levels = {}
    for name in SINGLE + TAIL:
        levels[name.upper()] = values[name]
    for bus, prefix in BUSES.items():
        bits = values[bus]
        for index, bit in enumerate(bits):
            levels[f"{prefix.upper()}{8 - index}"] = bit
    return levels


def test_held_levels_match_the_controller_in_reset(tmp_path):
    text = NETLIST.read_text()
    held = held_levels(text)
    assert sorted(held) == sorted(bridged_pins(text))
    for pd in (0, 1):
        rtl = rtl_reset_levels(tmp_path, pd)
        assert sorted(rtl) == sorted(held)
        for pin, level in held.items():
            assert rtl[pin] == str(level), f"{pin} held at {level}, controller drives {rtl[pin]} with PD={pd}"


def test_a_swapped_hold_is_caught():
    text = NETLIST.read_text().replace("v=max(v(TOP_EN_C,VSS), v(HOLD,VSS))",
                                       "v=min(v(TOP_EN_C,VSS), {vdd}-v(HOLD,VSS))")
    assert held_levels(text)["TOP_EN"] == 0


def test_a_hold_with_the_wrong_sense_fails():
    text = NETLIST.read_text().replace("v=max(v(TOP_EN_C,VSS), v(HOLD,VSS))",
                                       "v=max(v(TOP_EN_C,VSS), {vdd}-v(HOLD,VSS))")
    with pytest.raises(ValueError):
        held_levels(text)


def test_a_missing_hold_is_caught():
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("btop_en "))
    assert "TOP_EN" not in held_levels(text)
    assert sorted(held_levels(text)) != sorted(bridged_pins(text))


def test_a_netlist_without_the_bridge_fails():
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if "abridge_ctrl" not in line)
    with pytest.raises(ValueError):
        bridged_pins(text)
