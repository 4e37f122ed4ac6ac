# ------------------------------------------------------------------------------
# test_model_bench.py    known-answer tests of the model bench's measures
# ------------------------------------------------------------------------------

import json
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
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
.subckt vco_track vctrl vmid hold centre en trk vdda vssa
r1 trk vmid 1k
.ends
.subckt vco vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n rst_n vdda vssa
xring vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa vco_beh f0={{f_low}} kv1={{kv}} vfit=0.8
+ code0=15 step={{step}}
rp ring1_p vssa 1k
rn ring1_n vssa 1k
rp2 ring2_p vssa 1k
rn2 ring2_n vssa 1k
rbias load_bias vssa 1k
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


def transient_runs(log):
    """Transients in a deck's log; each run's operating point also prints a row count, of one."""
    rows = re.findall(r"No\. of Data Rows : (\d+)", log.read_text())
    return sum(int(count) > 1 for count in rows)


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


def test_oscillator_deck_starts_the_ring_from_the_replica(tmp_path):
    corner = OscillatorCorner(tmp_path, 1.2)
    deck = blocks.vco_deck(corner, {15: 0.3e9, 14: 0.3e9}, [0.8, 1.0])
    assert re.search(r"^\.ic v\(xvco\.ring1_p\)=\{icm\+ia\} v\(xvco\.ring1_n\)=\{icm-ia\} "
                     r"v\(xvco\.ring2_p\)=\{icm-ia\} v\(xvco\.ring2_n\)=\{icm\+ia\} "
                     r"v\(vco_p\)=\{icm\} v\(vco_n\)=\{icm\}$", deck, re.MULTILINE)
    assert deck.count("let replica_swing = v(vdda) - v(xvco.load_bias)") == 4
    # every reset is followed by the band's bits and the point's control voltage
    for block in deck.split("  reset\n")[1:]:
        lines = block.splitlines()
        assert [line.split()[1] for line in lines[:5]] == ["vband0", "vband1", "vband2", "vband3", "vhold"]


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
    assert transient_runs(tmp_path / "pair.log") == 2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_slower_later_band_runs_again_at_its_floor(tmp_path):
    # Band 14 runs at 0.4 of band 15, below the size that band 15 gives it
    # but above its own floor, so it needs the second run
    corner = OscillatorCorner(tmp_path, 3.0, step=-0.6)
    figures, _ = blocks.run_deck(tmp_path, "swap", blocks.vco_deck(corner, {15: 1.0e9, 14: 1.0e9}, [0.8]))
    slow, fast = blocks.need(figures, "b14_f0", "b15_f0")
    assert fast == pytest.approx(corner.f_low, rel=0.01)
    assert slow == pytest.approx(0.4 * corner.f_low, rel=0.01)
    assert transient_runs(tmp_path / "swap.log") == 3


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_third_band_sized_by_the_step_between_the_two_before(tmp_path):
    # Bands run at 1, 1.3 and 1.6 times band 15, so band 13's first run is
    # sized at 0.9 times 1.69, short but long enough, and no run repeats
    corner = OscillatorCorner(tmp_path, 1.5, step=0.3)
    figures, _ = blocks.run_deck(tmp_path, "three", blocks.vco_deck(corner, {15: 0.3e9, 14: 0.3e9, 13: 0.3e9},
                                                                   [0.8, 1.05]))
    assert blocks.need(figures, "b13_f0")[0] == pytest.approx(1.6 * corner.f_low, rel=0.01)
    assert blocks.need(figures, "b13_f1")[0] == pytest.approx(1.6 * 1.1 * corner.f_low, rel=0.01)
    assert transient_runs(tmp_path / "three.log") == 6


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runs_sized_by_expected_frequencies(tmp_path):
    # The first run is sized by the floor; the second by the share that the
    # first measured of its expected value
    corner = OscillatorCorner(tmp_path, 1.5)
    expected = {15: [0.8 * corner.f_low, 0.8 * 1.1 * corner.f_low]}
    figures, _ = blocks.run_deck(tmp_path, "expected", blocks.vco_deck(corner, {15: 0.3e9}, [0.8, 1.05],
                                                                       expected=expected))
    assert blocks.need(figures, "b15_f1")[0] == pytest.approx(1.1 * corner.f_low, rel=0.01)
    assert transient_runs(tmp_path / "expected.log") == 2

    # A second point far slower than expected from the first runs again at the floor
    expected = {15: [corner.f_low, 1.6 * 1.1 * corner.f_low]}
    figures, _ = blocks.run_deck(tmp_path, "slow", blocks.vco_deck(corner, {15: 0.3e9}, [0.8, 1.05],
                                                                   expected=expected))
    assert blocks.need(figures, "b15_f1")[0] == pytest.approx(1.1 * corner.f_low, rel=0.01)
    assert transient_runs(tmp_path / "slow.log") == 3


# ------------------------------------------------------------------------------
# Tracking gain deck
# ------------------------------------------------------------------------------

