# bbpd: bench stops on a step too small to converge

## 1. Failure

The bbpd bench stopped with "Timestep too small" at every corner, so signoff
voided the whole run and no bbpd row had a value. At typical, the error named
node vstatic_n#branch at 21.919 ns, with a last time step of 6.25e-24 s. The
failing analysis was not the 1 mV static run. It was the fifth step of the
first offset search (skew0 = 100 ps, skew1 = 2.5 ps). At slow it failed at the
same step (skew1 = 7.5 ps, 21.917 ns).

## 2. Cause

The divider sources were PWL sources, and ngspice makes every PWL corner a
breakpoint. The failing time, 21.9193 ns, is exactly the corner where the
second cycle's edge starts (22 ns + skew1 + shift - 40 ps). After the previous
corner the simulator stepped 0.5, 1, 2 and 4 ps and then the 5 ps maximum step
over the quiet half cycle. The corner spacing (10 ns - 80 ps + skew1 - skew0)
is then on that grid whenever skew1 - skew0 is an odd multiple of 2.5 ps. The
first search, from +-40 ps, reaches such a skew at its fifth step. Rounding
left the last accepted point 9e-22 s (about 270 ulp) short of the corner, so
the next step could be no longer than that gap. At that step no Newton
iteration converged, and the step was cut until it fell below the minimum.

The node that ngspice names is incidental. It is the branch current of a
small-current source into a gate-only node, which is the first unknown to fail
its 1 pA tolerance at a 1e-21 s step. The experiments below, made on
build/explore copies of the signoff deck (typical, schematic), show this.

| Change to the failing case | Result |
|---|---|
| none (skew1 = 2.5 ps) | fails at 21.9193 ns, vstatic_n#branch |
| skew1 = 2.49 ps or 2.51 ps | runs |
| static detector removed | fails at 21.9193 ns, vmeas_inn#branch |
| static detector and ammeters removed | fails at 21.9193 ns, vdivider_n#branch |
| shift = -43 ps in place of -43.203 ps | fails at 21.9195 ns |
| method = gear | fails at 21.9193 ns |
| maximum step 4 ps | runs, but the old bench at slow then fails at 41.899 ns in the polarity run |

With trapezoidal integration the 50 ohm gate nodes ring from point to point by
about 1 nV on the 5 ps steps. Gear does not ring and fails in the same way, so
the ringing is not the cause.

## 3. Fix

The divider sources are now behavioural sources that give the same 80 ps
linear ramps, with corners rounded over 2 ps (a softplus difference). They set
no breakpoints, so no grid point can be left a rounding error short of one.
The sources still drive the stand-in inverters through 50 ohm, and the edge at
inp is 64.3 ps (10 to 90 %) at typical against 64.1 ps with the PWL. A tanh
edge with the same 64 ps from 10 to 90 % was tried first and rejected, because
its tails slowed the inp edge to 66.7 ps and moved the typical offset by 0.8
ps.

With the run no longer void, a second fault appeared at slow and fast. The
polarity run timed the early edge in every cycle, but a cycle that repeats the
last decision has no edge, and the failed measure voided the run. The bench
now times the edge only in cycles whose decision changes.

## 4. Figures

The table gives each row at each corner from `signoff sim
signoff/mikstrobeclock.toml bbpd` (schematic).

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| bbpd_offset | -5 to 5 ps | 0.44 ps | 8.99 ps (missed) | -4.67 ps |
| bbpd_polarity | at most 0 | 0 | 1 (missed, +2 ps case) | 1 (missed, -2 ps case) |
| bbpd_retiming | at most 0 | 0 | 0 | 0 |
| bbpd_aligned | at least 1 | 1 | 1 | 1 |

The offset at slow is the known aperture miss (doc/notes/bbpd-aperture.md).
The old PWL bench, run with a 4 ps maximum step so that its offset search
completes, gives 9.05 ps at slow, so the new edges leave it unchanged. The
8.27 ps quoted before came from a search in which one step had failed. The
polarity misses follow from the offset, because the 2 ps case lies on the far
side of the flip point. A run takes 3.5 to 4 minutes a corner on one core, so
it needs no shortening.
