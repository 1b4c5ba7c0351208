#!/usr/bin/env bash
# ==============================================================================
# run.sh  Logic lint, synthesis and d_cosim smoke run
# ==============================================================================
set -uo pipefail

cd "$(dirname "$0")/../.."
out=build/rtl
mkdir -p "$out"
status=0

fail() {
    echo "run.sh: $*" >&2
    status=1
}

# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------
if command -v verilator > /dev/null; then
    verilator --lint-only -Wall --top-module mikstrobeclock_logic rtl/*.sv \
        || fail "verilator lint"
else
    fail "verilator is missing, so the lint did not run"
fi

if command -v yosys > /dev/null; then
    yosys -q -l "$out/yosys.log" \
          -p "read_slang rtl/*.sv --top mikstrobeclock_logic; synth -top mikstrobeclock_logic; check -assert" \
        || fail "yosys synthesis"
    if grep -q 'Latch inferred' "$out/yosys.log"; then
        fail "latch inferred"
    fi
else
    fail "yosys is missing, so synthesis did not run"
fi

# ------------------------------------------------------------------------------
# d_cosim smoke run
# ------------------------------------------------------------------------------
# A d_cosim model that cannot start its simulation hangs ngspice instead of
# failing, so the run is given a time limit.
if iverilog -g2012 -Wall -o "$out/loop_logic.vvp" rtl/*.sv benches/cosim/loop_logic.sv; then
    timeout 300 ngspice -b tests/rtl/cosim_smoke.spice > "$out/cosim_smoke.log" 2>&1 \
        || fail "ngspice d_cosim run failed or timed out"
    grep -E '^(code|dac_code|gear|lock|loss|band|nsel)_[0-9u]+ +=' "$out/cosim_smoke.log"
    python3 - "$out/cosim_smoke.log" <<'EOF' || fail "d_cosim smoke figures"
import re
import sys

figures = {}
for line in open(sys.argv[1]):
    match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
    if match:
        figures[match.group(1)] = float(match.group(2))

expected = {"gear_1u": 5, "gear_4u": 9, "lock_2u": 0, "lock_4u": 1,
            "loss_4u": 0, "band_4u": 16, "nsel_4u": 2}
errors = [f"{name} = {figures.get(name)}, expected {value}"
          for name, value in expected.items() if figures.get(name) != value]
for time in ("0u5", "1u", "2u", "3u", "4u"):
    code, dac_code = figures.get(f"code_{time}"), figures.get(f"dac_code_{time}")
    if code is None or code != dac_code or not 0 <= code <= 1023:
        errors.append(f"code_{time} = {code} but DAC lines give {dac_code}")
for error in errors:
    print("FAIL ", error)
sys.exit(1 if errors else 0)
EOF
else
    fail "d_cosim wrapper does not compile"
fi

if [ "$status" -eq 0 ]; then
    echo "run.sh: all RTL checks passed"
fi
exit "$status"
