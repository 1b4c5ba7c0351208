# rtl-cosim-port-width.md  d_cosim hangs on ports wider than 32 bits

## 1. Failure

The first wrapper declared its outputs as one 59-bit vector. ngspice then
stopped after the initial transient solution and never returned (killed by a
60 s timeout). A test module showed the limit: 16-bit and 32-bit output
ports ran and gave correct values, a 33-bit port hung in the same way.

## 2. Cause

The Icarus shim (ivlng) carries each port's value in one 32-bit word and
forms its bit masks with 32-bit shifts, so it does not handle a wider port.
With the 33-bit and 59-bit ports the run hung rather than reporting an error.

## 3. Fix

The wrapper declares the outputs as two ports of 27 and 32 bits, high part
first. The shim numbers pins across ports in declaration order and gives the
first pin of each port to its most significant bit, so the pins still run in
the order of the 59-bit vector. Ports of the wrapper must stay at 32 bits or
fewer.
