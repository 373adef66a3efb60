import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from probes import ProbeError, Resolver  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

MN2 = "@m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]"
MP2B = "@m.x1.xbbics.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id]"

# MN2 drawn as two halves of four 4 um fingers, either end of a finger being the drain
EXTRACTED = """* gw_bbics, extracted
.subckt gw_bbics NWTAP PWTAP PWREF HOLDP HOLDN HOLDR TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS
X3 outa PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X7 VSS PWTAP outa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X9 outa PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=1.2 ps=8.6 w=4 l=1
X11 VSS PWTAP outa VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.62 ps=4.31 w=4 l=1
X15 outb NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X16 VDD NWTAP outb VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X17 outb NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X18 outb NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X21 outa PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=1.2 ps=8.6 w=4 l=1
X22 VSS PWTAP outa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X23 outa PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=1
X24 VSS PWTAP outa VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.62 ps=4.31 w=4 l=1
.ends gw_bbics
"""


def test_schematic_probe_stands():
    resolver = Resolver((ROOT / "netlist" / "gw_bbics.sp").read_text(), {"x1": "gw_sensor"})
    assert resolver.expression(MN2) == f"({MN2})"


def test_fingers_add_up_whichever_end_is_the_drain():
    expression = Resolver(EXTRACTED, {"x1": "gw_sensor"}).expression(MN2)
    assert expression == "(" + " + ".join(f"abs(@m.x1.xbbics.x{k}.msky130_fd_pr__nfet_01v8_lvt[id])" for k in (3, 7, 9, 11, 21, 22, 23, 24)) + ")"


def test_a_unit_is_one_drawn_unit():
    resolver = Resolver(EXTRACTED, {"x1": "gw_sensor"})
    assert resolver.expression(MP2B) == "(@m.x1.xbbics.x16.msky130_fd_pr__pfet_01v8_lvt[id])"
    assert resolver.names(MP2B) == ["@m.x1.xbbics.x16.msky130_fd_pr__pfet_01v8_lvt[id]"]


def test_save_lines_take_names_and_other_lines_expressions():
    deck = f"save v(flag)\n+ {MN2}\nlet mn2_id = {MN2}"
    lines = Resolver(EXTRACTED, {"x1": "gw_sensor"}).rewrite(deck).splitlines()
    assert lines[1].split()[1:] == [f"@m.x1.xbbics.x{k}.msky130_fd_pr__nfet_01v8_lvt[id]" for k in (3, 7, 9, 11, 21, 22, 23, 24)]
    assert lines[2].startswith("let mn2_id = (abs(@m.x1.xbbics.x3.")


def test_a_missing_finger_is_refused():
    short = EXTRACTED.replace("X11 VSS PWTAP outa", "X11 VSS PWREF outa")
    with pytest.raises(ProbeError):
        Resolver(short, {"x1": "gw_sensor"}).expression(MN2)
