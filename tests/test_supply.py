# ==============================================================================
# test_supply.py  Thin-oxide stress from netlists and raw files
# ==============================================================================

import pytest

from ashmap import supply

CELLS = """
.subckt load A VGND VPB VPWR
X0 A A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt stage VDD VSS IN OUT
XMN mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMC OUT VDD mid VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
+ nf=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
XR1 OUT VSS VSS sky130_fd_pr__res_high_po W=1 L=10
.ends
.subckt ashmap_pair VDD VSS A B
xs1 VDD VSS A n1 stage
xs2 VDD VSS n1 B stage
.ends
"""

DECK = """* title
vdd vdd 0 1.8
xtop vdd 0 in out ashmap_pair
xload out 0 vdd vdd load
"""


def write_raw(path, voltages, points=2):
    names = ["time"] + [f"v({node})" for node in voltages]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        scale = 0.5 if point < points - 1 else 1.0
        values = [1e-6 * point] + [scale * value for value in voltages.values()]
        lines.append(f" {point}\t{values[0]:.9e}")
        lines.extend(f"\t{value:.9e}" for value in values[1:])
    path.write_text("\n".join(lines) + "\n")


def nominal():
    return {"vdd": 1.8, "in": 0.0, "out": 1.8, "xtop.n1": 1.8,
            "xtop.xs1.mid": 0.3, "xtop.xs2.mid": 0.5}


def test_flatten_maps_ports_and_local_nodes():
    devices = supply.flatten(*supply.parse(CELLS + DECK), family=supply.FAMILY)
    found = {path: (model, nodes) for path, model, nodes in devices}
    assert set(found) == {"xtop.xs1.xmn", "xtop.xs1.xmc", "xtop.xs1.xmp",
                          "xtop.xs2.xmn", "xtop.xs2.xmc", "xtop.xs2.xmp"}
    assert found["xtop.xs2.xmn"][1] == {"d": "xtop.xs2.mid", "g": "xtop.n1", "s": "0", "b": "0"}
    assert found["xtop.xs1.xmc"][1]["g"] == "vdd"


def test_bench_loads_are_left_out_only_when_asked():
    everything = supply.flatten(*supply.parse(CELLS + DECK))
    assert "xload.x0" in {path for path, _, _ in everything}
    assert len(everything) == 7


def test_known_answer_takes_the_last_point(tmp_path):
    raw = tmp_path / "state.raw"
    write_raw(raw, nominal())
    devices = supply.flatten(*supply.parse(CELLS + DECK), family=supply.FAMILY)
    value, path, pair = supply.worst(devices, supply.last_voltages(raw))
    assert value == pytest.approx(1.8)
    assert path in {"xtop.xs1.xmp", "xtop.xs2.xmn", "xtop.xs2.xmp"}


def test_thick_oxide_stress_is_ignored(tmp_path):
    voltages = nominal()
    voltages["out"] = 3.6
    voltages["xtop.n1"] = 0.2
    raw = tmp_path / "state.raw"
    write_raw(raw, voltages)
    devices = supply.flatten(*supply.parse(CELLS + DECK), family=supply.FAMILY)
    value, path, pair = supply.worst(devices, supply.last_voltages(raw))
    # xs2 PMOS sees 3.4 V from drain to gate, a cascode 3.6 V to its bulk
    assert value == pytest.approx(3.4)
    assert (path, pair) == ("xtop.xs2.xmp", "dg")


@pytest.mark.parametrize("first, second", [(0.9, 2.4), (2.4, 0.9)])
def test_worst_of_two_unequal_devices(tmp_path, first, second):
    voltages = nominal()
    voltages["out"] = 1.0
    voltages["xtop.n1"] = 1.0
    voltages["xtop.xs1.mid"] = first
    voltages["xtop.xs2.mid"] = second
    raw = tmp_path / "state.raw"
    write_raw(raw, voltages)
    devices = supply.flatten(*supply.parse(CELLS + DECK), family=supply.FAMILY)
    value, path, _ = supply.worst(devices, supply.last_voltages(raw))
    assert value == pytest.approx(max(first, second))
    assert path == ("xtop.xs1.xmn" if first > second else "xtop.xs2.xmn")


def test_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    for state in supply.STATES:
        for selected in supply.RANGES:
            voltages = nominal()
            if state == "vddio" and selected == 1:
                voltages["xtop.xs1.mid"] = 2.5
            write_raw(tmp_path / f"supply_{state}_r{selected}.raw", voltages)
    result, where = supply.figures(tmp_path)
    assert result["vmax_vddio_v"] == pytest.approx(2.5)
    assert result["vmax_both_v"] == pytest.approx(1.8)
    assert result["vmax_thin_v"] == pytest.approx(2.5)
    assert where["vddio"][1:] == ("xtop.xs1.xmn", "dg", 1)
    assert result["thin_devices"] == 4


def test_a_missing_record_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    write_raw(tmp_path / "supply_both_r0.raw", nominal())
    with pytest.raises(supply.SupplyError, match="missing"):
        supply.figures(tmp_path)
    assert supply.main([str(tmp_path)]) == 1


def test_a_truncated_record_fails(tmp_path):
    raw = tmp_path / "state.raw"
    write_raw(raw, nominal())
    text = raw.read_text().splitlines()
    raw.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(supply.SupplyError, match="ends inside a point"):
        supply.last_voltages(raw)


def test_a_garbled_record_fails(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("this is not a raw file\n")
    with pytest.raises(supply.SupplyError, match="not an ASCII raw file"):
        supply.last_voltages(raw)


def test_a_node_without_voltage_fails(tmp_path):
    voltages = nominal()
    del voltages["xtop.xs2.mid"]
    raw = tmp_path / "state.raw"
    write_raw(raw, voltages)
    devices = supply.flatten(*supply.parse(CELLS + DECK), family=supply.FAMILY)
    with pytest.raises(supply.SupplyError, match="xtop.xs2.mid"):
        supply.worst(devices, supply.last_voltages(raw))


def test_an_unknown_subcircuit_fails():
    with pytest.raises(supply.SupplyError, match="unknown subcircuit"):
        supply.flatten(*supply.parse(DECK))
