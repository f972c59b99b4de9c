"""The benches and their measurements against known answers: the decks run in ngspice on
the ideal RLC stand-in of tests/cases/, and benches/tones.py on synthetic waveforms."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
sys.path.insert(0, str(ROOT / "benches"))

import tones  # noqa: E402


@pytest.fixture
def ngspice_and_kit():
    """A deck test that cannot run fails: ngspice and the kit must be here."""
    assert shutil.which("ngspice"), "ngspice is missing"
    assert KIT.is_dir(), f"the kit's ngspice folder is missing: {KIT}"


needs_ngspice = pytest.mark.usefixtures("ngspice_and_kit")

# stand-in defaults, as in tests/cases/rlc_standin.sp
STANDIN = {"rlc_gm": 4e-3, "rlc_sign": 1, "rlc_cubic": 0, "rlc_l": 5e-9, "rlc_r0": 920.6, "rlc_c0": 0.742e-12,
           "rlc_cunit": 7.74e-15, "rlc_xcode": 1.45 / 64, "rlc_xfixed": 0, "rlc_xsupply": 0, "rlc_gsupply": 0}
TARGET_F0 = 2.442e9
BOLTZMANN = 1.380649e-23


# --- the stand-in's known answers ---------------------------------------------------

class Tank:
    """The stand-in's tank at one pair of codes and one supply."""

    def __init__(self, params, fc, qc, vdd=1.2, vnom=1.2):
        p = STANDIN | params
        pin = vdd * 1000 / 1000.5  # the stand-in's 1 kOhm load behind the bench's 0.5 ohm
        self.p = p
        self.c = p["rlc_c0"] + p["rlc_cunit"] * fc
        self.x = p["rlc_xfixed"] + p["rlc_xcode"] * qc + p["rlc_xsupply"] * (pin - vnom)
        self.g = (1 - self.x) / p["rlc_r0"]
        self.f0 = 1 / (2 * math.pi * math.sqrt(p["rlc_l"] * self.c))
        self.q = math.sqrt(self.c / p["rlc_l"]) / self.g

    def z(self, f):
        w = 2 * math.pi * f
        return 1 / complex(self.g, w * self.c - 1 / (w * self.p["rlc_l"]))

    def gain_db(self):
        return 20 * math.log10(self.p["rlc_gm"] * abs(self.z(self.f0)))


def best_codes(params, q_target, vnom=1.2):
    """Bank code nearest 2.442 GHz, then the stable Q code nearest the target."""
    fc = min(range(32), key=lambda code: abs(Tank(params, code, 0, vnom, vnom).f0 - TARGET_F0))
    stable = [code for code in range(128) if Tank(params, fc, code, vnom, vnom).g > 0]
    qc = min(stable, key=lambda code: abs(Tank(params, fc, code, vnom, vnom).q - q_target))
    return fc, qc


# --- running a deck as the sign-off does, with the stand-in for the IP ------------------

def assemble(path, top=True):
    """The deck with the project's includes read in and ip/qbpf.sp left out."""
    lines = path.read_text().split("\n")[1 if top else 0:]
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
        elif match[1] != "ip/qbpf.sp":
            beside = path.parent / match[1]
            out += assemble(beside if beside.exists() else ROOT / match[1], False)
    return out


