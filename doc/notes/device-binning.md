# Device binning of folded transistors

## 1. Finding

The kit's MOSFET models are binned by the width of one finger. The ngspice
on this machine picks the bin by the instance's total W when nf is set
(option wnflag at its default of 0), while BSIM4 then evaluates the device at
W / nf. A folded device is therefore evaluated with the parameters of a bin
fitted for a width nf times larger.

In a clean-clone CI run on commit 438851d the model bench stopped at typical
on the band-4 switch of dco_core (nfet_01v8_lvt, W = 3.36, nf = 2):

    Checking parameters for BSIM 4.5 model xdco.xcore.xm72:nlowvt_model.24
    Fatal: Pclm = -0.0334873 is not positive.

Bin 24 covers 3 to 5 um, and its Pclm at 1.68 um per finger comes out
negative. A one-device deck with the typical header selects bin 24 and fails
with wnflag = 0, and selects bin 32 (1 to 3 um) and runs with wnflag = 1.
The check fired in some decks and not in others with the same cell, so it
was seen earlier as an intermittent stop.

## 2. Fix

Every folded device is now drawn in the schematic as one device of the
finger's width with mult equal to the number of fingers (nf = 1), so that
the bin and the evaluated width agree without a simulator option. Each
finger then carries a drain of its own, which is more junction than a
folded drawing with shared drains, so the figures are on the conservative
side until the layout's extraction replaces them.

The table gives the devices that changed.

| Cell     | Devices                                        | Before            | After               |
|----------|------------------------------------------------|-------------------|---------------------|
| dco_core | main and cross-coupled inverters, bank bits 2 to 4 | W = 16, 7.2, 6, 3.6, 3.36, 1.68, 0.84 with nf = 4 or 2 | W = 4, 3.6, 3, 1.8, 1.68, 0.84, 0.42 with mult = 4 or 2 |
| bbpd     | tail and input set and reset devices           | W = 2, nf = 2     | W = 1, mult = 2     |
| outbuf   | output stage                                   | W = 20, nf = 4 and W = 7.5, nf = 3 | W = 5, mult = 4 and W = 2.5, mult = 3 |
| refbuf   | eight inverter devices                         | W = 8 to 24, nf = 2 to 5 | W = 4 to 5, mult = 2 to 5 |
| decap    | both MOS capacitors                            | W = 100, nf = 20  | W = 5, mult = 20    |

## 3. Effect

The ring is slower with the per-finger bins and unshared drains. With an
ideal 1.36 mA into vring at slow, band 0 ran at 852.9 MHz (vring 1.285 V)
before and runs at 803.3 MHz (vring 1.287 V) after (`signoff sim
signoff/mikstrobeclock.toml ringload --corner slow`, commit 0c1da78,
schematic). The DAC delivers about 1.48 mA at code 1023 at slow, so the top
of the range still clears 800 MHz, and the mismatch row holds it with its
spread. The ring still leaves the latched state at every corner (ringstart
bench, commit 0c1da78: low and high start 1 at typical, slow and fast).

The output buffer's slowest edge at slow moved from 70.1 to 72.3 ps against
80 ps, and the reference receiver's jitter from 161.3 to 162.8 fs (`signoff
sim ... outbuf refbuf decap --corner typical,slow,fast`, commit 347e1b1).
The CI run on the commit of these changes gives every other figure.
