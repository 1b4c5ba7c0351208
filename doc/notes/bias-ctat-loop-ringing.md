# Bias: M5-M6 loop oscillation

## 1. Failure

The local loop formed by M5 and the follower M6 has two poles of similar
frequency, at nb (drains of MP5 and M5) and at na (R3 and the gate of M5).
Without compensation the bias oscillated at about 2.7 MHz at typical, with nb
swinging between 1.05 and 1.47 V and vpg between 1.09 and 1.22 V. The start-up
bench read 8.96 uA at 10 us against 10.65 uA from the operating point, so
bias_start was 0.

## 2. Fix

A MIM capacitor CC from nb to vss makes nb the dominant pole. 1 pF was enough
at typical. 2 pF (40 x 25 um) is used for margin at the other corners.