# The behavioural ring at vctrl + lean (trk - vmid), so its frequency at vmid
# is f0 (1 + kv1 lean (trk - vmid) / f0)
TRACKING_CELLS = f"""
.include {ROOT / "model/beh/vco_beh.spice"}
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 100k
.ends
.subckt bias_beta en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa
r1 ib_cp vssa 100k
evmid vmid 0 vdda 0 0.569
.ends
.subckt loop_filter vctrl_cp vctrl vssa
r1 vctrl_cp vctrl 1k
.ends
.subckt vco vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa
blean lean vssa v = v(vctrl) + {{lean}} * (v(trk) - v(vmid))
xring lean trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa vco_beh f0=0.9e9 kv1=0.9e9
+ vfit=1.0242 code0=7 step=0
rp ring1_p vssa 1k
rn ring1_n vssa 1k
rp2 ring2_p vssa 1k
rn2 ring2_n vssa 1k
rbias load_bias vssa 1k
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


class TrackingCorner(OscillatorCorner):
    """A corner whose ring runs at 0.9 GHz at vmid and leans on trk by lean times its volts."""

    def __init__(self, work, lean):
        self.work = work
        self.vdd = 1.8
        self.header = work / "header.spice"
        self.header.write_text(f".param vdd=1.8 lean={lean}\n.temp 25\n")
        self.text = TRACKING_CELLS


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("lean", [0.5, 0.0, -0.4])
def test_tracking_deck_and_fit_by_hand(tmp_path, lean):
    """A ring at 0.9 GHz (1 + lean (trk - vmid)) gives a slope of lean per V and its ends."""
    corner = TrackingCorner(tmp_path, lean)
    vmid = 0.569 * 1.8
    levels = fit.tracking_levels(1.8, vmid)
    deck = blocks.track_deck(corner, 7, levels, vmid, 0.9e9)
    assert "vco_track" not in deck and f"vhold trk 0 {levels[0]:.6f}" in deck
    assert f"vset vctrl_cp 0 {vmid:.6f}" in deck
    figures, _ = blocks.run_deck(tmp_path, "track", deck)
    curve = fit.fit_tracking(levels, model_bench.need_band(figures, 7, 5))
    assert curve["gain"] == pytest.approx(lean, abs=0.01)
    assert curve["g"][0] == pytest.approx(1 + lean * (levels[0] - vmid), abs=0.003)
    assert curve["g"][4] == pytest.approx(1 + lean * (1.45 - vmid), abs=0.003)
    assert fit.tracking_works(curve) == (lean > 0)
    # each run sized by the one before, so only a falling ring runs points again at the floor
    # each run's operating point prints one data row of its own
    rows = re.findall(r"No\. of Data Rows : (\d+)", (tmp_path / "track.log").read_text())
    runs = sum(int(count) > 1 for count in rows)
    assert runs == 5 if lean >= 0 else runs > 5


def test_tracking_point_missing_fails():
    figures = {f"b5_f{index}": 1e9 for index in range(5)}
    assert model_bench.need_band(figures, 5, 5) == [1e9] * 5
    del figures["b5_f3"]
    with pytest.raises(blocks.BlockError, match="f3"):
        model_bench.need_band(figures, 5, 5)
    figures["b5_f3"] = float("nan")
    with pytest.raises(blocks.BlockError, match="f3"):
        model_bench.need_band(figures, 5, 5)


def test_tracking_band_nearest_the_middle_of_the_range():
    assert model_bench.track_band({3: 1.2e9, 4: 1.04e9, 5: 0.97e9, 6: 0.9e9}) == 5
    assert model_bench.track_band({0: 2.1e9, 1: 1.9e9}) == 1
    # a tie goes to the lower band
    assert model_bench.track_band({6: 0.9e9, 5: 1.1e9}) == 5


# ------------------------------------------------------------------------------
# Pump decks
# ------------------------------------------------------------------------------

# Behavioural detector and pump: UP and DN copy ref and div, and the pump
# gives (code + 1) 5 uA up and 4 uA down, falling linearly over 0.2 V to
# zero at each rail.
PUMP_CELLS = """
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 100k
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
b1 Y 0 v = v(VPWR) - v(A)
.ends
.subckt bias_beta en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa
r1 ib_cp vssa 100k
evmid vmid 0 vdda 0 0.569
evlo vwin_lo 0 vdda 0 0.444
evhi vwin_hi 0 vdda 0 0.694
.ends
.subckt pfd ref div arm osc up upb dn dnb miss rst_n vddd vssd
eup up 0 ref 0 1
edn dn 0 div 0 1
eupb upb 0 vddd ref 1
ednb dnb 0 vddd div 1
emiss miss 0 0 0 0
.ends
.subckt cp up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi
+ vctrl_cp vlo vhi vdda vssa
bcode code 0 v = 1 + (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3)) / v(vdda)
bpump vctrl_cp 0 i = -v(code) * 1e-6 * (5 * v(up) / v(vdda) * min(1, max(0, (v(vdda) - v(vctrl_cp)) / 0.2))
+ - 4 * v(dn) / v(vdda) * min(1, max(0, v(vctrl_cp) / 0.2))) * (1 - v(freeze) / v(vdda)) - 3e-12
evlo vlo 0 0 0 0
evhi vhi 0 0 0 0
.ends
"""


class PumpCorner:
    """A corner whose cells are the behavioural ones above."""

    def __init__(self, work):
        self.work = work
        self.vdd = 1.8
        self.header = work / "header.spice"
        self.header.write_text(".param vdd=1.8\n.temp 25\n")
        self.text = PUMP_CELLS

    def start(self, title, header=None):
        return [title, f".include {header or self.header}", self.text]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_offset_deck_by_hand(tmp_path):
    # UP and DN are each 1.08 ns of charge (1 ns high and two 80 ps edges), so
    # code c leaves (c + 1) 1 uA 1.08 ns, and DN's width is 1.08 ns
    corner = PumpCorner(tmp_path)
    figures, _ = blocks.run_deck(tmp_path, "offset", blocks.offset_deck(corner, [0, 5, 15], 1.0242))
    for code in (0, 5, 15):
        assert figures[f"q{code}"] == pytest.approx((code + 1) * 1e-6 * 1.08e-9, rel=0.01)
        assert figures[f"w{code}"] == pytest.approx(1.08e-9, rel=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pump_deck_compliance_by_hand(tmp_path):
    corner = PumpCorner(tmp_path)
    distances = [0.3, 0.1, 0.05, 0.0]
    figures, _ = blocks.run_deck(tmp_path, "pump", blocks.pump_deck(corner, 1.0242, compliance=distances))
    assert figures["iup3"] == pytest.approx(20e-6, rel=1e-3)
    assert figures["idn3"] == pytest.approx(16e-6, rel=1e-3)
    for code in blocks.COMPLIANCE_CODES:
        for index, distance in enumerate(distances):
            share = min(1.0, distance / 0.2)
            assert figures[f"cup{code}_{index}"] == pytest.approx((code + 1) * 5e-6 * share + 3e-12, abs=1e-9)
            assert figures[f"cdn{code}_{index}"] == pytest.approx((code + 1) * 4e-6 * share - 3e-12, abs=1e-9)
    assert figures["leak"] == pytest.approx(3e-12, rel=1e-3)
    figures, _ = blocks.run_deck(tmp_path, "leak", blocks.pump_deck(corner, 1.0242, codes=False))
    assert set(figures) == {"leak"}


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
# Calibration table, margins and the spur run's setting
# ------------------------------------------------------------------------------

def table_values():
    window = [share * 1.8 for share in fit.WIN_SHARES]
    return {"window": window, "vco": [(1.46e9 - 50e6 * b, 1.61e9 - 50e6 * b, 1.76e9 - 50e6 * b) for b in range(16)],
            "i_up": [(c + 1) * 5e-6 for c in range(16)], "i_dn": [(c + 1) * 5e-6 for c in range(16)],
            "cp_up_zero": [1.8] * 16, "cp_up_knee": [0.3] * 16, "cp_dn_zero": [0.0] * 16,
            "cp_dn_knee": [0.3] * 16,
            "filter": {"r1": 6e3, "c1": 120e-12, "c2": 3e-12, "r3": 8e3, "c3": 0.8e-12}}


def test_margins_of_each_outcome():
    # band 12 at 10.0 runs 1.0 GHz at 0.9252 V with 0.30 V for 150 MHz: 667 MHz/V
    p = table_values()
    cases = model_bench.margins(p, {(10, 0): {(12, 5): [], (12, 6): []}})
    assert [case[0] for case in cases] == ["ratio 10.0000 band 12 code 5", "ratio 10.0000 band 12 code 6"]
    expected = fit.phase_margin(p["filter"], 30e-6, 150e6 / 0.225, 10)
    assert cases[0][1] == pytest.approx(expected[0], abs=1e-6)
    with pytest.raises(fit.FitError, match="cannot reach"):
        model_bench.margins(p, {(10, 0): {(0, 5): []}})


def test_spur_setting_takes_the_highest_code_at_a_fraction():
    p = table_values()
    table = {(10, 0): {(12, 9): []}, (10, 0x8000): {(11, 4): []}, (9, 0x1000): {(13, 6): [], (14, 5): []}}
    assert model_bench.spur_setting(p, table) == (9, 0x1000, 9, [13, 14])
    reordered = dict(reversed(list(table.items())))
    assert model_bench.spur_setting(p, reordered) == (9, 0x1000, 9, [13, 14])
    # equal codes: the steeper gain, the same in both orders
    tie = {(10, 0x8000): {(11, 6): []}, (9, 0x1000): {(13, 6): []}}
    first = model_bench.spur_setting(p, tie)
    assert first == model_bench.spur_setting(p, dict(reversed(list(tie.items()))))
    with pytest.raises(fit.FitError):
        model_bench.spur_setting(p, {(10, 0): {(12, 9): []}})


def test_design_package_from_a_tt_run(tmp_path, monkeypatch):
    _, values = formula_params(tmp_path)
    (tmp_path / "params_fit.json").write_text(json.dumps(values))
    target = tmp_path / "params_design.svh"
    monkeypatch.setattr(model_bench, "DESIGN", target)
    assert model_bench.main(["--design", str(tmp_path)]) == 0
    text = target.read_text()
    assert text.splitlines()[1] == "// params_design.svh    design values of the real-number model"
    assert "Generated by benches/model_bench.py --design" in text
    assert "VCO_TC        = -3.000000e-03" in text
    assert "TRK_GAIN      = 0.8;" in text

    # a measured tracking curve stays out of the design package
    levels = fit.tracking_levels(1.8, 0.569 * 1.8)
    values["trk"] = fit.fit_tracking(levels, [0.83e9] * 5)
    (tmp_path / "params_fit.json").write_text(json.dumps(values))
    assert model_bench.main(["--design", str(tmp_path)]) == 0
    text = target.read_text()
    assert "TRK_GAIN      = 0.8;" in text and "TRK_G_LOW     = 0.76;" in text and "TRK_G_HIGH    = 1.3;" in text
    values["corner"] = "ss_hot"
    (tmp_path / "params_fit.json").write_text(json.dumps(values))
    assert model_bench.main(["--design", str(tmp_path)]) == 1
    assert model_bench.main(["--design", str(tmp_path / "nowhere")]) == 1
    assert model_bench.main(["--design"]) == 2


# ------------------------------------------------------------------------------
# Record of the oscillator and divider decks
# ------------------------------------------------------------------------------

def record_corner(tmp_path, edit=None):
    """A corner on the project's cells, with edit(name, text) applied to each cell file."""
    project = tmp_path / "cells.spice"
    texts = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = path.read_text()
        texts.append(edit(path.stem, text) if edit else text)
    project.write_text("\n".join(texts))
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n")
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    return blocks.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(project), "SIGNOFF_DIR": str(work),
                          "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt"})


