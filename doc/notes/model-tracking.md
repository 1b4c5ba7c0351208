# Model against the transistor loop in the tracking gear

## 1. Method

`make model-tracking` runs the bench `modeltracking` (`benches/loop.py --form
tracking`) at the typical corner and records its output in
`runs/model-tracking/figures.txt`. No row reads the bench, so sign-off leaves
it out.

The bench takes the operating point from the two DCO sweep runs and the
loop's own DCO line from the two zero-gain runs of the whole loop deck, as
the loop bench does. The transistor run starts in the tracking gear at the
product's gains (Kp K / f of 2.8e-5 on the measured gain, Ki = Kp / 128,
phase capture skipped) at the line's code for 800 MHz, with the reference
15 ps past the detector's balance point from the balance run. It runs 48
reference edges. The model starts from the run's first phase error with the
same presets, the loop's line, the balance point of the balance run and the
vring lag of the typical step run (3.47 ns), because the tracking run's code
moves by one LSB at a time, too little to show the lag.

The figure `tracking_model_error_pct` is the rms difference between the two
phase errors at each edge, as a percentage of the step past the balance
point. The balance point is taken off both sequences first, which does not
change their difference.

## 2. Result

The table gives the recorded run (schematic, typical corner,
`make model-tracking` on commit 1da5dec, 16.1 CPU minutes).

| Quantity | Value |
|---|---|
| Step past the balance point | 15.07 ps |
| Balance point, balance run | 47.85 ps (gap 44.3 to 51.4 ps) |
| Balance point, the tracking run's own decisions | 48.7 to 48.8 ps, 6 decisions on the wrong side |
| tracking_model_error_pct | 16.28 % |
| rms difference, edges 0 to 19 (approach) | 2.77 ps |
| rms difference, edges 20 to 47 (limit cycle) | 2.20 ps |

## 3. Findings

- Over the first ten cycles the transistor divider ran 0.8 to 1.0 ps a
  cycle slower than a 20 ns period, about 0.3 ps a cycle (0.15 LSB) slower
  than the zero-gain line at the same code, so the transistor phase fell by
  1.3 to 1.8 ps a cycle where the model's fell by 0.75 ps. From edge 11 the
  two slopes agree. The zero-gain line is read over divider edges from
  18 ns to 218 ns and averages this start transient, which is the one the
  startup bench sees in its first window (its pending row `startup_drift`).
- Both loops settle into a limit cycle of about 13 reference cycles. The
  transistors' runs from 46.5 to 51.5 ps, the model's from 45.7 to 50.1 ps,
  with its centre about 1 ps lower, which is the distance between the
  balance run's point (47.85 ps) and the tracking run's own (48.7 ps).
- A step of 15 ps keeps the loop in its tracking behaviour: it reaches the
  balance point within 20 cycles, and the integrator stays within 0.05 LSB
  of its preset.
