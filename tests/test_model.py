#!/usr/bin/env python3
# cendel modulator model tests

import math
import os
import subprocess
import sys
import time
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
WORK = os.path.join(ROOT, "build", "tests", "model")
EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_example.params")
IMAGE = os.path.join(WORK, "cendel_mod.vvp")
sys.path.insert(0, os.path.join(ROOT, "model"))

import sndr  # noqa: E402

OSR = 128
SIGNAL_POWER = 0.6 ** 2 / 2.0
QUANTISATION = 1.2e-10
BOLTZMANN = 1.380649e-23

# a quiet loop: no kT/C at absolute zero, 200 dB of gain and complete settling
QUIET = [
    ("temp_c", "-273.15"),
    ("vref_v", "1.2"),
    ("gain_vout_v", "-1.2 1.2"),
    ("gain_db", "200 200"),
    ("phase2_s", "190e-9"),
    ("int1_slew_vps", "1e18"),
    ("int1_tau_s", "1e-15"),
    ("int2_slew_vps", "1e18"),
    ("int2_tau_s", "1e-15"),
    ("noise_white_v2hz", "0"),
    ("noise_flicker_v2", "0"),
    ("noise_fold_hz", "0"),
    ("comp_offset_h_v", "0"),
    ("comp_offset_l_v", "0"),
    ("trim_g", "1.02"),
    ("own_zero_v", "0"),
    ("own_plus_v", "0"),
    ("own_minus_v", "0"),
    ("trim_offset_v", " ".join(f"{1e-3 * (5.0 + 0.7 * (code - 32)):.6e}" for code in range(64))),
]


def write_params(name, changes=None, drop=(), extra=()):
    changes = changes or {}
    path = os.path.join(WORK, name)
    with open(path, "w") as f:
        f.write(f"# {name}\n")
        for key, value in QUIET:
            if key not in drop:
                f.write(f"{key} {changes.get(key, value)}\n")
        for line in extra:
            f.write(line + "\n")
    return path


def run_model(*args):
    start = time.time()
    result = subprocess.run(["vvp", "-n", IMAGE, *args], capture_output=True, text=True, cwd=WORK)
    seconds = time.time() - start
    print(f"  vvp {' '.join(args)}: exit {result.returncode}, {seconds:.1f} s", flush=True)
    return result


def printed(output, name):
    for line in output.splitlines():
        if line.startswith(f"model {name} "):
            return float(line.split()[2])
    raise AssertionError(f"the model printed no {name}")


def sine_sndr(params, name, *options):
    record = os.path.join(WORK, name)
    result = run_model(f"+params={params}", "+mode=sine", f"+out={record}", *options)
    if result.returncode != 0:
        raise AssertionError(f"the model failed: {result.stdout}{result.stderr}")
    value, signal_bin = sndr.measure(sndr.read_record(record))
    if signal_bin != 67:
        raise AssertionError(f"signal found in bin {signal_bin}, not 67")
    return value, result.stdout


def levels(path):
    symbols = []
    with open(path) as f:
        lines = f.readlines()
    for line in lines:
        fields = line.split()
        if len(fields) != 6:
            raise AssertionError(f"garbled dc line: {line!r}")
        qh, ql = int(fields[2]), int(fields[3])
        symbols.append((int(fields[0]), int(fields[1]), 1 if qh and ql else (-1 if not qh and not ql else 0)))
    return symbols


def sinc2_mv(symbols, m=96, vref_mv=1200.0):
    count = sum((j + 1 if j < m else 2 * m - 1 - j) * symbol for j, symbol in enumerate(symbols[:2 * m - 1]))
    return vref_mv * count / m ** 2


def predicted_db(noise):
    return 10.0 * math.log10(SIGNAL_POWER / (noise + QUANTISATION))


class ModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        os.makedirs(WORK, exist_ok=True)
        print("compiling the model with iverilog", flush=True)
        subprocess.run(["iverilog", "-g2012", "-o", IMAGE, os.path.join(ROOT, "rtl", "cendel_cal.sv"),
                        os.path.join(ROOT, "model", "cendel_mod.sv")], check=True)

    # ideal loop
    def test_ideal_sine(self):
        value, output = sine_sndr(write_params("quiet.params"), "ideal.txt", "+ideal")
        print(f"  ideal sndr_db = {value:.2f}, x1 {printed(output, 'x1_max_v')} V, x2 {printed(output, 'x2_max_v')} V")
        self.assertGreater(value, 89.0)
        self.assertLess(value, 95.0)
        self.assertLess(printed(output, "x1_max_v"), 0.6)
        self.assertLess(printed(output, "x2_max_v"), 0.6)

    def test_ideal_dc(self):
        out = os.path.join(WORK, "dc.txt")
        result = run_model(f"+params={write_params('quiet.params')}", "+mode=dc", "+ideal", "+vin=0.3",
                           "+code=32", "+release_ns=13512.5", "+cycles=240", f"+out={out}")
        self.assertEqual(result.returncode, 0, result.stdout)
        rows = levels(out)
        self.assertEqual([row[0] for row in rows], list(range(240)))
        start = next(index for index, row in enumerate(rows) if row[1] == 0)
        self.assertTrue(all(row[1] == 1 for row in rows[:start]))
        value = sinc2_mv([row[2] for row in rows[start:]])
        print(f"  int_rst low from cycle {start}, sinc2 value {value:.3f} mV")
        self.assertAlmostEqual(value, 300.0, delta=1.0)

    # finite gain and settling, first steps after int_rst falls
    def first_steps(self, name, changes):
        out = os.path.join(WORK, f"{name}.txt")
        result = run_model(f"+params={write_params(name + '.params', changes)}", "+mode=dc", "+vin=0.3",
                           "+code=32", "+release_ns=1000", "+cycles=12", f"+out={out}")
        self.assertEqual(result.returncode, 0, result.stdout)
        with open(out) as f:
            rows = [line.split() for line in f]
        start = next(index for index, row in enumerate(rows) if row[1] == "0")
        return [(float(row[4]), float(row[5])) for row in rows[start + 1:start + 3]]

    def test_finite_gain(self):
        # charge balance with A = 10: x' (1 + (1 + k) / A) = x (1 + 1 / A) + d
        gain = 10.0
        u = 0.3 + 1.02 * 5e-3
        (x1_first, _), (x1_second, x2_second) = self.first_steps("gain20", {"gain_db": "20 20"})
        x1 = 0.25 * u / (1.0 + 1.25 / gain)
        print(f"  x1 {x1_first:.6f} and {x1_second:.6f} V, x2 {x2_second:.6f} V")
        self.assertAlmostEqual(x1_first, x1, delta=1e-6)
        self.assertAlmostEqual(x1_second, (x1 * (1.0 + 1.0 / gain) + 0.25 * u) / (1.0 + 1.25 / gain), delta=1e-6)
        self.assertAlmostEqual(x2_second, x1 / (1.0 + 2.5 / gain), delta=1e-6)

    def test_settling(self):
        step = 0.25 * (0.3 + 1.02 * 5e-3)

        # two time constants in phase 2
        (x1, _), _ = self.first_steps("tau", {"int1_tau_s": "95e-9"})
        self.assertAlmostEqual(x1, step * (1.0 - math.exp(-2.0)), delta=1e-6)

        # slewing through the whole phase
        (x1, _), _ = self.first_steps("slew", {"int1_slew_vps": "2e5"})
        self.assertAlmostEqual(x1, 2e5 * 190e-9, delta=1e-6)

    # noise against its prediction
    def test_white_noise(self):
        density, fold = 1e-13, 1.536e7
        params = write_params("white.params", {"noise_white_v2hz": density, "noise_fold_hz": fold})
        value, output = sine_sndr(params, "white.txt")
        expected = predicted_db(density * fold / OSR)
        print(f"  white noise sndr_db = {value:.2f}, predicted {expected:.2f}")
        self.assertIn("estimate from .noise", output)
        self.assertAlmostEqual(value, expected, delta=1.5)

    def test_flicker_noise(self):
        # The band's upper bins hold enough of them to read K / f to a fraction of a dB, while the
        # lowest octaves scatter by a few dB from record to record.
        k = 2.16e-9
        params = write_params("flicker.params", {"noise_flicker_v2": k})
        record = os.path.join(WORK, "flicker.txt")
        result = run_model(f"+params={params}", "+mode=sine", f"+out={record}")
        self.assertEqual(result.returncode, 0, result.stdout)
        power, window = sndr.spectrum(sndr.read_record(record))
        measured = power[80:256].sum()
        expected = k * 65536 * (window ** 2).sum() * math.log(256 / 80) / (2.0 * 1.2 ** 2)
        error_db = 10.0 * math.log10(measured / expected)
        print(f"  flicker in bins 80 to 255: {error_db:+.2f} dB against K / f")
        self.assertAlmostEqual(error_db, 0.0, delta=1.0)

    def test_ktc_noise(self):
        # 27000 C puts kT/C of Cs1 a hundred times over the quantisation noise
        kelvin = 27000.0 + 273.15
        params = write_params("ktc.params", {"temp_c": 27000.0})
        value, _ = sine_sndr(params, "ktc.txt")
        expected = predicted_db(4.0 * BOLTZMANN * kelvin / 1e-12 / OSR)
        print(f"  kT/C sndr_db = {value:.2f}, predicted {expected:.2f}")
        self.assertAlmostEqual(value, expected, delta=1.5)

    def test_example_parameters(self):
        # white folded, flicker over the band's 256 bins, kT/C of Cs1 at 27 C
        white = 5.3e-17 * 2.36e7 / OSR
        flicker = 1e-12 * math.log(256.0)
        ktc = 4.0 * BOLTZMANN * 300.15 / 1e-12 / OSR
        value, output = sine_sndr(EXAMPLE, "example.txt")
        expected = predicted_db(white + flicker + ktc)
        print(f"  example sndr_db = {value:.2f}, predicted {expected:.2f}, x1 {printed(output, 'x1_max_v')} V")
        self.assertAlmostEqual(value, expected, delta=1.5)
        self.assertLessEqual(printed(output, "cal_cycles"), 1024)

    def test_seed_repeats(self):
        params = write_params("white.params", {"noise_white_v2hz": 1e-13, "noise_fold_hz": 1.536e7})
        records = []
        for seed in (3, 3, 4):
            out = os.path.join(WORK, f"seed_{len(records)}.txt")
            result = run_model(f"+params={params}", "+mode=dc", f"+seed={seed}", "+vin=0.1", "+code=32",
                               "+release_ns=1000", "+cycles=200", f"+out={out}")
            self.assertEqual(result.returncode, 0, result.stdout)
            with open(out) as f:
                records.append(f.read())
        self.assertEqual(records[0], records[1])
        self.assertNotEqual(records[0], records[2])

    # calibration
    def test_calibration(self):
        result = run_model(f"+params={write_params('quiet.params')}", "+mode=cal")
        self.assertEqual(result.returncode, 0, result.stdout)
        cycles = printed(result.stdout, "cal_cycles")
        code = printed(result.stdout, "cal_code")
        print(f"  cal_cycles {cycles}, cal_code {code:.0f}")
        self.assertLessEqual(cycles, 1024)

        # 1.02 (5 mV + 0.7 mV (code - 32)) is least at code 25
        self.assertEqual(code, 25)

    def test_calibration_without_done_fails(self):
        image = os.path.join(WORK, "cal_stuck.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "tests", "cases", "cal_stuck.sv"),
                        os.path.join(ROOT, "model", "cendel_mod.sv")], check=True)
        result = subprocess.run(["vvp", "-n", image, f"+params={write_params('quiet.params')}", "+mode=cal"],
                                capture_output=True, text=True, cwd=WORK)
        print(f"  stuck logic: exit {result.returncode}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("model error: no cal_done within 4096 cycles", result.stdout)

    # bad parameter files
    def test_bad_params_fail(self):
        cases = {
            "missing": write_params("missing.params", drop=("int1_tau_s",)),
            "unknown": write_params("unknown.params", extra=("int3_tau_s 1e-9",)),
            "repeated": write_params("repeated.params", extra=("vref_v 1.2",)),
            "garbled": write_params("garbled.params", {"phase2_s": "190e-9x"}),
            "two values": write_params("two.params", {"trim_g": "1.02 1.03"}),
            "short gain": write_params("gain.params", {"gain_db": "70 70 70"}),
            "63 offsets": write_params("short.params", {"trim_offset_v": " ".join(["0"] * 63)}),
        }
        for name, params in cases.items():
            with self.subTest(name=name):
                result = run_model(f"+params={params}", "+mode=cal")
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("model error:", result.stdout)
        result = run_model("+mode=cal")
        self.assertNotEqual(result.returncode, 0)
        result = run_model(f"+params={os.path.join(WORK, 'no_such.params')}", "+mode=cal")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