def recorded_run(corner, monkeypatch, tmp_path):
    """Write a record as a run of the decks would, with made-up figures."""
    monkeypatch.setattr(model_bench, "RECORDS", tmp_path / "records")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    figures = {}
    for prefix in ("vco", "vcocold", "vcohot"):
        for group in model_bench.VCO_GROUPS:
            figures[f"{prefix}_g{group[0]}"] = {f"b{band}_f{k}": 1e9 * (1 + 0.1 * k) / (1 + 0.1 * band)
                                                for band in group for k in range(3)}
    monkeypatch.setattr(model_bench, "DIVIDER_INPUTS", {
        "frequencies": [2.5e9, 2.25e9], "levels": [1.2, 1.7],
        "currents": dict(zip(model_bench.CURRENTS, [20e-6, 21e-6, 22e-6, 23e-6, 24e-6]))})
    record = {"figures": figures, "divider": model_bench.DIVIDER_INPUTS}
    monkeypatch.setattr(model_bench, "RUN_TEXTS", model_bench.recorded_decks(corner, record))
    model_bench.write_record(corner, figures, 2.5e9, 100.0)
    return tmp_path / "records/tt.json"


def test_record_reads_back_and_names_what_changed(tmp_path, monkeypatch):
    corner = record_corner(tmp_path)
    path = recorded_run(corner, monkeypatch, tmp_path)
    record = json.loads(path.read_text())
    assert len(record["inputs"]["decks"]) == 12 + 2
    assert {"vco", "bias_beta", "vco_track", "div23_cml", "cml2cmos", "divider"} <= set(record["inputs"]["cells"])
    assert "loop_filter" not in record["inputs"]["cells"]
    assert model_bench.read_record(corner)["divider"]["fmax"] == 2.5e9

    # a changed device of the ring, a changed header and a changed time step
    ring = record_corner(tmp_path, lambda name, text: text.replace("w=", "w=1", 1) if name == "vco" else text)
    with pytest.raises(blocks.BlockError, match="another cell vco; run make model-characterise"):
        model_bench.read_record(ring)
    corner.header.write_text(".temp 25\n.param vdd=1.71\n")
    with pytest.raises(blocks.BlockError, match="another header"):
        model_bench.read_record(corner)
    corner.header.write_text(".temp 25\n.param vdd=1.8\n")
    monkeypatch.setattr(blocks, "VCO_STEPS", 20)
    with pytest.raises(blocks.BlockError, match="another deck vco_g11, deck vco_g15"):
        model_bench.read_record(corner)


