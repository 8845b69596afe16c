# Power-up with EN tied high

The whole macro with VDD ramped from 0 V to the corner's supply in 10 us, EN tied to VDD
through the tile's 1 kOhm, code 9 on TRIM, the tile's clock through a kit buffer on the same
ramping supply, 200 pF and 60 kOhm on VOUT (50 uA at 3.0 V; a current sink would pull the
undriven VOUT below ground while VDD ramps), and the controller's storage cells started in the
state a missing reset would leave worst: the seven flip-flops at 1 (synchroniser done,
BOOSTEN and READY high), the clock gate open, the trim latches at code 6, the inverse of
TRIM (benches/powerup.sp, tools/powerup_ic.py; design review DR22). Only the power-on reset
can then bring the held code to TRIM and READY low. `make powerup`, outside CI.

## What was run

Two runs, each with `signoff sim signoff/powerup/gaterail.toml powerup --corner C`, on
earlier trees than the one signed off; neither was repeated on the final tree (a repeat at both
corners on the tree of 122db9a, gear, ended with no result: its processes were gone 35
minutes in, when checked; not looked into):
- ss_cold: tree of 17a8906 (the power-on reset and the new controller in the macro; before
  the output-short clamps, the VREF filter's 1 kOhm and gear in the sign-off), the deck's
  trapezoidal integration of then; ran to its planned end, 19.58 us.
- ff_hot: tree of a1f9e71 (the clamps drawn; before the VREF filter's 1 kOhm), gear; with
  trap the run had stopped at 9.10 us on "timestep too small" at node vref. It stopped on
  the same message at 13.98 us, at its planned end (2 us after the first skip), so every
  window it reads was simulated; ngspice still reported the stop.

Both runs had a fault in the measures of the release and of READY, found after them:
v_por and vout_at_ready read 0 (a time picked as time + 1 - 1 did not match the time
vector exactly), so ready_ok read 0; and the release was taken as the first time PORN was
above VDD/2 with VDD above 0.3 V, where no cell works. benches/powerup_measures.inc now
reads levels only above 0.6 V and picks times exactly, with known-answer tests
(tests/test_measures.py); the figures below that those faults touch are marked.

## Figures

| figure | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 100 C) |
|---|---|---|
| held code at the end (TRIM 9; the latches started at 6) | 9, code_ok 1 | 9, code_ok 1 |
| t_settle from the ramp's start (2 % band, skipping in the final 1 us) | 17.27 us, settled | 12.21 us, settled |
| regulated mean, overshoot | 3.0375 V, 29.8 mV | 3.0404 V, 28.6 mV |
| READY's first rise as a level (VDD above 0.6 V) | 17.63 us | 12.43 us |
| READY's rise against settling | 0.36 us after t_settle | 0.22 us after t_settle |
| PORN first above VDD/2 with VDD above 0.3 V (old measure) | 2.78 us (VDD 0.30 V) | 7.22 us (VDD 0.95 V) |
| worst hv / lv device voltage over the run (lv at the lv stress measure's listed nodes, which leave out clkgen's NAND4 inner nodes: the datasheet, section Electrical characteristics, note 2) | 2.390 / 1.218 V | 2.678 / 1.399 V |

Read: the held code is TRIM at both corners although the latches started at its inverse and
the flip-flops at 1, so the controller was reset while VDD rose; READY rose only after VOUT
had settled (its rise comes after t_settle at both corners; ready_ok as printed is void, see
above). At ss_cold PORN read above VDD/2 at 0.30 V of VDD, where no cell works (the bench of
the block alone asks the same only from its release threshold down, row por_ramps); whether
it then fell until its release at about 0.91 V was not read, as the run kept no waveform (the
deck now writes them). The regulated mean is code 9's (3.0375 V).

Not run: the other corner, mismatch, ramps other than 10 us, EN driven during the ramp,
and any of these on the signed-off tree.
