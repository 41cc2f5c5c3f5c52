# -----------------------------------------------------------------------------
#  test_noise.py    Switch devices found for the noise bench
# -----------------------------------------------------------------------------

import os

import pytest

from loirx.measure import MeasureError
from loirx.noise import control_lines, switch_devices

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_extracted_switches():
    switches, series = switch_devices(read("extracted.spice"))
    assert series == ["m.xrx.x1.msky130_fd_pr__nfet_g5v0d10v5",
                      "m.xrx.x2.msky130_fd_pr__nfet_g5v0d10v5"]
    assert switches == ["m.xrx.x0.msky130_fd_pr__nfet_g5v0d10v5"] + series + [
        "m.xrx.x4.msky130_fd_pr__nfet_01v8",
        "m.xrx.x5.msky130_fd_pr__pfet_01v8_lvt"]


def test_hierarchical_switches():
    switches, series = switch_devices(read("hierarchical.spice"))
    assert series == ["m.xrx.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5"]
    assert len(switches) == 4
    assert "m.xrx.xsw2.xmgate_p.msky130_fd_pr__pfet_01v8_lvt" in switches


def test_series_conductance_summed():
    lines = control_lines(["a", "b"], ["a", "b"])
    assert lines[0] == "let r_sw1_ohm = 1 / (@a[gds] + @b[gds])"
    assert lines[-2:] == ["altermod a tnoimod = 0", "altermod b tnoimod = 0"]