def test_filter_change_keeps_the_record(tmp_path, monkeypatch):
    corner = record_corner(tmp_path)
    recorded_run(corner, monkeypatch, tmp_path)
    patched = record_corner(tmp_path, lambda name, text: text.replace("m=66", "m=6") if name == "loop_filter"
                            else text)
    assert "m=6 " in patched.text
    model_bench.read_record(patched)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    corner = record_corner(tmp_path)
    path = recorded_run(corner, monkeypatch, tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(blocks.BlockError, match="cannot read"):
        model_bench.read_record(corner)
    record = json.loads(text)
    del record["divider"]["currents"]
    path.write_text(json.dumps(record))
    with pytest.raises(blocks.BlockError, match="cannot read"):
        model_bench.read_record(corner)
    path.unlink()
    with pytest.raises(blocks.BlockError, match="cannot read"):
        model_bench.read_record(corner)


def test_record_written_only_when_decks_regenerate(tmp_path, monkeypatch):
    corner = record_corner(tmp_path)
    figures = json.loads(recorded_run(corner, monkeypatch, tmp_path).read_text())["figures"]
    model_bench.RUN_TEXTS["vco_g3"] += "* another line\n"
    with pytest.raises(blocks.BlockError, match="do not regenerate"):
        model_bench.write_record(corner, figures, 2.5e9, 1.0)


# ------------------------------------------------------------------------------
# Divider search
# ------------------------------------------------------------------------------

def test_divider_search_rounds(monkeypatch):
    calls = []

    def works(corner, frequency, currents, levels=None):
        calls.append(frequency)
        return frequency <= 2.71e9, 1.0

    monkeypatch.setattr(model_bench, "divider_works", works)
    found, cpu = model_bench.divider_fmax(None, {}, 2.0e9)
    assert 2.71e9 - 0.0125 * 2.0e9 < found <= 2.71e9
    assert len(calls) == 7 and cpu == len(calls)


def test_divider_that_fails_below_a_pass_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "divider_works",
                        lambda corner, f, *rest, **named: (not 2.3e9 < f < 2.5e9, 1.0))
    with pytest.raises(blocks.BlockError, match="below a passing"):
        model_bench.divider_fmax(None, {}, 2.0e9)


