#!/usr/bin/env python3
# cendel SNDR measurement tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SCRIPT = os.path.join(ROOT, "model", "sndr.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import sndr  # noqa: E402

LENGTH = 65536
OSR = 128


def tone(amplitude, signal_bin, noise_sd, seed=7):
    n = np.arange(LENGTH)
    noise = np.random.default_rng(seed).normal(0.0, noise_sd, LENGTH)
    return amplitude * np.sin(2.0 * np.pi * signal_bin * n / LENGTH + 0.3) + noise


def mean_sndr(amplitude, signal_bin, noise_sd, seeds=8):
    # Average over seeds, because one record's in-band noise scatters by about 0.3 dB.
    results = [sndr.measure(tone(amplitude, signal_bin, noise_sd, seed)) for seed in range(seeds)]
    for _, found in results:
        if found != signal_bin:
            raise AssertionError(f"signal found in bin {found}, not {signal_bin}")
    return float(np.mean([value for value, _ in results]))


def expected_db(amplitude, noise_sd):
    return 10.0 * math.log10((amplitude ** 2 / 2.0) / (noise_sd ** 2 / OSR))


class SndrTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def write_record(self, name, record):
        return self.write(name, "".join(f"{value:.12e}\n" for value in record))

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    # known answers
    def test_white_noise_level(self):
        self.assertAlmostEqual(mean_sndr(0.5, 67, 1e-3), expected_db(0.5, 1e-3), delta=0.5)

    def test_other_bin_and_level(self):
        self.assertAlmostEqual(mean_sndr(0.3, 211, 1e-4), expected_db(0.3, 1e-4), delta=0.5)

    def test_half_amplitude_is_6_db(self):
        full = mean_sndr(0.5, 67, 1e-3)
        half = mean_sndr(0.25, 67, 1e-3)
        self.assertAlmostEqual(full - half, 20.0 * math.log10(2.0), delta=0.2)

    def test_tone_out_of_band_is_not_signal(self):
        record = tone(0.5, 67, 1e-3) + 0.5 * np.sin(2.0 * np.pi * 300 * np.arange(LENGTH) / LENGTH)
        _, signal_bin = sndr.measure(record)
        self.assertEqual(signal_bin, 67)

    # signal bin given on the command line
    def test_given_bin_matches(self):
        path = self.write_record("good.txt", tone(0.5, 67, 1e-3))
        result = self.run_script(path, "--bin", "67")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("signal_bin = 67", result.stdout)
        value = float(result.stdout.split("sndr_db = ")[1].split()[0])
        self.assertAlmostEqual(value, expected_db(0.5, 1e-3), delta=0.5)

    def test_signal_in_wrong_bin_fails(self):
        path = self.write_record("moved.txt", tone(0.5, 71, 1e-3))
        result = self.run_script(path, "--bin", "67")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("largest in-band bin is 71", result.stderr)

    def test_bin_outside_band_fails(self):
        path = self.write_record("good.txt", tone(0.5, 67, 1e-3))
        self.assertNotEqual(self.run_script(path, "--bin", "400").returncode, 0)
        self.assertNotEqual(self.run_script(path, "--bin", "1").returncode, 0)

    # bad records
    def test_missing_record_fails(self):
        result = self.run_script(os.path.join(self.folder.name, "none.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_empty_record_fails(self):
        result = self.run_script(self.write("empty.txt", ""))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("empty", result.stderr)

    def test_short_record_fails(self):
        result = self.run_script(self.write("short.txt", "1\n0\n-1\n" * 100))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fewer than", result.stderr)

    def test_garbled_record_fails(self):
        lines = ["1", "0", "-1", "0"] * (LENGTH // 4)
        for bad in ("1.0e-0x3", "abc", "", "nan", "inf", "1 0"):
            with self.subTest(bad=bad):
                lines[1000] = bad
                result = self.run_script(self.write("garbled.txt", "\n".join(lines) + "\n"))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("line 1001", result.stderr)

    # plot
    def test_png_is_written(self):
        path = self.write_record("good.txt", tone(0.5, 67, 1e-3))
        png = os.path.join(self.folder.name, "spectrum.png")
        result = self.run_script(path, "--png", png)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(png, "rb") as f:
            self.assertEqual(f.read(8), b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main(verbosity=2)
