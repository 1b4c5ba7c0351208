# rtl-icarus-isunknown.md  $isunknown is wrong above 32 bits in Icarus 13

## 1. Failure

The testbench's output monitor reported X or Z on 9804 cycles, although
every output printed as 0 or 1 at those times.

## 2. Cause

In Icarus 13.0, `$isunknown` returns 1 for any known operand wider than 32
bits. A 41-bit concatenation of known values gave 1, and its 32-bit part
gave 0. The monitor checked a 60-bit concatenation of all outputs.

## 3. Fix

The monitor uses the XOR reduction `(^{...}) === 1'bx`, which gives X when any
bit is X or Z. Testbenches run under Icarus must not use `$isunknown` on
operands wider than 32 bits.