def run_bench(bench, folder, params=None, vdd=1.2, vnom=1.2, post=None):
    """Figures printed by the deck (and its post script); ok is False on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + osdi)
    standin = (CASES / "rlc_standin.sp").read_text()
    for name, value in (params or {}).items():
        standin, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", standin)
        assert count == 1, name
    header = [f"* {bench} on the RLC stand-in", f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".option seed=1",
              ".temp 27", f".param vdd={vdd}", f".param vnom={vnom}"]
    (folder / "run.sp").write_text("\n".join(header + [standin] + assemble(ROOT / "benches" / f"{bench}.sp")) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    ok = done.returncode == 0
    if ok and post:
        after = subprocess.run([sys.executable, str(ROOT / "benches" / "tones.py"), post, str(folder)],
                               capture_output=True, text=True, timeout=60)
        log += after.stdout + after.stderr
        ok = after.returncode == 0
    ok = ok and not re.search(r"(?m)^(Error|Warning from checkvalid)|Timestep too small", log)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return ok, figures, log


# --- ac and the trim ------------------------------------------------------------------

@needs_ngspice
@pytest.mark.parametrize("sign", [1, -1], ids=["plain", "inverted"])
def test_ac_trim_and_q_of_known_tank(tmp_path, sign):
    params = {"rlc_sign": sign}
    ok, got, log = run_bench("ac", tmp_path, params)
    assert ok, log
    fc, qc = best_codes(params, 30)
    tank = Tank(params, fc, qc)
    assert (got["fc_code"], got["qc_code"]) == (fc, qc)
    assert got["q"] == pytest.approx(tank.q, rel=0.02)
    assert got["f0_err_mhz"] == pytest.approx((tank.f0 - TARGET_F0) / 1e6, abs=0.1)
    assert got["gain_db"] == pytest.approx(tank.gain_db(), abs=0.05)
    assert got["q_drift_pct"] == pytest.approx(0, abs=0.01)


@needs_ngspice
def test_ac_trim_keeps_off_the_unstable_branch(tmp_path):
    # Q code 64 reads |Q| = 26.7 on the unstable branch and code 62 |Q| = 29.6: a trim on
    # |Q| alone would climb there; the phase test must send it down to x = 0.59
    assert abs(Tank({}, 14, 64).q) < 30 and abs(Tank({}, 14, 62).q) == pytest.approx(29.6, abs=0.1)
    ok, got, log = run_bench("ac", tmp_path)
    assert ok, log
    assert Tank({}, got["fc_code"], got["qc_code"]).x < 1
    assert got["q"] > 0


@needs_ngspice
@pytest.mark.parametrize("sign", [1, -1], ids=["plain", "inverted"])
def test_ac_same_q_either_side_of_x_1(tmp_path, sign):
    # x = 0.6 and x = 1.4 give |Q| = 30 at Q0 = 12: the first is measured, the second refused
    stable = {"rlc_xcode": 0, "rlc_xfixed": 0.6, "rlc_sign": sign}
    ok, got, log = run_bench("ac", tmp_path / "stable", stable)
    assert ok, log
    assert got["q"] == pytest.approx(Tank(stable, got["fc_code"], 0).q, rel=0.02)
    ok, got, log = run_bench("ac", tmp_path / "unstable", stable | {"rlc_xfixed": 1.4})
    assert not ok
    assert "trim found no Q code with a stable tank" in log
    assert "q" not in got


@needs_ngspice
def test_ac_drift_over_supply(tmp_path):
    params = {"rlc_xsupply": 0.5}
    ok, got, log = run_bench("ac", tmp_path, params, vdd=1.26)
    assert ok, log
    fc, qc = int(got["fc_code"]), int(got["qc_code"])
    drift = 100 * (Tank(params, fc, qc, vdd=1.26).q / Tank(params, fc, qc).q - 1)
    assert drift > 5
    assert got["q_drift_pct"] == pytest.approx(drift, rel=0.02)
    assert got["f0_drift_mhz"] == pytest.approx(0, abs=0.05)


@needs_ngspice
def test_ac_fails_without_a_peak(tmp_path):
    ok, got, log = run_bench("ac", tmp_path, {"rlc_gm": 0})
    assert not ok
    assert "no bank code with a measurable peak" in log
    assert not {"q", "f0_err_mhz", "gain_db"} & set(got)


@needs_ngspice
def test_q80_trim(tmp_path):
    ok, got, log = run_bench("q80", tmp_path)
    assert ok, log
    fc, qc = best_codes({}, 80)
    assert (got["fc_code"], got["qc_code"]) == (fc, qc)
    assert got["q"] == pytest.approx(Tank({}, fc, qc).q, rel=0.02)


# --- step ---------------------------------------------------------------------------

@needs_ngspice
def test_step_decays_with_known_q(tmp_path):
    ok, got, log = run_bench("step", tmp_path, post="step")
    assert ok, log
    tank = Tank({}, got["fc_code"], got["qc_code"])
    assert got["q_decay"] == pytest.approx(tank.q, rel=0.02)
    fall = 20 * math.log10(math.e) * math.pi * tank.f0 * 40e-9 / tank.q
    assert got["decay_db"] == pytest.approx(fall, abs=1.0)
    assert 0.5 < got["ring_mv"] < 10


@needs_ngspice
def test_step_grows_on_unstable_tank(tmp_path):
    # trimmed to x = 0.59 at 1.2 V, the supply's extra 0.51 takes x past 1 at 1.26 V
    params = {"rlc_xsupply": 8.5}
    ok, got, log = run_bench("step", tmp_path, params, vdd=1.26, post="step")
    assert ok, log
    tank = Tank(params, got["fc_code"], got["qc_code"], vdd=1.26)
    assert tank.q < 0
    assert got["decay_db"] < -10
    assert got["q_decay"] == pytest.approx(tank.q, rel=0.02)


# --- function, iip3, noise, ripple, power ---------------------------------------------------

@needs_ngspice
def test_function_rejection_of_known_tank(tmp_path):
    ok, got, log = run_bench("function", tmp_path, post="function")
    assert ok, log
    tank = Tank({}, got["fc_code"], got["qc_code"])
    expected = min(20 * math.log10(abs(tank.z(tank.f0)) / abs(tank.z(tank.f0 + offset))) for offset in (-200e6, 200e6))
    assert got["reject_db"] == pytest.approx(expected, abs=0.1)
    assert got["gain_vs_ac_db"] == pytest.approx(0, abs=0.05)


@needs_ngspice
def test_iip3_of_known_cubic(tmp_path):
    params = {"rlc_cubic": 100}
    ok, got, log = run_bench("iip3", tmp_path, params, post="iip3")
    assert ok, log
    tank = Tank(params, got["fc_code"], got["qc_code"])
    facts = dict(re.findall(r"(\w+) = (\S+)", (tmp_path / "iip3_facts.txt").read_text()))
    f1, f2, amplitude = float(facts["f_one"]), float(facts["f_two"]), float(facts["tone_v"])
    fundamental = amplitude * (1 - 100 * 2.25 * amplitude ** 2)
    im3 = 0.75 * 100 * amplitude ** 3
    sides = [tones.dbm(amplitude) + 10 * math.log10(abs(tank.z(f)) * fundamental / (abs(tank.z(im)) * im3))
             for f, im in ((f1, 2 * f1 - f2), (f2, 2 * f2 - f1))]
    assert got["iip3_dbm"] == pytest.approx(min(sides), abs=0.2)


@needs_ngspice
def test_noise_of_known_tank(tmp_path):
    ok, got, log = run_bench("noise", tmp_path)
    assert ok, log
    # only the tank's loss resistor is noisy: 4kT/R0 into the tank, over gm
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / STANDIN["rlc_r0"]) / STANDIN["rlc_gm"] * 1e9
    assert got["en_nv"] == pytest.approx(expected, rel=0.01)


@needs_ngspice
def test_ripple_of_known_coupling(tmp_path):
    params = {"rlc_gsupply": 1e-3}
    ok, got, log = run_bench("ripple", tmp_path, params)
    assert ok, log
    tank = Tank(params, got["fc_code"], got["qc_code"])
    assert got["psr_db"] == pytest.approx(20 * math.log10(1e-3 * abs(tank.z(100e6))), abs=0.1)


@needs_ngspice
def test_power_of_known_loads(tmp_path):
    ok, got, log = run_bench("power", tmp_path)
    assert ok, log
    pin = 1.2 * 1000 / 1000.5
    assert got["p_mw"] == pytest.approx(1e3 * (pin ** 2 / 1000 + 1.0 ** 2 / 1000), rel=0.005)


# --- the bank's step bench on an ideal bank of known loss ----------------------------------

BANK = {"bank_c0": 1.3e-12, "bank_cl": 0.1e-12, "bank_r": 10.0, "bank_cu": 8e-15}


def run_bank_step(folder, params):
    """benches/cap_bank_step.sp on tests/cases/bank_standin.sp; figures printed and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    standin = (CASES / "bank_standin.sp").read_text()
    for name, value in params.items():
        standin, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", standin)
        assert count == 1, name
    deck = (ROOT / "benches" / "cap_bank_step.sp").read_text().split("\n")[1:]
    (folder / "run.sp").write_text("\n".join(["* cap_bank_step on the bank stand-in", ".param vdd=1.2", standin]
                                             + deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode == 0 and not re.search(r"(?m)^Error", log), figures, log


def bank_f0(params, code):
    """f0 of the bench tank (2.508 nH and 209.8 fF a side) with the stand-in at a code; the
    lossy branch counts as its capacitor."""
    c = 209.8e-15 + params["bank_c0"] + params["bank_cl"] + params["bank_cu"] * code
    return 1 / (2 * math.pi * math.sqrt(2.508e-9 * c))


@needs_ngspice
@pytest.mark.parametrize("r", [10.0, 20.0])
def test_bank_loss_of_known_branch(tmp_path, r):
    params = BANK | {"bank_r": r}
    ok, got, log = run_bank_step(tmp_path, params)
    assert ok, log
    w = 2 * math.pi * 2.442e9
    wcr = w * params["bank_cl"] * r
    expected = w * params["bank_cl"] * wcr / (1 + wcr ** 2) * 1e6
    assert got["g_side_us"] == pytest.approx(expected, rel=0.01)
    best = min(range(32), key=lambda code: abs(bank_f0(params, code) - 2.442e9))
    assert got["code"] == best
    assert got["monotonic"] == 1


@needs_ngspice
def test_bank_without_loss_prints_no_figure(tmp_path):
    # a lossless bank reads zero (or a solver's few pS below it): no positive loss, no figure
    ok, got, log = run_bank_step(tmp_path, BANK | {"bank_r": 0})
    assert not ok and "g_side_us" not in got, log


@needs_ngspice
def test_bank_with_negative_loss_prints_no_figure(tmp_path):
    ok, got, log = run_bank_step(tmp_path, BANK | {"bank_r": -10})
    assert not ok and "g_side_us" not in got, log


# --- tones.py on synthetic waveforms ------------------------------------------------------

def uneven_time(stop, step=4e-12, seed=7):
    """Time points 0.3 to 1 step apart, as a simulator takes them."""
    gaps = np.random.default_rng(seed).uniform(0.3 * step, step, int(stop / step * 1.6) + 10)
    time = np.concatenate(([0.0], np.cumsum(gaps)))
    return np.append(time[time < stop - 0.1 * step], stop)


def test_phasor_of_known_tones():
    time = uneven_time(30e-9)
    f = 2.4e9
    # 50 cycles of 2.4 GHz hold 45 of 2.16 GHz, so neither tone leaks into the other's bin
    wave = 0.3 + 2.0 * np.cos(2 * np.pi * f * time + 0.4) + 0.5 * np.sin(2 * np.pi * 2.16e9 * time)
    start, stop = 5e-9, 5e-9 + 50 / f
    assert abs(tones.phasor(time, wave, f, start, stop)) == pytest.approx(2.0, rel=1e-3)
    assert tones.phasor(time, wave, f, start, stop) == pytest.approx(2.0 * np.exp(0.4j), rel=1e-3)
    assert tones.amplitude(time, wave, 2.16e9, start, stop) == pytest.approx(0.5, rel=1e-3)


def test_decay_of_known_ring():
    f0, q, edge = 2.44e9, 30.0, 1e-9
    time = uneven_time(46e-9)
    ring = np.where(time > edge, 3e-3 * np.exp(-np.pi * f0 * (time - edge) / q) * np.sin(2 * np.pi * f0 * (time - edge)), 0)
    fall, measured, early = tones.decay(time, ring, f0, edge)
    assert measured == pytest.approx(q, rel=0.005)
    assert fall == pytest.approx(20 * math.log10(math.e) * np.pi * f0 * 40e-9 / q, rel=0.005)
    assert 1e-3 < early < 3e-3
    growing = np.where(time > edge, 1e-3 * np.exp(np.pi * f0 * (time - edge) / 100) * np.sin(2 * np.pi * f0 * (time - edge)), 0)
    fall, measured, _ = tones.decay(time, growing, f0, edge)
    assert fall < 0
    assert measured == pytest.approx(-100, rel=0.005)


def test_decay_under_slow_settling():
    # the output settles by 100 uV over tens of ns while the ring falls 90 dB from 1 mV: the
    # settling leaks past the late ring in a single-bin DFT, and the fit takes it out
    f0, q, edge = 2.44e9, 30.0, 1e-9
    time = uneven_time(46e-9)
    after = np.clip(time - edge, 0, None)
    ring = np.where(time > edge, 1e-3 * np.exp(-np.pi * f0 * after / q) * np.sin(2 * np.pi * f0 * after), 0)
    settling = 100e-6 * np.exp(-after / 30e-9)
    expected = 20 * math.log10(math.e) * np.pi * f0 * 40e-9 / q
    fall, measured, _ = tones.decay(time, ring + settling, f0, edge)
    assert fall == pytest.approx(expected, abs=0.5)
    assert measured == pytest.approx(q, rel=0.005)
    span = 8 / f0
    plain = 20 * math.log10(tones.amplitude(time, ring + settling, f0, edge, edge + span)
                            / tones.amplitude(time, ring + settling, f0, edge + 40e-9, edge + 40e-9 + span))
    assert plain < expected - 5


def test_ring_amplitude_of_known_tone():
    time = uneven_time(10e-9)
    f = 2.44e9
    wave = 0.6 + 1e-4 * (time / 1e-9) ** 2 + 2e-3 * np.cos(2 * np.pi * f * time + 1.1)
    assert tones.ring_amplitude(time, wave, f, 2e-9, 2e-9 + 8 / f) == pytest.approx(2e-3, rel=1e-3)
    assert tones.ring_amplitude(time, 2 * wave, f, 2e-9, 2e-9 + 8 / f) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(tones.MeasurementError):
        tones.ring_amplitude(time, wave, f, 8e-9, 12e-9)


@pytest.mark.parametrize("low, high", [(0.25, 0.1), (0.1, 0.25)])
def test_rejection_takes_the_worse_side(low, high):
    assert tones.rejection(1.0, low, high) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_dbm_of_source():
    assert tones.dbm(math.sqrt(8 * 100 * 1e-3)) == pytest.approx(0, abs=1e-9)
    assert tones.dbm(1e-3) == pytest.approx(-59.03, abs=0.01)


def two_tone(cubic, lopsided=0.0, side="low"):
    """y = x - cubic x^3 of two 1 mV tones 20 MHz apart, with an extra IM3 line on one side."""
    f1, f2 = 2.44e9, 2.46e9
    start, stop = 0.0, 1 / (f2 - f1)
    time = uneven_time(stop)
    x = 1e-3 * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    im = 2 * f1 - f2 if side == "low" else 2 * f2 - f1
    y = x - cubic * x ** 3 - lopsided * np.cos(2 * np.pi * im * time)
    return time, y, f1, f2, start, stop


def test_iip3_of_known_cubic():
    cubic = 3e3
    time, y, f1, f2, start, stop = two_tone(cubic)
    pin = tones.dbm(1e-3)
    # IIP3 amplitude sqrt(4/(3 cubic)), less the tones' own compression
    fundamental = 1 - 2.25 * cubic * 1e-6
    expected = pin + 10 * math.log10(fundamental / (0.75 * cubic * 1e-6))
    assert tones.iip3(time, y, f1, f2, start, stop, pin) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(tones.dbm(math.sqrt(4 / (3 * cubic))), abs=0.1)


@pytest.mark.parametrize("side", ["low", "high"])
def test_iip3_takes_the_worse_side(side):
    time, y, f1, f2, start, stop = two_tone(3e3, lopsided=2e-6, side=side)
    pin = tones.dbm(1e-3)
    # 2.25 uV of IM3 on one side and 4.25 uV on the other: the larger sets the figure
    worse = pin + 10 * math.log10((1 - 2.25 * 3e3 * 1e-6) * 1e-3 / (0.75 * 3e3 * 1e-9 + 2e-6))
    assert tones.iip3(time, y, f1, f2, start, stop, pin) == pytest.approx(worse, abs=0.05)


def test_iip3_needs_whole_cycles():
    time, y, f1, f2, start, stop = two_tone(3e3)
    with pytest.raises(tones.MeasurementError, match="whole number"):
        tones.iip3(time, y, f1, f2, start, 0.9 * stop, -59)


# --- missing and garbled inputs -------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(tones.MeasurementError, match="no such"):
        tones.read_waves(tmp_path / "step.txt")


def test_garbled_waveform_fails():
    with pytest.raises(tones.MeasurementError, match="not a table"):
        tones.read_waves(CASES / "garbled_wave.txt")


def test_time_running_back_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0\n2e-12 1\n1e-12 2\n3e-12 0\n")
    with pytest.raises(tones.MeasurementError, match="runs backwards"):
        tones.read_waves(tmp_path / "wave.txt")


def test_repeated_last_time_keeps_the_later_row(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0\n1e-12 1\n2e-12 2\n2e-12 3\n")
    time, (value,) = tones.read_waves(tmp_path / "wave.txt")
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(value) == [0, 1, 3]


def test_garbled_facts_fail():
    with pytest.raises(tones.MeasurementError, match="not finite"):
        tones.read_facts(CASES / "garbled_facts.txt", ["f0_sup", "step_edge"])
    with pytest.raises(tones.MeasurementError, match="no value for tone_settle"):
        tones.read_facts(CASES / "garbled_facts.txt", ["f0_sup", "tone_settle"])


def test_window_past_the_run_fails():
    time = uneven_time(10e-9)
    with pytest.raises(tones.MeasurementError, match="outside the run"):
        tones.amplitude(time, np.sin(2 * np.pi * 2.4e9 * time), 2.4e9, 5e-9, 12e-9)


def test_large_step_fails(tmp_path):
    f0, edge = 2.44e9, 1e-9
    time = uneven_time(46e-9)
    ring = np.where(time > edge, 30e-3 * np.exp(-np.pi * f0 * (time - edge) / 30) * np.sin(2 * np.pi * f0 * (time - edge)), 0)
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, ring]))
    (tmp_path / "step_facts.txt").write_text(f"f0_sup = {f0}\nstep_edge = {edge}\n")
    with pytest.raises(tones.MeasurementError, match="step is too large"):
        tones.step_figures(tmp_path)


def test_post_script_fails_loudly_on_empty_folder(tmp_path):
    for bench in ("step", "function", "iip3"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "tones.py"), bench, str(tmp_path)],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert done.stdout.startswith("Error:")
        assert " = " not in done.stdout
