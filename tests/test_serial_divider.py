# ==============================================================================
# test_serial_divider.py  Serial divider quotients against integer division
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def divide_in_icarus(tmp_path, pairs):
    memory = tmp_path / "pairs.mem"
    memory.write_text("".join("%012x%06x\n" % pair for pair in pairs))
    binary = tmp_path / "divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "serial_divider.sv"),
                    str(ROOT / "tests" / "rtl" / "tb_serial_divider.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary), "+pairs=%s" % memory, "+count=%d" % len(pairs)],
                            capture_output=True, text=True, check=True, timeout=60).stdout
    rows = [[int(field) for field in line.split()] for line in output.splitlines() if line[:1].isdigit()]
    assert [row[0] for row in rows] == list(range(len(pairs)))
    return [(row[1], row[2]) for row in rows]


def test_quotients_and_overflow(tmp_path):
    generator = np.random.default_rng(7)
    pairs = [(25770 << 13, 62813), (10737418 << 13, 62813), (0, 5), (7, 7), (6, 7),
             (1 << 47, 1), ((1 << 24) - 1, 1), (1 << 24, 1), (123456789, 0), (((1 << 24) - 1) * 3, 3)]
    for _ in range(40):
        divisor = int(generator.integers(1, 1 << 24))
        pairs.append((int(generator.integers(0, divisor)) * int(generator.integers(1, 1 << 24))
                      + int(generator.integers(0, divisor)), divisor))
    results = divide_in_icarus(tmp_path, pairs)
    for (numerator, divisor), (quotient, overflow) in zip(pairs, results):
        if divisor == 0:
            assert overflow == 1
            continue
        exact = numerator // divisor
        assert overflow == (1 if exact >= 1 << 24 else 0), (numerator, divisor)
        if not overflow:
            assert quotient == exact, (numerator, divisor, quotient, exact)
    assert results[0] == (3360, 0) and results[1] == (1400361, 0)
