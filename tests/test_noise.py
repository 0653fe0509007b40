import math

import pytest

from rodoc import noise

KT0_100 = 2 * noise.BOLTZMANN * noise.T0 * noise.LOAD_OHM
T0_CELSIUS = noise.T0 - 273.15

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
block_begin if0
frequency = 1.0000000000e+09
onoise_q.xr.xcore.xqr1.qnpn13g2 = 3.0000000000e-09
onoise_q.xr.xcore.xqr1.qnpn13g2_ic = 2.9000000000e-09
onoise_q.xr.xcore.xqr1.qnpn13g2_rb = 7.6811457479e-10
onoise_n.xr.xcore.xrlp.nr1 = 4.0000000000e-09
onoise_n.xr.xcore.xrlp.nr1_body thermal noise = 4.0000000000e-09
onoise_rrfp = 1.0000000000e-12
onoise_rrfp_thermal = 1.0000000000e-12
onoise_spectrum = 5.0000000001e-09
block_end if0
Using SPARSE 1.3 as Direct Linear Solver
block_begin op0
lo0 = 7.9567327813e-01
vcc#branch = -3.2e-02
block_end op0
"""


def block(**densities):
    """A noise block from V/sqrt(Hz) densities, with a matching total."""
    result = {f"onoise_{name}": value for name, value in densities.items()}
    result["onoise_spectrum"] = math.sqrt(sum(value**2 for value in densities.values()))
    return result


# log reading

def test_blocks_are_read_with_names_that_hold_spaces():
    blocks = noise.parse_blocks(LOG)
    assert sorted(blocks) == ["if0", "op0"]
    assert blocks["if0"]["onoise_n.xr.xcore.xrlp.nr1_body thermal noise"] == 4e-9
    assert blocks["op0"]["lo0"] == pytest.approx(0.79567327813)


def test_garbled_line_fails():
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG.replace("onoise_rrfp = 1.0000000000e-12", "onoise_rrfp = 1.00000e-1x"))
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG.replace("onoise_rrfp = 1.0000000000e-12", "onoise_rrfp 1.0e-12"))
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG.replace("onoise_rrfp = 1.0000000000e-12", "onoise_rrfp = nan"))


def test_truncated_or_repeated_block_fails():
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG.split("block_end if0")[0])
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG + "block_begin if0\nonoise_spectrum = 1e-9\nblock_end if0\n")
    with pytest.raises(noise.NoiseError):
        noise.parse_blocks(LOG.replace("block_end op0", "block_end if0"))


def test_a_phase_without_noise_output_fails():
    blocks = {f"{kind}{phase}": {"x": 1.0} for kind in ("op", "if", "rf") for phase in range(4)}
    points, at_if, at_rf = noise.phase_blocks(blocks, 4)
    assert len(points) == len(at_if) == len(at_rf) == 4
    del blocks["if2"]
    with pytest.raises(noise.NoiseError):
        noise.phase_blocks(blocks, 4)


# device totals

def test_device_totals_are_squared_and_parts_are_not_counted_twice():
    totals = noise.device_densities(noise.parse_blocks(LOG)["if0"])
    assert set(totals) == {"q.xr.xcore.xqr1.qnpn13g2", "n.xr.xcore.xrlp.nr1", "rrfp"}
    assert totals["q.xr.xcore.xqr1.qnpn13g2"] == pytest.approx(9e-18)
    assert totals["n.xr.xcore.xrlp.nr1"] == pytest.approx(16e-18)


def test_missing_total_or_device_fails():
    blocks = noise.parse_blocks(LOG)["if0"]
    without_total = {name: value for name, value in blocks.items() if name != "onoise_spectrum"}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(without_total)
    without_device = {name: value for name, value in blocks.items() if not name.startswith("onoise_n.")}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(without_device)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({"onoise_spectrum": 0.0})


def test_instances_and_groups():
    assert noise.instance("q.xr.xcore.xqr1.qnpn13g2") == "xr.xcore.xqr1"
    assert noise.instance("r.xr.xmatch.xlsp.r1") == "xr.xmatch.xlsp"
    assert noise.instance("rrfp") == "rrfp"
    assert noise.group("xr.xcore.xqr1") == "core"
    assert noise.group("xr.xmatch.xlsp") == "match"
    assert noise.group("xdrive3.xrbl") == "lo_drive"
    assert noise.group("rrfn") == "source"
    assert noise.group("rifp") == "load"


def test_phases_are_averaged_in_power():
    first = block(**{"q.xr.xcore.xqr1.qnpn13g2": 3e-9, "rifp": 1e-9})
    second = block(**{"q.xr.xcore.xqr1.qnpn13g2": 4e-9, "rifp": 1e-9})
    for order in ([first, second], [second, first]):
        average = noise.phase_average(order)
        assert average["xr.xcore.xqr1"] == pytest.approx(12.5e-18)
        assert average["rifp"] == pytest.approx(1e-18)
    with pytest.raises(noise.NoiseError):
        noise.phase_average([])


def test_node_levels_leave_out_device_nodes():
    points = [{"lo0": 0.6, "vcc#branch": 1.0}, {"lo0": 0.8, "vcc#branch": 2.0}]
    assert noise.node_levels(points) == {"lo0": pytest.approx(0.7)}
    with pytest.raises(noise.NoiseError):
        noise.node_levels([{"lo0": 0.6}, {"lo1": 0.8}])


# noise figure

RF_SOURCE_ONLY = {"rrfp": 1e-18, "rrfn": 1e-18}


def test_dsb_counts_both_sidebands():
    # the core adds as much as the source gives in both sidebands: F = 2
    result = noise.estimate({"xr.xcore.xqr1": KT0_100}, RF_SOURCE_ONLY, 0.0, T0_CELSIUS)
    assert result.factor == pytest.approx(2.0)
    assert result.nf_db == pytest.approx(3.0103, abs=1e-3)
    assert result.source_density == pytest.approx(KT0_100)


def test_gain_refers_the_output_noise_to_the_input():
    result = noise.estimate({"xr.xcore.xqr1": KT0_100}, RF_SOURCE_ONLY, 10.0, T0_CELSIUS)
    assert result.factor == pytest.approx(1.1)
    result = noise.estimate({"xr.xcore.xqr1": KT0_100}, RF_SOURCE_ONLY, -10.0, T0_CELSIUS)
    assert result.nf_db == pytest.approx(10 * math.log10(11))


def test_source_load_and_match_at_if_are_not_counted_as_added_noise():
    at_if = {"xr.xcore.xqr1": KT0_100, "rrfp": 5 * KT0_100, "rifp": 7 * KT0_100, "xr.xmatch.xlsp": 3 * KT0_100}
    result = noise.estimate(at_if, RF_SOURCE_ONLY, 0.0, T0_CELSIUS)
    assert result.factor == pytest.approx(2.0)


def test_match_loss_is_weighed_against_the_source_at_rf():
    at_rf = {"rrfp": 1e-18, "rrfn": 1e-18, "xr.xmatch.xlsp": 0.6e-18, "xr.xmatch.xlsn": 0.2e-18}
    result = noise.estimate({"xr.xcore.xqr1": KT0_100}, at_rf, 0.0, T0_CELSIUS)
    assert result.match_ratio == pytest.approx(0.4)
    assert result.factor == pytest.approx(2.4)
    # a hot match adds in proportion to its temperature
    hot = noise.estimate({"xr.xcore.xqr1": KT0_100}, at_rf, 0.0, 2 * noise.T0 - 273.15)
    assert hot.match_ratio == pytest.approx(0.8)
    with pytest.raises(noise.NoiseError):
        noise.estimate({"xr.xcore.xqr1": KT0_100}, {"xr.xmatch.xlsp": 1e-18}, 0.0, T0_CELSIUS)


def test_shares_add_up_and_the_largest_comes_first():
    at_if = {"xr.xcore.xqr1": 2 * KT0_100, "xr.xcore.xqr2": 3 * KT0_100, "xr.xif.xqfp": KT0_100}
    for order in (at_if, dict(reversed(list(at_if.items())))):
        result = noise.estimate(order, RF_SOURCE_ONLY, 0.0, T0_CELSIUS)
        assert result.factor == pytest.approx(7.0)
        assert sum(result.shares.values()) == pytest.approx(1.0)
        assert result.shares["core"] == pytest.approx(5 / 7)
        assert [name for _, name in result.largest] == ["xr.xcore.xqr2", "xr.xcore.xqr1", "xr.xif.xqfp"]


# netlist pieces

DRIVERS = "\n".join(f"xd{k} vcc gnd ib_d{k} a{k}p a{k}n lo{k} tap{k} lo_driver" for k in range(8))
LO_PATH = f"""* lo_path
.subckt lo_path vcc gnd lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_core ib_if bias_ok
xbias vcc gnd bias_ok ib_d0 ib_core ib_if
+ ib_det bias
{DRIVERS}
cw_lo0 lo0 gnd 12f
cw_tap0 tap0 gnd 12f
.ends lo_path
"""

DRIVER = """* cells
.subckt lo_driver vcc gnd ib inp inn lo tap
xclo tap lo cap_cmim w=13u l=13u
cw_clo lo gnd 8f
xrbl vb lo gnd rppd w=1u l=2.06u
xqea vcce c1 tap gnd npn13G2 Nx=1
.ends lo_driver
.subckt shm_core a b
xq1 a b gnd gnd npn13G2 Nx=1
xq2 a b
+ gnd gnd npn13G2 Nx=1
xm a b gnd gnd sg13_lv_nmos w=1u l=1u
.ends shm_core
"""


def test_driver_network_is_cut_at_its_far_nodes():
    drives = noise.drives(DRIVER, LO_PATH)
    first = drives[0]
    assert first.probes == ["xr.xlo.tap0", "xr.xlo.xd0.vb"]
    assert first.resistive == [False, True]
    body = first.text.splitlines()
    assert body[0] == ".subckt lo_drive0 lo gnd ftap0 fxd0_vb"
    assert "xclo ftap0 lo cap_cmim w=13u l=13u" in body
    assert "xrbl fxd0_vb lo gnd rppd w=1u l=2.06u" in body
    assert "cw_lo0 lo gnd 12f" in body
    assert not any(line.startswith("xqea") for line in body)
    assert drives[5].probes == ["xr.xlo.tap5", "xr.xlo.xd5.vb"]


def test_line_without_resistive_feed_or_with_a_device_fails():
    with pytest.raises(noise.NoiseError):
        noise.drives(DRIVER.replace("xrbl vb lo gnd rppd", "xrbl vb vb2 gnd rppd"), LO_PATH)
    with pytest.raises(noise.NoiseError):
        noise.drives(DRIVER.replace("xqea vcce c1 tap", "xqea vcce c1 lo"), LO_PATH)


def test_core_keeps_everything_but_the_lo_path():
    rodoc = """.subckt rodoc vcc vdd_logic gnd lo_in rf_p rf_n if_p if_n cal0