def test_divider_that_fails_at_the_bottom_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "divider_works", lambda corner, f, *rest, **named: (f > 2.01e9, 1.0))
    with pytest.raises(blocks.BlockError, match="below a passing"):
        model_bench.divider_fmax(None, {}, 2.0e9)


def test_divider_search_lands_on_the_grid(monkeypatch):
    # Grid step 25 MHz from 2.0 GHz; 2.7 GHz is point 28, the last to count
    monkeypatch.setattr(model_bench, "divider_works", lambda corner, f, *rest, **named: (f <= 2.7e9 + 1e3, 1.0))
    found, _ = model_bench.divider_fmax(None, {}, 2.0e9)
    assert found == pytest.approx(2.7e9)
    monkeypatch.setattr(model_bench, "divider_works", lambda corner, f, *rest, **named: (True, 1.0))
    found, _ = model_bench.divider_fmax(None, {}, 2.0e9)
    assert found == pytest.approx(2.0e9 + 63 * 0.0125 * 2.0e9)


def test_divider_that_never_counts_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "divider_works", lambda *arguments, **named: (False, 1.0))
    with pytest.raises(blocks.BlockError, match="miscounts"):
        model_bench.divider_fmax(None, {}, 2.0e9)


def test_divider_that_counts_only_at_the_bottom(monkeypatch):
    monkeypatch.setattr(model_bench, "divider_works", lambda corner, f, *rest, **named: (f <= 2.0e9, 1.0))
    found, _ = model_bench.divider_fmax(None, {}, 2.0e9)
    assert found == 2.0e9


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
# Relock, holdover and ripple of the model runs
# ------------------------------------------------------------------------------

T_REF = 10e-9


def relock_edges(error, ratio=8, counts=None, cycles=500, start=1e-6):
    """Reference, divider and oscillator edges whose output phase error is error(t).

    The oscillator runs at ratio times the reference, displaced by error(t),
    and the divider takes every counts[k]-th of its edges (ratio each by
    default), so the detector sees the error plus the modulator's
    quantisation.
    """
    if counts is None:
        counts = [ratio] * cycles
    period = T_REF / ratio
    total = int(sum(counts[:cycles])) + 20
    nominal = start + numpy.arange(total) * period
    oscillator = nominal + error(nominal)
    places = numpy.concatenate(([0], numpy.cumsum(counts[:cycles - 1]))).astype(int)
    divider = oscillator[places]
    reference = start + numpy.arange(cycles) * T_REF
    return reference, divider, oscillator


def decaying(t):
    return 20e-12 + 2e-9 * numpy.exp(-(t - 1e-6) / 0.5e-6)


def test_relock_settle_by_hand():
    # 2 ns decaying over 0.5 us falls under 100 ps after 0.5 us * ln(20) = 1.498 us
    reference, divider, oscillator = relock_edges(decaying)
    since, value, cycles = rnm_sim.relock_settle(reference, divider, oscillator, 8, 1e-6)
    assert since == pytest.approx(1.50e-6, abs=10e-9)
    assert value == pytest.approx(20e-12, abs=1e-12)
    assert cycles == 500