def test_missing_series_fails():
    with pytest.raises(MeasureError, match="no series switch"):
        switch_devices(read("no_series.spice"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(MeasureError, match="has no .ends"):
        switch_devices(read("no_ends.spice"))


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError, match="gives 4 nodes to loirx_sw2"):
        switch_devices(read("short_instance.spice"))


def test_missing_channel_fails():
    with pytest.raises(MeasureError, match="no subcircuit loirx_rx"):
        switch_devices(read("extracted.spice").replace("loirx_rx", "other"))


# Devices on at zero drain voltage

from loirx.noise import (device_groups, high_voltage_devices, noise_shares,
                         on_at_zero_drain, read_states)

ON_HIGH, ON_LOW, OFF = (0.0, -3.0, -0.8), (0.0, 1.6, 0.8), (3.0, 0.0, 0.8)

# Receive state of the shifters case: series on, ser_g high, shu_g low
RECEIVE = [ON_LOW, OFF, ON_HIGH, OFF, OFF, ON_LOW, ON_HIGH, ON_LOW, ON_LOW, ON_HIGH]


def state_output(states):
    lines = []
    for index, values in enumerate(states):
        for parameter, value in zip(("vds", "vgs", "vth"), values):
            lines.append(f"op_state_{index}_{parameter} = {value:e}")
    return "\n".join(lines)


def test_receive_state_picks_the_on_devices():
    devices = high_voltage_devices(read("shifters.spice"))
    assert [name.split(".")[2] for name, *_ in devices] == [f"x{i}" for i in range(10)]
    chosen = on_at_zero_drain(devices, read_states(state_output(RECEIVE), 10))
    assert [name.split(".")[2] for name in chosen] == ["x0", "x2", "x5", "x6", "x7", "x8", "x9"]


def test_a_drain_voltage_excludes_a_latch_device():
    devices = high_voltage_devices(read("shifters.spice"))
    states = list(RECEIVE)
    states[6] = (0.2, -3.0, -0.8)
    with pytest.raises(MeasureError, match="only 3 shifter latch devices"):
        on_at_zero_drain(devices, states)


def test_missing_gate_driver_fails():
    devices = high_voltage_devices(read("shifters.spice"))
    states = list(RECEIVE)
    states[2] = OFF
    with pytest.raises(MeasureError, match="ser_g driver"):
        on_at_zero_drain(devices, states)


def test_missing_latch_devices_fail():
    devices = high_voltage_devices(read("shifters.spice"))
    states = list(RECEIVE)
    states[8] = OFF
    with pytest.raises(MeasureError, match="only 3 shifter latch devices"):
        on_at_zero_drain(devices, states)


def test_missing_state_fails():
    with pytest.raises(MeasureError, match="no state for 5 V device 9"):
        read_states(state_output(RECEIVE[:9]), 10)


def test_garbled_state_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        read_states(state_output(RECEIVE).replace("op_state_3_vgs = ", "op_state_3_vgs = x"), 10)


# Noise shares

def test_shares_by_group_known_answer():
    groups = device_groups(read("shifters.spice"))
    shares = noise_shares(read("listing.txt"), groups)
    # 16 + 4 + 1 + 0.25 of 25 (uV squared)
    assert shares["lna"] == pytest.approx(64.0)
    assert shares["sw1_series"] == pytest.approx(16.0)
    assert shares["ser_g"] == pytest.approx(4.0)
    assert shares["shu_g"] == pytest.approx(1.0)
    assert shares["other"] == pytest.approx(15.0)


def test_shares_do_not_depend_on_order():
    groups = device_groups(read("shifters.spice"))
    lines = read("listing.txt").splitlines()
    reordered = "\n".join([lines[0]] + lines[1:][::-1])
    assert noise_shares(reordered, groups) == noise_shares(read("listing.txt"), groups)


def test_listing_without_total_fails():
    groups = device_groups(read("shifters.spice"))
    with pytest.raises(MeasureError, match="no inoise_total"):
        noise_shares("\n".join(read("listing.txt").splitlines()[1:]), groups)


def test_listing_of_other_devices_fails():
    with pytest.raises(MeasureError, match="names none"):
        noise_shares(read("listing.txt"), {"m.xrx.x99.mother": "lna"})


# The column's selected pixel

from loirx.noise import COLUMN_SCOPE


def test_pixel_nets_read_as_the_channel_roles_in_both_forms():
    assert COLUMN_SCOPE.role("xpx0.lna_in") == "lna_in"
    assert COLUMN_SCOPE.role("xpx0_lna_in") == "lna_in"
    assert COLUMN_SCOPE.role("inner0") == "inner"
    assert COLUMN_SCOPE.role("xpx1_lna_in") == "xpx1_lna_in"


def test_column_switches_are_the_selected_pixels_alone():
    switches, series = switch_devices(read("column_flat.spice"), scope=COLUMN_SCOPE)
    assert series == ["m.xcol.x0.msky130_fd_pr__nfet_g5v0d10v5"]
    assert switches == ["m.xcol.x0.msky130_fd_pr__nfet_g5v0d10v5",
                        "m.xcol.x1.msky130_fd_pr__nfet_g5v0d10v5",
                        "m.xcol.x3.msky130_fd_pr__nfet_01v8",
                        "m.xcol.x4.msky130_fd_pr__pfet_01v8_lvt"]


def test_column_groups_hold_the_select_and_the_power_gate():
    groups = device_groups(read("column_flat.spice"), scope=COLUMN_SCOPE)
    assert groups["m.xcol.x6.msky130_fd_pr__nfet_01v8"] == "select"
    assert groups["m.xcol.x7.msky130_fd_pr__pfet_01v8_hvt"] == "power_gate"
    assert groups["m.xcol.x5.msky130_fd_pr__nfet_01v8_lvt"] == "lna"
    assert groups["m.xcol.x8.msky130_fd_pr__nfet_01v8"] == "other"


def test_column_without_its_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit loirx_col"):
        switch_devices(read("extracted.spice"), scope=COLUMN_SCOPE)


def test_unknown_argument_is_refused():
    from loirx.noise import main
    assert main(["--columns"]) == 2


# Noise table

from loirx.noise import noise_table

# uV2 at the source of 200 in all
TABLE_UV2 = {"lna_nmos_thermal": 34.0, "lna_nmos_flicker": 8.0, "lna_pmos_thermal": 9.0,
             "lna_pmos_flicker": 4.0, "sw1": 17.0, "gate_drive": 5.0, "follower": 8.0,
             "rest": 115.0}


def table_case(listing=None, netlist=None):
    groups = device_groups(netlist or read("table.spice"))
    return noise_table(listing or read("table_listing.txt"), groups)


def test_table_known_answer():
    table = table_case()
    assert list(table) == list(TABLE_UV2)
    for row, uv2 in TABLE_UV2.items():
        assert table[row][0] == pytest.approx(uv2, rel=1e-6), row
        assert table[row][1] == pytest.approx(uv2 / 2, rel=1e-6), row


def test_follower_holds_its_bias_branch():
    groups = device_groups(read("table.spice"))
    assert [groups[f"m.xrx.x{index}.msky130_fd_pr__{cell}"] for index, cell in
            ((8, "pfet_01v8_lvt"), (9, "pfet_01v8"), (10, "pfet_01v8"))] == ["follower"] * 3
    assert groups["m.xrx.x12.msky130_fd_pr__nfet_01v8"] == "other"


def test_table_does_not_depend_on_order():
    lines = read("table_listing.txt").splitlines()
    netlist = read("table.spice").splitlines()
    body = netlist[2:-1]
    reordered = "\n".join(netlist[:2] + body[::-1] + netlist[-1:])
    table = table_case("\n".join(lines[::-1]), reordered)
    for row, values in table_case().items():
        assert table[row] == pytest.approx(values), row


def test_missing_flicker_part_fails():
    listing = "\n".join(line for line in read("table_listing.txt").splitlines()
                        if not line.startswith("inoise_total.m.xrx.x3.msky130_fd_pr__pfet_01v8_lvt.1overf"))
    with pytest.raises(MeasureError, match="no 1overf part of m.xrx.x3"):
        table_case(listing)


def test_missing_lna_device_fails():
    listing = "\n".join(line for line in read("table_listing.txt").splitlines()
                        if ".x2." not in line)
    with pytest.raises(MeasureError, match="no LNA device m.xrx.x2"):
        table_case(listing)


def test_missing_pmos_fails():
    netlist = "\n".join(line for line in read("table.spice").splitlines()
                        if not line.startswith("X3 "))
    with pytest.raises(MeasureError, match="no LNA pmos device"):
        table_case(netlist=netlist)


def test_parts_against_total_fail():
    listing = read("table_listing.txt").replace(
        "x1.msky130_fd_pr__nfet_01v8_lvt.id = 4.0", "x1.msky130_fd_pr__nfet_01v8_lvt.id = 5.0")
    with pytest.raises(MeasureError, match="parts of m.xrx.x1"):
        table_case(listing)


def test_garbled_value_fails():
    listing = read("table_listing.txt").replace("x3.msky130_fd_pr__pfet_01v8_lvt.id = 3.0",
                                                "x3.msky130_fd_pr__pfet_01v8_lvt.id = 3.O")
    with pytest.raises(MeasureError, match="unparsed"):
        table_case(listing)


def test_table_without_total_fails():
    listing = "\n".join(line for line in read("table_listing.txt").splitlines()
                        if not line.startswith("inoise_total ="))
    with pytest.raises(MeasureError, match="no inoise_total"):
        table_case(listing)
