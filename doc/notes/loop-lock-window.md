# Loop bench lock window under the new lock rule

The loop bench ran its settling run with a lock window of 32 decisions, a
choice made for the balance rule. With the lock rule of
`doc/notes/lock-rule-plan.md` the logic asks for at least five sign changes
in a window whatever its length (the register floor), so the bench's window
of 32 needed 5 changes in 32 where the product's default asks for 6 in 64.

## Failure

`signoff sim signoff/mikstrobeclock.toml loop --corner fast` on the merged
logic (commit 4b5aa28, schematic) flagged lock in the settling run
at cycle 354 of its 400-cycle bound, against 156 with the balance rule. The
behavioural settling run carries no noise, and at fast its limit cycle in
tracking is about 8 early and 8 late decisions, so a window of 32 holds
four sign changes and failed until a window happened to hold five. At
typical the limit cycle is about half as long and the flag rose at cycle
162. The run still passed, but with 13 cycles to spare before its bound.

## Fix

The bench now takes the register default of 64 decisions (6 sign changes),
which a 16-cycle limit cycle passes with 8. In the model replay of the
bench's start (the typical DCO table, starts of +-0.5 and 0.2 ns, the preset
code and 1 LSB either side) the flag rises at cycles 184 to 191, against 152
to 160 with the window of 32. The full transistor run's bound went from 200
to 240 cycles to keep 33 cycles after the flag, and its test asks for the
flag by cycle 207.