def test_relock_settle_removes_the_quantisation():
    # at 8.25 the divider counts 8, 8, 8, 9, which moves the detector's error
    # by up to 2.3 oscillator periods but not the output's
    counts = [8, 8, 8, 9] * 125
    reference, divider, oscillator = relock_edges(decaying, 8.25, counts)
    since, _, _ = rnm_sim.relock_settle(reference, divider, oscillator, 8.25, 1e-6)
    assert since == pytest.approx(1.50e-6, abs=10e-9)
    detector = divider - reference[:divider.size]
    assert numpy.ptp(detector[-64:]) > 0.2e-9


def test_relock_waits_for_paired_edges():
    # the divider restarts 20 cycles after the return with the output settled
    reference, divider, oscillator = relock_edges(lambda t: 0 * t + 30e-12)
    since, _, cycles = rnm_sim.relock_settle(reference, divider[20:], oscillator, 8, 1e-6)
    assert since == pytest.approx(200e-9, abs=1e-12)
    assert cycles == 480


def test_relock_that_never_settles_fails():
    # a 300 ps step 32 cycles before the end leaves every error of the last 64
    # cycles 150 ps from their mean
    def stepping(t):
        return 300e-12 * (t > 1e-6 + 467.5 * T_REF)
    reference, divider, oscillator = relock_edges(stepping)
    with pytest.raises(rnm_sim.ModelError, match="outside"):
        rnm_sim.relock_settle(reference, divider, oscillator, 8, 1e-6)
    with pytest.raises(rnm_sim.ModelError, match="paired"):
        rnm_sim.relock_settle(reference[:60], divider, oscillator, 8, 1e-6)


def test_paired_tail():
    reference = numpy.arange(10) * T_REF
    divider = numpy.delete(reference + 1e-9, [3])
    assert numpy.array_equal(rnm_sim.paired_tail(reference, divider), reference[4:])
    doubled = numpy.sort(numpy.append(reference + 1e-9, 6 * T_REF + 2e-9))
    assert numpy.array_equal(rnm_sim.paired_tail(reference, doubled), reference[7:])


def test_preset_delay_and_garbled_edges():
    found = rnm_sim.events(["missing 16075.0", "preset 15000.0", "preset 26191.5"])
    assert rnm_sim.preset_delay(found) == pytest.approx(10.1165e-6)
    assert rnm_sim.preset_delay(rnm_sim.events(["missing 16075.0"])) is None
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.preset_delay(rnm_sim.events(["preset 26191.5"]))
    assert rnm_sim.edges(["ref 10.0", "div 11.0", "ref 20.0"], "ref") == pytest.approx([10e-9, 20e-9])
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.edges(["ref 10.0", "ref x"], "ref")


def test_ripple_record_by_hand():
    # 40 uV at 100 MHz over 256 cycles, on a slow ramp
    times = numpy.arange(0, 256 * 1000 + 1) * 0.1
    lines = [f"ripple {t:.6f} {1.0 + 1e-3 * t * 1e-3 + 40e-6 * numpy.sin(2 * numpy.pi * t / 10):.9e}" for t in times]
    time, voltage = rnm_sim.ripple_record(lines)
    assert measure.ripple_amplitude(time, voltage, 10e-9, 256) == pytest.approx(40e-6, rel=1e-3)
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.ripple_record(lines[:1])
    with pytest.raises(rnm_sim.ModelError):
        rnm_sim.ripple_record(lines[:5] + ["ripple 1.0"])


def outage_lines(drift_pct, flag_ns, preset_us, ratio=8.0, relock_ns=2000.0):
    """What a run with an outage prints, holdover windows at a steady drift."""
    lines = ["por 31.0", "acquire 10855.0 band 7 trim 3", "locked 18515.0 band 7 trim 3", "missing 20525.0",
             f"ref_lost {20525.0 + flag_ns:.3f}"]
    frequency = ratio * 1e8 * (1 + drift_pct / 100)
    lines += [f"window {20525.0 + 100.0 * k:.3f} {frequency:.9e}" for k in range(101)]
    lines += [f"preset {20525.0 + preset_us * 1e3:.3f}", "return 40525.0", f"relocked {40525.0 + relock_ns:.3f}",
              "violations 0", "done"]
    return lines


def scenario_set(monkeypatch, runs):
    monkeypatch.setattr(rnm_sim, "relock_settle", lambda *arguments: (0.5e-6, 0.0, 400))
    scenarios = rnm_sim.Scenarios.__new__(rnm_sim.Scenarios)
    scenarios.log = lambda message: None
    scenarios.runs = runs
    ripple = rnm_sim.Run("spur", 9, 0x4CCD, code=6, ripple=True)
    times = numpy.arange(0, 256 * 100 + 1) * 0.1 + 30000.0
    ripple.lines = ["por 31.0", "acquire 8000.0 band 6 trim 6", "locked 9000.0 band 6 trim 6"]
    ripple.lines += [f"ripple {t:.6f} {1.0 + 10e-6 * numpy.cos(2 * numpy.pi * t / 10):.9e}" for t in times]
    ripple.lines += ["violations 0", "done"]
    runs.append(ripple)
    for item in runs:
        item.found = rnm_sim.events(item.lines)
    return scenarios


