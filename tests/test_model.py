# Model tests

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import ldo  # noqa: E402
from model.tables import TableError, read_columns  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

AMP_COLUMNS = ["v(gate)", "v(gate_set)", "v(fb)", "v(ref)", "vout#branch"]


def ideal_divider():
    return ldo.Divider([(416 - code) / 600 for code in range(32)], [6e-6] * 32, 1.2)


def square_law_pass():
    vsg = [0.2 + 0.01 * step for step in range(121)]
    curves = [[1e-7 * (1 + value) + 0.05 * max(value - 0.4, 0.0) ** 2 * (1 + 0.05 * vsd) for value in vsg] for vsd in (0.2, 1.3, 2.6)]
    return ldo.PassDevice([0.2, 1.3, 2.6], [vsg] * 3, curves)


def flat_amplifier(offset=0.0, draw=0.0):
    vsg = [0.3 + 0.01 * step for step in range(101)]
    return ldo.Amplifier([1.6, 2.5, 3.6], [vsg] * 3, [[offset] * len(vsg)] * 3, [[draw] * len(vsg)] * 3, 0.8)


# DC output

@pytest.mark.parametrize("code", [0, 16, 31])
def test_ideal_amplifier_gives_ref_over_beta(code):
    print(f"ideal amplifier at code {code}")
    amp, divider = flat_amplifier(), ideal_divider()
    vout = ldo.vout_dc(code, 2.5, 1e-3, amp, divider, square_law_pass())
    assert vout == pytest.approx(0.8 / divider.beta[code], rel=1e-12, abs=0)
    assert vout == pytest.approx(0.8 * 600 / (416 - code), rel=1e-12, abs=0)


def test_offset_of_one_millivolt_moves_vout_by_one_millivolt_over_beta():
    print("offset of +1 mV at code 16")
    divider, device = ideal_divider(), square_law_pass()
    ideal = ldo.vout_dc(16, 2.5, 1e-3, flat_amplifier(), divider, device)
    shifted = ldo.vout_dc(16, 2.5, 1e-3, flat_amplifier(offset=1e-3), divider, device)
    assert shifted - ideal == pytest.approx(1e-3 / divider.beta[16], rel=1e-9)
    assert shifted - ideal == pytest.approx(1.5e-3, rel=1e-9)


def test_finite_gain_lowers_vout_as_the_load_grows():
    print("finite gain of 1000: more load pulls the gate lower and needs less fb")
    vsg = [0.3 + 0.01 * step for step in range(101)]
    offsets = [-(value - 0.8) / 1000 for value in vsg]
    amp = ldo.Amplifier([1.6, 2.5, 3.6], [vsg] * 3, [offsets] * 3, [[0.0] * len(vsg)] * 3, 0.8)
    divider, device = ideal_divider(), square_law_pass()
    light = ldo.operating_point(16, 2.5, 1e-3, amp, divider, device)
    heavy = ldo.operating_point(16, 2.5, 10e-3, amp, divider, device)
    assert heavy.vsg > light.vsg
    assert heavy.vout < light.vout
    assert light.vout - heavy.vout == pytest.approx((heavy.vsg - light.vsg) / 1000 / divider.beta[16], rel=1e-6)
    assert ldo.gain(2.5 - 0.8, 2.5, amp) == pytest.approx(1000, rel=1e-6)


def test_blocks_draw_adds_to_the_pass_current():
    print("amplifier draw of 40 uA on top of 1 mA")
    amp = flat_amplifier(draw=40e-6)
    point = ldo.operating_point(16, 2.5, 1e-3, amp, ideal_divider(), square_law_pass())
    assert point.pass_current == pytest.approx(1e-3 + 40e-6 + 6e-6 * point.vout / 1.2, rel=1e-9)


def test_pass_vsg_inverts_pass_current():
    print("pass device inverse at 5 mA, Vsd 1.3 V")
    device = square_law_pass()
    vsg = ldo.pass_vsg(5e-3, 1.3, device)
    assert ldo.pass_current(vsg, 1.3, device) == pytest.approx(5e-3, rel=1e-6)
    assert vsg == pytest.approx(0.4 + math.sqrt((5e-3 - 1e-7) / 0.05 / 1.065), abs=2e-3)


def test_pass_current_outside_the_table_fails():
    print("pass device asked for 1 A")
    with pytest.raises(TableError, match="outside the table"):
        ldo.pass_vsg(1.0, 1.3, square_law_pass())


# noise

def test_flat_density_integrates_to_its_analytic_rms():
    print("flat 100 nV/sqrt(Hz) from 10 Hz to 100 kHz")
    frequencies = [10 * 10 ** (step / 20) for step in range(81)]
    rms = ldo.integrated_rms(frequencies, [100e-9] * len(frequencies))
    assert rms == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-9)
    assert rms == pytest.approx(31.62e-6, rel=1e-3)


def test_one_over_f_power_integrates_close_to_the_log_ratio():
    print("1/f power of 1e-12 V2 at 1 Hz from 10 Hz to 100 kHz")
    frequencies = [10 * 10 ** (step / 20) for step in range(81)]
    densities = [math.sqrt(1e-12 / frequency) for frequency in frequencies]
    rms = ldo.integrated_rms(frequencies, densities)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=5e-3)


def test_noise_density_inside_the_loop_is_input_noise_over_beta():
    print("high loop gain: VOUT noise is the fb noise over beta")
    loop = ldo.loop_gain(10.0, 1e4, 2 / 3, 0.1, 1000.0, 60e-6, 6.5e-12)
    assert abs(loop) > 1e4
    density = ldo.output_noise_density(10.0, 30e-9, 40e-9, 1e-9, 2 / 3, loop, 1000.0)
    assert density == pytest.approx(50e-9 * 1.5, rel=1e-4)


