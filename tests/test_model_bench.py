# ------------------------------------------------------------------------------
# test_model_bench.py    known-answer tests of the model bench's measures
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import fit  # noqa: E402
import model_bench  # noqa: E402
import rnm_sim  # noqa: E402

NETLIST = """
.subckt loop_filter vctrl_cp vctrl vssa
XC1 nzero vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66
XR1 vctrl_cp nzero vssa sky130_fd_pr__res_high_po_1p41 l=25
XC2 vctrl_cp vssa sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
XR3 vctrl_cp vctrl vssa sky130_fd_pr__res_high_po_1p41 l=33.67
XC3 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
.ends loop_filter
.subckt cp up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi
+ vctrl_cp vlo vhi vdda vssa
.ends cp
"""


class FakeCorner:
    text = NETLIST


# ------------------------------------------------------------------------------
# Netlist access
# ------------------------------------------------------------------------------

def test_ports_follow_continuation_lines():
    ports = blocks.subckt_ports(NETLIST, "cp")
    assert ports[6:8] == ["psel0", "psel1"]
    assert ports[-5:] == ["vctrl_cp", "vlo", "vhi", "vdda", "vssa"]


def test_instance_wires_by_name():
    line = blocks.instance("cp", "cp", blocks.CP_NETS, NETLIST)
    assert line.startswith("xcp up upb dn dnb miss freeze psel0 psel1 ")
    assert line.endswith(" ib_cp vmid vwin_lo vwin_hi vctrl_cp vlo vhi vdda vssa cp")


def test_instance_refuses_unwired_port():
    nets = dict(blocks.CP_NETS)
    del nets["psel1"]
    with pytest.raises(blocks.BlockError, match="psel1"):
        blocks.instance("cp", "cp", nets, NETLIST)


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.BlockError):
        blocks.subckt_ports(NETLIST, "vco")


def test_filter_roles_by_connection():
    roles = blocks.filter_devices(FakeCorner())
    assert [device[0] for device in roles["c1"]] == ["XC1"]
    assert [device[0] for device in roles["r1"]] == ["XR1"]
    assert [device[0] for device in roles["r3"]] == ["XR3"]
    assert [device[0] for device in roles["c3"]] == ["XC3"]
    assert roles["c1"][0][3] == "w=30 l=30 m=66"


def test_filter_with_a_stray_capacitor_fails():
    corner = FakeCorner()
    corner.text = NETLIST.replace("XC3 vctrl vssa", "XC3 vctrl vdda")
    with pytest.raises(blocks.BlockError):
        blocks.filter_devices(corner)