def test_scenario_worsts_in_both_orders(monkeypatch):
    def make():
        first = rnm_sim.Run("a", 8, 0, 2000.0)
        first.lines = outage_lines(-0.4, 10.0, 10.5, relock_ns=2500.0)
        second = rnm_sim.Run("b", 8, 32113, 11.0)
        second.lines = outage_lines(+0.7, 25.0, 10.2, ratio=8 + 32113 / 65536, relock_ns=1800.0)
        short = rnm_sim.Run("c", 8, 0, 5.0)
        short.lines = outage_lines(-0.9, 35.0, 30.0, relock_ns=3100.0)
        return [first, second, short]

    kv = lambda band, ratio: 1e9  # noqa: E731
    for runs in (make(), make()[::-1]):
        figures, failures = scenario_set(monkeypatch, runs).figures(kv)
        assert failures == []
        assert figures["holdover_drift_pct"] == pytest.approx(0.7, abs=1e-6)
        assert figures["ref_loss_flag_periods"] == pytest.approx(2.5)
        assert figures["relock_us"] == pytest.approx(3.1)
        # 10 uV at 1 GHz/V is an index of 1e-4, -86.0 dBc
        assert figures["ref_spur_dbc"] == pytest.approx(20 * numpy.log10(0.5e-4), abs=0.01)


def test_scenario_fails_an_early_preset(monkeypatch):
    run = rnm_sim.Run("hold", 8, 32113, 11.0)
    run.lines = outage_lines(0.2, 10.0, 9.4, ratio=8 + 32113 / 65536)
    _, failures = scenario_set(monkeypatch, [run]).figures(lambda band, ratio: 1e9)
    assert any("inside 10 us" in problem for problem in failures)


def test_scenario_without_an_outage_fails(monkeypatch):
    run = rnm_sim.Run("start", 10, 0)
    run.lines = ["por 31.0", "acquire 10855.0 band 5 trim 3", "locked 18000.0 band 5 trim 3", "violations 0", "done"]
    with pytest.raises(rnm_sim.ModelError):
        scenario_set(monkeypatch, [run]).figures(lambda band, ratio: 1e9)


def ramp_lines(drops=(), searches=(), relock=True, far_locked=1):
    """What a ramp run prints: lock, an outage in the way up with its drop, and both far ends."""
    lines = ["por 31.0", "acquire 10855.0 band 3 trim 4", "locked 18515.0 band 3 trim 4", "missing 520525.0",
             "ref_lost 520536.0", "drop 520536.0"]
    lines += [f"window {520525.0 + 100.0 * k:.3f} {10.5e8 * (1 - 0.003):.9e}" for k in range(101)]
    lines += ["return 530525.0", "relocked 532600.0" if relock else "relock_timeout 572600.0"]
    lines += [f"drop {time:.3f}" for time in drops] + [f"search {time:.3f}" for time in searches]
    lines += ["far 1020515.0 temp 125.000 band 3 trim 4 vctrl 1.215415476e+00 gain 1.2 trk 1.27 "
              f"locked {far_locked} state 6",
              "far 2030515.0 temp -40.000 band 3 trim 4 vctrl 7.556369303e-01 gain 0.95 trk 0.96 locked 1 state 6",
              "violations 0", "done"]
    return lines


def ramp_set(runs):
    scenarios = rnm_sim.Scenarios.__new__(rnm_sim.Scenarios)
    scenarios.log = lambda message: None
    scenarios.runs = runs
    for item in runs:
        item.found = rnm_sim.events(item.lines)
    return scenarios


def test_ramp_losses_leave_out_the_outage():
    clean = rnm_sim.Run("ramp_10p5", 10, 0x8000, ramp=True)
    clean.lines = ramp_lines()
    losses, drift, far, failures = ramp_set([clean]).ramps()
    assert (losses, failures) == (0, [])
    assert drift == pytest.approx(-0.3)
    assert [(end["way"], end["temp"], end["gain"], end["band"], end["trim"]) for end in far] == \
        [("up", 125.0, 1.2, 3, 4), ("down", -40.0, 0.95, 3, 4)]

    # a drop and a search after the relock, one inside the outage, and a lost relock
    lossy = rnm_sim.Run("ramp_8p0", 8, 0, ramp=True)
    lossy.lines = ramp_lines(drops=(525000.0, 900000.0), searches=(901000.0,))
    unrelocked = rnm_sim.Run("ramp_12p0", 12, 0, ramp=True)
    unrelocked.lines = ramp_lines(relock=False)
    losses, _, far, failures = ramp_set([clean, lossy, unrelocked]).ramps()
    assert losses == 3
    assert len(far) == 6 and failures == []


