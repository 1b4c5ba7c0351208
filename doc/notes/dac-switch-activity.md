# DAC: average current shift under code activity

## 1. Failure

A gate-switched source takes its gate charge from the rail vbsw each time it
turns on, and returns none of it when it turns off. Under sigma-delta
dithering this is an average current into the rail diode, which raises vbsw
and lowers the current of every source that is on. The test toggled the code
between 511 and 512 every 20 ns (50 MHz reference, the worst pattern, since
one unary element and all five binary elements switch each cycle) and
compared the average current with the static one at typical.

| Rail current | vbsw shift | Average current error      |
|-------------:|-----------:|----------------------------|
| 100 uA       | +1.6 mV    | -6.2 uA (-22 LSB)          |
| 300 uA       | +0.5 mV    | -4.2 uA (-15 LSB)          |

Tripling the rail current cut the rail shift by three, as expected, but only a
third of the error. About 2.6 uA comes from elsewhere, most likely the
unequal turn-on and turn-off times of the gate drivers. It has not been
isolated yet.

## 2. Status

The 300 uA rail is kept. The static transfer is monotonic at every corner,
but near each multiple of 32 the average transfer under dithering is not.
Scaled by the number of cells that switch, dithering on binary0 and binary1
alone costs roughly 0.5 LSB per turn-on event, which lowers the local DAC
gain rather than reversing it. This scaling is an estimate and has not been
simulated. Candidates for the fix are a regulated rail (a flipped follower
in place of the diode MRAIL, two more devices) and source-plus-switch binary
elements, which put no gate charge on the rail. The loop model should carry the
measured error until one of them is in.

## 3. Driver turn-on

The test was repeated on the retuned DAC with the ring stand-in of the cell
bench. The code changed every 10 ns (a 20 ns pulse train on the switched
lines), which is twice the fastest rate of the 50 MHz loop. The static
average of codes 511 and 512 is 1330.9 uA and one LSB is 0.238 uA. To split
the two causes, vbsw was also held by an ideal source at its static value.

| Drivers                          | vbsw     | Average current error |
|----------------------------------|----------|-----------------------|
| NMOS W = 0.42, PMOS W = 0.42     | own rail | -4.38 uA (-18.4 LSB)  |
| NMOS W = 0.42, PMOS W = 0.42     | held     | -3.36 uA (-14.1 LSB)  |
| NMOS W = 1.5, PMOS W = 0.42      | own rail | -1.73 uA (-7.3 LSB)   |
| NMOS W = 1.5, PMOS L = 0.5       | own rail | -1.69 uA (-7.1 LSB)   |
| NMOS W = 3, PMOS W = 0.42        | own rail | -1.59 uA (-6.7 LSB)   |
| NMOS W = 1.5, PMOS W = 0.42      | held     | -0.55 uA (-2.3 LSB)   |

Most of the error came from the turn-on, not from the rail. The NMOS driver
pulls the source gate down to vbsw with only vdd - vbsw (about 0.93 V) of
gate drive, and the last part of the swing, where the source already
conducts, took a few nanoseconds. Turn-off through the PMOS driver is fast,
so every turn-on lost charge that no turn-off returned. The NMOS drivers
are now W = 1.5, which costs no device and leaves the static transfer
unchanged. A weaker PMOS driver to slow the turn-off did not help further.

The remaining 1.2 uA comes from the rail, whose shift is now +0.7 mV. A
regulated rail would remove most of it and brings the cell to 115
transistors, the limit.

A closed-loop run at typical with the first sizes showed the opposite sign.
With the LSBs dithered the DCO frequency crept up by about 0.05 % per 100 ns,
and with the code toggled by 100 LSB the loop settled about 40 LSB below the
static code. Neither mechanism above raises the current, so a second path
with a time constant near 1 us (the bias filter RF against the gate load on
vbp) is the likely cause. It has not been isolated on the DCO level yet.