def test_loop_gain_crosses_unity_at_beta_gm1_over_two_pi_cc():
    print("one-pole loop gain crossing")
    unity = (2 / 3) * 60e-6 / (2 * math.pi * 6.5e-12)
    loop = ldo.loop_gain(unity, 1e4, 2 / 3, 0.1, 1000.0, 60e-6, 6.5e-12)
    assert abs(loop) == pytest.approx(1.0, rel=1e-4)
    low = ldo.loop_gain(1e-3, 1e4, 2 / 3, 0.1, 1000.0, 60e-6, 6.5e-12)
    assert low.real == pytest.approx(1e4 * (2 / 3) * 0.1 * 1000.0, rel=1e-6)


def test_noise_band_with_unequal_lengths_fails():
    print("three frequencies and two densities")
    with pytest.raises(TableError, match="densities"):
        ldo.integrated_rms([10, 20, 30], [1e-9, 1e-9])


def test_noise_frequencies_out_of_order_fail():
    print("frequencies out of order")
    with pytest.raises(TableError, match="not monotonic"):
        ldo.integrated_rms([10, 30, 20], [1e-9, 1e-9, 1e-9])


# block tables

def amp_folder(tmp_path, source):
    for vin in model_bench.AMP_VIN:
        shutil.copy(CASES / source, tmp_path / f"amp_vin_{vin:g}.txt")
    return tmp_path


def test_amplifier_table_drops_levels_the_servo_lost(tmp_path):
    print("reading amp_servo_lost.txt at every VIN")
    amp = model_bench.amplifier_table(amp_folder(tmp_path, "amp_servo_lost.txt"))
    assert amp.vsg[1] == pytest.approx([0.3, 0.4, 0.5])
    assert amp.vos[1] == pytest.approx([1.0e-3, 0.8e-3, 0.6e-3])
    assert amp.vout_draw[1] == pytest.approx([41e-6] * 3)
    assert amp.ref == pytest.approx(0.8)


def test_missing_block_table_fails(tmp_path):
    print("reading a folder with no amplifier table")
    with pytest.raises(TableError, match="missing"):
        model_bench.amplifier_table(tmp_path)


def test_empty_block_table_fails():
    print("reading empty.txt")
    with pytest.raises(TableError, match="empty"):
        read_columns(CASES / "empty.txt", AMP_COLUMNS)


def test_non_numeric_block_table_fails():
    print("reading amp_garbled.txt")
    with pytest.raises(TableError, match="v\\(fb\\) is not a number"):
        read_columns(CASES / "amp_garbled.txt", AMP_COLUMNS)


def test_ragged_block_table_fails():
    print("reading amp_ragged.txt")
    with pytest.raises(TableError, match="fields"):
        read_columns(CASES / "amp_ragged.txt", AMP_COLUMNS)


def test_block_table_without_a_column_fails():
    print("reading amp_no_column.txt")
    with pytest.raises(TableError, match="no column v\\(gate_set\\)"):
        read_columns(CASES / "amp_no_column.txt", AMP_COLUMNS)


def test_non_monotonic_amplifier_table_fails(tmp_path):
    print("reading amp_rising.txt, whose offset rises in the middle")
    with pytest.raises(TableError, match="offset at VIN 1.6 V: not monotonic"):
        model_bench.amplifier_table(amp_folder(tmp_path, "amp_rising.txt"))


def test_non_monotonic_pass_table_fails():
    print("pass device current that falls at one point")
    device = square_law_pass()
    device.current[1] = list(device.current[1])
    device.current[1][60] = device.current[1][59] * 0.5
    with pytest.raises(TableError, match="current at Vsd 1.3 V: not monotonic"):
        ldo.check_pass(device)


def test_divider_with_a_missing_code_fails():
    print("divider with 31 codes")
    divider = ldo.Divider([0.66] * 31, [6e-6] * 31, 1.2)
    with pytest.raises(TableError, match="expected 32"):
        ldo.check_divider(divider)


def test_code_outside_the_divider_fails():
    print("code 32")
    with pytest.raises(TableError, match="outside 0 to 31"):
        ldo.beta(32, ideal_divider())


# bench checks

def test_bench_refuses_a_corner_away_from_the_trim_temperature(monkeypatch, tmp_path):
    print("model bench at 85 C")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VCORE", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    with pytest.raises(model_bench.BenchError, match="needs a corner at that temperature"):
        model_bench.environment()


def test_bench_fails_on_an_analysis_at_another_temperature():
    print("log with an analysis at 27 C")
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27\nDoing analysis at TEMP = 27.000000 and TNOM = 27\n"
    with pytest.raises(model_bench.BenchError, match="expected 25 C"):
        model_bench.check_temperature(text, "amp_dc")


def test_bench_fails_on_a_log_with_no_analysis():
    print("log with no analysis")
    with pytest.raises(model_bench.BenchError, match="no analysis"):
        model_bench.check_temperature("Circuit: * sieldo model\n", "amp_dc")


def test_bench_fails_on_an_ngspice_error():
    print("log with timestep too small")
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27\nError: timestep too small\n"
    with pytest.raises(model_bench.BenchError, match="ngspice reported"):
        model_bench.check_temperature(text, "whole16")


def test_whole_deck_sets_the_picked_code():
    print("whole-circuit deck at code 21")
    deck = model_bench.whole_deck(Path("/h.spice"), Path("/c.spice"), Path("/t.spice"), True, 1.2, 21)
    for bit, level in enumerate((1.2, 0, 1.2, 0, 1.2)):
        assert f"alter vtrim{bit} dc = {level:.9g}" in deck
    assert deck.index("alter vtrim0") < deck.index("tran ")