xlo vcc vdd_logic gnd lo_in cal0
+ lo0 ib_core lo_path
xcore vcc gnd ib_core lo0 rf_p rf_n if_p if_n shm_core
cw_x if_p gnd 8f
.ends rodoc
"""
    ports, text = noise.core_subckt(rodoc)
    assert ports == ["vcc", "gnd", "rf_p", "rf_n", "if_p", "if_n", "lo0", "ib_core"]
    assert "xlo" not in text and "xcore vcc gnd ib_core" in text
    assert noise.core_blocks(rodoc) == [("xcore", "shm_core")]


def test_bias_outputs_that_the_core_does_not_use_go_to_vcc():
    line = noise.bias_line(LO_PATH, {"vcc", "gnd", "ib_core", "ib_if", "bias_ok"})
    assert line == "xbias vcc 0 bias_ok vcc ib_core ib_if vcc bias"


def test_every_npn_is_held_at_its_own_rise():
    found = noise.heated(DRIVER, ["shm_core"])
    assert found == [("shm_core", "xq1"), ("shm_core", "xq2")]
    text = noise.held_heat(DRIVER, {("shm_core", "xq1"): 1.5, ("shm_core", "xq2"): 2.25})
    assert "xq1 a b gnd gnd npn13G2 Nx=1 selft=0 dtemp=1.5000" in text
    assert "xq2 a b gnd gnd npn13G2 Nx=1 selft=0 dtemp=2.2500" in text
    assert "xqea vcce c1 tap gnd npn13G2 Nx=1\n" in text
    with pytest.raises(noise.NoiseError):
        noise.held_heat(DRIVER, {("shm_core", "nokit_device"): 1.0})
    with pytest.raises(noise.NoiseError):
        noise.heated(DRIVER.replace("sg13_lv_nmos", "lo_driver"), ["shm_core"])


# LO levels

def test_settled_level_of_a_geometric_approach():
    final, ratio = 0.6586, 0.62
    means = [final - 8e-3 * ratio**k for k in range(3)]
    assert noise.settled_level(means) == pytest.approx(final, abs=1e-9)
    falling = [final + 8e-3 * ratio**k for k in range(3)]
    assert noise.settled_level(falling) == pytest.approx(final, abs=1e-9)


def test_settled_level_leaves_a_settled_line_alone_and_refuses_a_wandering_one():
    assert noise.settled_level([0.65, 0.65001, 0.65002]) == 0.65002
    with pytest.raises(noise.NoiseError):
        noise.settled_level([0.650, 0.652, 0.651])
    with pytest.raises(noise.NoiseError):
        noise.settled_level([0.650, 0.652, 0.6539])
