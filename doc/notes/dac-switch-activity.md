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