def test_figures_need_every_name():
    assert blocks.need({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(blocks.BlockError):
        blocks.need({"a": 1.0}, "a", "b")
    with pytest.raises(blocks.BlockError):
        blocks.need({"a": float("nan")}, "a")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_figures_and_errors(tmp_path):
    good = "figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = -i(v1)*1e3\necho current_ma = $&x\n.endc\n.end\n"
    figures, cpu = blocks.run_deck(tmp_path, "good", good)
    assert figures["current_ma"] == pytest.approx(1.0)
    assert cpu >= 0
    bad = "figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho error: nothing measured\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError, match="nothing measured"):
        blocks.run_deck(tmp_path, "bad", bad)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measure_past_the_run_fails_the_deck(tmp_path):
    deck = ("late crossing\nv1 a 0 pulse(0 1 0 1n 1n 5n 12n)\nr1 a 0 1k\n.control\ntran 0.1n 20n\n"
            "meas tran late when v(a)=0.5 rise=3\n.endc\n.end\n")
    with pytest.raises(blocks.BlockError, match="measure"):
        blocks.run_deck(tmp_path, "late", deck)


# ------------------------------------------------------------------------------
# Oscillator deck
# ------------------------------------------------------------------------------

# A behavioural ring in the cells' places; the kit's PMOS of the bias loads is
# a resistor. rofs starts vco_p a few microvolts high, because ngspice finds
# no crossing of a signal that starts exactly at the level.
OSCILLATOR_CELLS = f"""
.include {ROOT / "model/beh/vco_beh.spice"}
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 100k
.ends
.subckt bias_beta en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa
r1 ib_cp vssa 100k
.ends
.subckt loop_filter vctrl_cp vctrl vssa
r1 vctrl_cp vctrl 1k
.ends
.subckt vco vctrl band0 band1 band2 band3 en ib vco_p vco_n rst_n vdda vssa
xring vctrl band0 band1 band2 band3 en ib vco_p vco_n vdda vssa vco_beh f0={{f_low}} kv1={{kv}} vfit=0.8
+ code0=15 step={{step}}
rp ring1_p vssa 1k
rn ring1_n vssa 1k
rofs vco_p vdda 10meg
.ends
.subckt div23_cml in_p in_n p mod_in out_p out_n mod_out ib rst_n vdda vssa
r1 out_p vssa 1k
r2 out_n vssa 1k
.ends
.subckt cml2cmos in_p in_n out ib rst_n vdda vssa
r1 out vssa 1k
.ends
"""


class OscillatorCorner:
    """A corner whose band 15 starts at share times its floor at 0.8 V and rises 40 % a volt.

    Each code below 15 moves the frequency by step times band 15's.
    """

    def __init__(self, work, share, step=0.0):
        self.work = work
        self.f_low = share * blocks.vco_floor(15)
        self.vdd = 1.8
        self.header = work / "header.spice"
        self.header.write_text(f".param vdd=1.8 f_low={self.f_low:.6e} kv={0.4 * self.f_low:.6e} "
                               f"step={step}\n.temp 25\n")
        self.text = OSCILLATOR_CELLS

    def start(self, title, header=None):
        return [title, f".include {header or self.header}", self.text]


def test_floor_spans_the_bands():
    floors = [blocks.vco_floor(band) for band in range(16)]
    assert floors[0] == pytest.approx(blocks.VCO_FLOOR[0])
    assert floors[15] == pytest.approx(blocks.VCO_FLOOR[1])
    assert all(high > low for high, low in zip(floors, floors[1:]))


def test_oscillator_deck_takes_rising_volts(tmp_path):
    corner = OscillatorCorner(tmp_path, 1.2)
    with pytest.raises(blocks.BlockError, match="rising"):
        blocks.vco_deck(corner, {15: 0.3e9}, [1.0, 0.8])


def test_band_figures_drop_the_prefix():
    figures = {"b3_f0": 1.0, "b3_h0": 2.0, "b13_f0": 3.0, "reset_width": 4.0}
    assert blocks.band_figures(figures, 3) == {"f0": 1.0, "h0": 2.0}
    assert blocks.band_figures(figures, 13) == {"f0": 3.0}
    assert blocks.band_figures(figures, 1) == {}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_oscillator_deck_counts_at_its_floor(tmp_path):
    corner = OscillatorCorner(tmp_path, 1.02)
    figures, _ = blocks.run_deck(tmp_path, "floor", blocks.vco_deck(corner, {15: 0.3e9}, [0.8, 1.05]))
    f_low, f_high = blocks.need(figures, "b15_f0", "b15_f1")
    assert f_low == pytest.approx(corner.f_low, rel=0.01)
    assert f_high == pytest.approx(1.1 * corner.f_low, rel=0.01)
    low, high = blocks.need(figures, "b15_l1", "b15_h1")
    assert low == pytest.approx(1.1, abs=0.02)
    assert high == pytest.approx(1.5, abs=0.02)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_oscillator_below_its_floor_fails(tmp_path):
    corner = OscillatorCorner(tmp_path, 0.7)
    with pytest.raises(blocks.BlockError, match="measure|fewer than"):
        blocks.run_deck(tmp_path, "slow", blocks.vco_deck(corner, {15: 0.3e9}, [0.8]))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_later_band_sized_by_the_one_before(tmp_path):
    # Band 14 runs 30 % above band 15, so its first run is sized by band 15
    corner = OscillatorCorner(tmp_path, 1.5, step=0.3)
    figures, _ = blocks.run_deck(tmp_path, "pair", blocks.vco_deck(corner, {15: 0.3e9, 14: 0.3e9}, [0.8]))
    slow, fast = blocks.need(figures, "b15_f0", "b14_f0")
    assert slow == pytest.approx(corner.f_low, rel=0.01)
    assert fast == pytest.approx(1.3 * corner.f_low, rel=0.01)
    assert (tmp_path / "pair.log").read_text().count("No. of Data Rows") == 2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_slower_later_band_runs_again_at_its_floor(tmp_path):
    # Band 14 runs at 0.4 of band 15, below the size that band 15 gives it
    # but above its own floor, so it needs the second run
    corner = OscillatorCorner(tmp_path, 3.0, step=-0.6)
    figures, _ = blocks.run_deck(tmp_path, "swap", blocks.vco_deck(corner, {15: 1.0e9, 14: 1.0e9}, [0.8]))
    slow, fast = blocks.need(figures, "b14_f0", "b15_f0")
    assert fast == pytest.approx(corner.f_low, rel=0.01)
    assert slow == pytest.approx(0.4 * corner.f_low, rel=0.01)
    assert (tmp_path / "swap.log").read_text().count("No. of Data Rows") == 3


# ------------------------------------------------------------------------------
# Divider count
# ------------------------------------------------------------------------------

def divided(frequency, pattern, step=10e-12):
    """div_out rising every pattern[k] input periods, high for two of them."""
    edges = numpy.cumsum([0] + list(pattern)) / frequency + 20e-9
    time = numpy.arange(0, edges[-1] + 5 / frequency, step)
    voltage = numpy.zeros_like(time)
    for edge in edges:
        voltage[(time >= edge) & (time < edge + 2 / frequency)] = 1.8
    return time, voltage


def test_count_of_five():
    time, voltage = divided(2e9, [5] * 14)
    assert model_bench.count_ok(time, voltage, 0.9, 2e9, 5)


def test_swallowed_pulse_is_a_miscount():
    time, voltage = divided(2e9, [5] * 6 + [6] + [5] * 7)
    assert not model_bench.count_ok(time, voltage, 0.9, 2e9, 5)
    time, voltage = divided(2e9, [5] * 6 + [4] + [5] * 7)
    assert not model_bench.count_ok(time, voltage, 0.9, 2e9, 5)


def test_count_after_a_late_settle():
    time, voltage = divided(2e9, [7] + [5] * 12)
    assert not model_bench.count_ok(time, voltage, 0.9, 2e9, 5, settle=10e-9)
    assert model_bench.count_ok(time, voltage, 0.9, 2e9, 5, settle=20e-9 + 7.5 / 2e9)


def test_too_few_periods_fail():
    time, voltage = divided(2e9, [5] * 5)
    assert not model_bench.count_ok(time, voltage, 0.9, 2e9, 5)


# ------------------------------------------------------------------------------
# Ripple and spur
# ------------------------------------------------------------------------------

def test_ripple_of_a_known_sine_on_a_ramp():
    time = numpy.linspace(0, 100e-9, 20001)
    voltage = 1.0 + 2e3 * time + 5e-6 * numpy.sin(2 * numpy.pi * 100e6 * time + 0.3)
    assert model_bench.ripple_amplitude(time, voltage, 10e-9, 6) == pytest.approx(5e-6, rel=1e-3)


def test_ripple_needs_the_whole_span():
    time = numpy.linspace(0, 30e-9, 3001)
    with pytest.raises(fit.FitError):
        model_bench.ripple_amplitude(time, numpy.ones_like(time), 10e-9, 6)


def test_spur_by_hand():
    # 1 GHz/V turns 10 uV into an index of 1e-4, so a sideband at -86 dBc
    p = {"window": [0.8, 1.025, 1.25], "vco": [(0.7e9, 0.95e9, 1.2e9)] + [(0.3e9, 0.4e9, 0.5e9)] * 15}
    level = model_bench.spur(p, 10e-6 * 0.9e9 / fit.curve_slope(p["window"], p["vco"][0],
                                                                 fit.lock_voltage(p["window"], p["vco"][0], 1.0e9)))
    assert level == pytest.approx(20 * numpy.log10(0.9e9 * 10e-6 / 100e6 / 2), abs=0.01)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_spice_numbers():
    assert model_bench.spice_number("650000u") == pytest.approx(0.65)
    assert model_bench.spice_number("1.5") == 1.5
    assert model_bench.spice_number("2meg") == 2e6
    with pytest.raises(fit.FitError):
        model_bench.spice_number("w1")


def test_device_areas():
    cap = model_bench.device_area("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66")
    assert cap == pytest.approx(31 * 31 * 66)
    mos = model_bench.device_area("XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2")
    assert mos == pytest.approx((4 + 2 * 0.6) * (1 + 1.0))
    assert model_bench.device_area("x1 a b cml2cmos") is None
    with pytest.raises(fit.FitError):
        model_bench.device_area("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1")


# ------------------------------------------------------------------------------
# Scenario events
# ------------------------------------------------------------------------------

RUN = """por 31.000000
acquire 10855.000000 band 15 trim 5
locked 14065.000000 band 15 trim 5
missing 16075.000000
ref_lost 16085.000000
window 16075.000000 7.96e+08
window 16175.000000 8.04e+08
return 21075.000000
ref_lost 21184.000000
relocked 23215.000000
violations 0
done""".splitlines()


def test_scenario_figures_by_hand():
    found = rnm_sim.events(RUN)
    assert rnm_sim.lock_time(found) == pytest.approx(14.034e-6)
    assert rnm_sim.flag_periods(found) == pytest.approx(1.0)
    assert rnm_sim.relock_time(found) == pytest.approx(2.14e-6)
    assert rnm_sim.holdover(found, 8e8, span=200e-9) == pytest.approx(-0.5)


def test_flag_before_the_loss_is_not_counted():
    lines = [line for line in RUN if not line.startswith("ref_lost 16085")]
    lines.insert(3, "ref_lost 15000.000000")
    found = rnm_sim.events(lines)
    assert rnm_sim.flag_periods(found) == pytest.approx((21184 - 16075) / 10)


def test_missing_events_fail_or_give_none():
    found = rnm_sim.events([line for line in RUN if not line.startswith(("locked", "relocked"))])
    assert rnm_sim.lock_time(found) is None
    assert rnm_sim.relock_time(found) is None
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.lock_time(rnm_sim.events(RUN[1:]))
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.holdover(rnm_sim.events(RUN), 8e8)


def test_pairing_of_step_edges():
    reference = numpy.arange(10) * 10e-9
    divider = reference + numpy.linspace(1e-9, 0.1e-9, 10)
    errors = rnm_sim.pair_errors(reference, divider, 10)
    assert errors[0] == pytest.approx(1e-9)
    assert errors[-1] == pytest.approx(0.1e-9)
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.pair_errors(reference, divider[:1] + 6e-9, 10)
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.pair_errors(reference[:5], divider, 10)


# ------------------------------------------------------------------------------
# Step pair of the model
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_step_pair_corrects_a_lagging_divider(tmp_path):
    window = [share * 1.8 for share in fit.WIN_SHARES]
    middle = 1.45e9 / (1 + 0.045 * 5)
    curve = (middle * (1 - 0.135), middle, middle * 1.135)
    vctrl = fit.lock_voltage(window, curve, 11.9375e8)
    plain, stepped = rnm_sim.step_pair(tmp_path, rnm_sim.DESIGN_PARAMS, 11, 0xF000, 5, 6, vctrl, 1e-9, 10)
    assert plain.shape == stepped.shape == (10,)
    response = stepped - plain
    assert response[0] == pytest.approx(1e-9, abs=2e-12)
    assert numpy.all(numpy.diff(response) < 0)
    assert 0 < response[-1] < 0.5e-9
    _, flipped = rnm_sim.step_pair(tmp_path, rnm_sim.DESIGN_PARAMS, 11, 0xF000, 5, 6, vctrl, -1e-9, 10)
    assert (flipped - plain)[0] == pytest.approx(-1e-9, abs=2e-12)


def test_step_pair_refuses_bad_band(tmp_path):
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.step_pair(tmp_path, rnm_sim.DESIGN_PARAMS, 11, 0, 16, 6, 1.0, 1e-9, 10)


# ------------------------------------------------------------------------------
# Mode-change checks of the model top
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_bypass_switched_with_the_gate_open_is_caught(tmp_path):
    vvp = rnm_sim.build(tmp_path, rnm_sim.DESIGN_PARAMS, "tb_top_checks",
                        [ROOT / "tests/cases/tb_top_checks.sv"], True)
    clean, _ = rnm_sim.run(vvp, ["+misuse=0"], tmp_path / "clean.log")
    misused, _ = rnm_sim.run(vvp, ["+misuse=1"], tmp_path / "misused.log")
    assert "locked 1" in clean and "violations 0" in clean
    assert "locked 1" in misused
    assert any(line.startswith("violations ") and int(line.split()[1]) > 0 for line in misused)