def test_ramp_without_far_ends_fails():
    run = rnm_sim.Run("ramp_8p0", 8, 0, ramp=True)
    run.lines = [line for line in ramp_lines() if not line.startswith("far")]
    _, _, far, failures = ramp_set([run]).ramps()
    assert far == [] and any("far-end" in problem for problem in failures)
    with pytest.raises(rnm_sim.ModelError):
        ramp_set([]).ramps()


def test_ramp_run_arguments():
    run = rnm_sim.Run("ramp_8p0", 8, 0, ramp=True)
    words = run.arguments(25.0)
    assert "+temp=-40.0" in words and "+temp_to=125.0" in words and "+ramp_us=1000.0" in words
    assert run.length_us() > 2000.0


def test_far_margin_takes_the_curve_and_gain_at_the_end():
    """The far-end margin is the margin at the far end's curve slope times the tracking gain."""
    p = temperature_params()
    item = rnm_sim.Run("ramp_10p5", 10, 0x8000, ramp=True)
    end = {"run": item, "way": "up", "temp": 125.0, "band": 2, "trim": 5, "vctrl": 1.0, "gain": 1.2, "trk": 1.2,
           "locked": 1, "state": 6}
    ((label, margin, crossing),) = model_bench.far_margins(p, [end])
    slope = fit.curve_slope(p["window"], p["vco_hot"][2], 1.0)
    expected, at = fit.phase_margin(p["filter"], fit.pump_current(p, 5, 1.0), 1.2 * slope, item.ratio)
    assert margin == pytest.approx(expected) and crossing == pytest.approx(at)
    assert "band 2 code 5" in label and "tracking gain 1.200" in label


def temperature_params():
    middles = [1.45e9 / (1 + 0.045 * band) for band in range(16)]
    window = [share * 1.8 for share in fit.WIN_SHARES]
    return {"temp": 25.0, "window": window, "vco": [(m * 0.865, m, m * 1.135) for m in middles],
            "vco_cold": [(m * 0.95, m * 1.1, m * 1.25) for m in middles],
            "vco_hot": [(m * 0.6, m * 0.7, m * 0.8) for m in middles],
            "i_up": [(c + 1) * 5e-6 for c in range(16)], "i_dn": [(c + 1) * 5e-6 for c in range(16)],
            "cp_up_zero": [1.8] * 16, "cp_up_knee": [0.3] * 16, "cp_dn_zero": [0.0] * 16, "cp_dn_knee": [0.3] * 16,
            "filter": {"r1": 6e3, "c1": 120e-12, "c2": 3e-12, "r3": 8e3, "c3": 0.8e-12}}


# ------------------------------------------------------------------------------
# Step pair of the model
# ------------------------------------------------------------------------------

def formula_params(work):
    """A parameter file whose bands follow 1.45 GHz / (1 + 0.045 b), 13.5 % either side at the window edges."""
    middles = [1.45e9 / (1 + 0.045 * band) for band in range(16)]
    p = {"corner": "tt", "vdd": 1.8, "temp": 25.0, "bias_start": 400e-9, "vco_tc": -3e-3,
         "vco": [(m * (1 - 0.135), m, m * (1 + 0.135)) for m in middles], "reset_width": 250e-12, "miss_edges": 4,
         "i_up": [(c + 1) * 5e-6 for c in range(16)], "i_dn": [(c + 1) * 5e-6 for c in range(16)],
         "cp_offset": [0.0] * 16, "cp_up_zero": [1.8] * 16, "cp_up_knee": [0.3] * 16, "cp_dn_zero": [0.0] * 16,
         "cp_dn_knee": [0.3] * 16, "leak": 0.0, "leak_double": 10.0, "preset_g": 1e-3, "preset_offset": 0.0,
         "filter": {"r1": 6e3, "c1": 120e-12, "c2": 3e-12, "r3": 8e3, "c3": 0.8e-12}, "div_fmax": 2.4e9}
    path = work / "params_formula.svh"
    path.write_text(fit.params_text(p))
    return path, p


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_step_pair_corrects_a_lagging_divider(tmp_path):
    params, p = formula_params(tmp_path)
    window = [share * 1.8 for share in fit.WIN_SHARES]
    vctrl = fit.lock_voltage(window, p["vco"][5], 11.9375e8)
    plain, stepped = rnm_sim.step_pair(tmp_path, params, 11, 0xF000, 5, 6, vctrl, 1e-9, 10)
    assert plain.shape == stepped.shape == (10,)
    response = stepped - plain
    assert response[0] == pytest.approx(1e-9, abs=2e-12)
    assert numpy.all(numpy.diff(response) < 0)
    assert 0 < response[-1] < 0.5e-9
    _, flipped = rnm_sim.step_pair(tmp_path, params, 11, 0xF000, 5, 6, vctrl, -1e-9, 10)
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
