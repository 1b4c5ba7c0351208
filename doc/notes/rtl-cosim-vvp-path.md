# rtl-cosim-vvp-path.md  d_cosim needs the full name of the compiled file

## 1. Failure

With `sim_args=["w2"]` for a file compiled as `w2.vvp`, vvp printed
`w2: Unable to open input file.` and ngspice hung instead of exiting with an
error.

## 2. Cause

The shim passes the first sim_args string to vvp unchanged. No suffix is
added and the path is taken relative to the directory ngspice runs in.

## 3. Fix

The smoke deck gives the full relative name,
`sim_args=["build/rtl/loop_logic.vvp"]`, and is run from the repository root.
Because a failed load hangs rather than fails, `tests/rtl/run.sh` runs ngspice
under `timeout`.
